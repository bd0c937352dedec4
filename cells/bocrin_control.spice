* Bocrin control: clock buffer, input latches, phases, strobe timer, sleep gating

.subckt bocrin_control_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bocrin_control_inv

* Every pull-up that is off in sleep is pfet_01v8_hvt. With SLEEP latched and CLK low these
* gates hold a low output with the full supply across the pull-up, where a pfet_01v8 leaks
* about 170 nA/um at ff_hot and the hvt device 1 nA/um or less. With pfet_01v8 pull-ups the block
* drew 8.1 uA in sleep (tables: off current pfet_01v8_hvt L=0.15 ff_hot; block deck
* sleep_current). The hvt device keeps about 66% of the drive at ss_cold, so the pull-ups on the
* read path are sized for it and the others, which have time to spare, are not
* (tables: ID/W pfet_01v8_hvt L=0.15 ss_cold).
.subckt bocrin_control_inv_hvt a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bocrin_control_inv_hvt

.subckt bocrin_control_nand2 a b y vdd vss wn=0.84 wp=0.84
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bocrin_control_nand2

.subckt bocrin_control_nor2 a b y vdd vss wn=0.42 wp=1.68
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bocrin_control_nor2

.subckt bocrin_control_nor3 a b c y vdd vss wn=0.42 wp=2.52
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a mid1 vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB mid1 b mid2 vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC mid2 c vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bocrin_control_nor3

* input latch, transparent while LAT is high
.subckt bocrin_control_latch d lat lat_n q qn vdd vss
XINN x lat d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINP x lat_n d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1 x qn vdd vss bocrin_control_inv_hvt wn=0.42 wp=0.84
XI2 qn q vdd vss bocrin_control_inv_hvt wn=1 wp=2
XFBN x lat_n q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBP x lat q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bocrin_control_latch

* strobe timer stage, pulling down through a two-high stack like the read stack
* The stack is half the read stack's width. With wcap = 2 the MOS capacitors, the stage's own
* drains and the next inverter come to about 25 fF over the top half of the swing, against
* about 19 fF on BRL (18.6 fF by charge on the extracted column at tt, model bench), so each
* stage falls to VDD/2 in about 2.5 times the time BRL takes to reach its sense level.
.subckt bocrin_control_timer_stage a y vdd vss wcap=2
XMN1 y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCN vss y vss vss sky130_fd_pr__nfet_01v8 w={wcap} l=1 ad={wcap*0.29} as={wcap*0.29} pd={2*(wcap+0.29)} ps={2*(wcap+0.29)}
XCP vdd y vdd vdd sky130_fd_pr__pfet_01v8 w={wcap} l=1 ad={wcap*0.29} as={wcap*0.29} pd={2*(wcap+0.29)} ps={2*(wcap+0.29)}
.ends bocrin_control_timer_stage

.subckt bocrin_control CLK EN WE A0 A1 A2 A3 SLEEP AL0 AL1 AL2 AL3
+ LAT LAT_N PRE_N RPRE_N WPH RPH WEN STROBE STROBE_N VDD VSS

* clock buffer, 250 ohm source at the pin (tables: FO4 tt)
* XCK1 is hvt as well, so that a clock parked high in sleep leaves no pfet_01v8 off on ck_n.
* XCK2 keeps its width on hvt because ck swings in every cycle. Note that the hvt model's ff
* section gives widths from 4 to 5.5 um up to a third less drive than the widths either side
* (single-device operating points, ff, 1.98 V, 125 C), which slows ck only at the fast corner.
XCK1 CLK ck_n VDD VSS bocrin_control_inv_hvt wn=0.84 wp=1.68
XCK2 ck_n ck VDD VSS bocrin_control_inv_hvt wn=2.52 wp=5.04

* clock delay line, three taps of two long-channel inverters each
* The taps order the falling edge: WEN after the word lines, the precharges after WEN,
* and the latches last. L = 0.5 um makes each pair slow without a long chain
* (tables: FO4 and ID/W nfet_01v8 L=0.5 ff_hot). The pull-ups are minimum too, because the
* line toggles in every cycle and a slower rise only widens the gaps at the falling edge.
XDL1 ck d1_n VDD VSS bocrin_control_inv wn=0.42 wp=0.42 l=0.5
XDL2 d1_n d1 VDD VSS bocrin_control_inv wn=0.42 wp=0.42 l=0.5
XDL3 d1 d2_n VDD VSS bocrin_control_inv wn=0.42 wp=0.42 l=0.5
XDL4 d2_n d2 VDD VSS bocrin_control_inv wn=0.42 wp=0.42 l=0.5
XDL5 d2 d3_n VDD VSS bocrin_control_inv wn=0.42 wp=0.42 l=0.5
XDL6 d3_n d3 VDD VSS bocrin_control_inv wn=0.42 wp=0.42 l=0.5

* LAT and LAT_N, low and high from the rising edge until the last tap has fallen
* Both run to the 16 data latches, which no longer make their own LAT_N. Each line carries
* 0.84 um of gate a column, the input latches and 10.9 fF of wire, about 35 fF. LAT_N follows
* LAT by one inverter and must still shut the latches before the inputs move at their hold
* time, so its driver is sized for a fanout near 5 (tables: FO4 ss_cold). The hvt pull-up is
* not widened, because LAT_N swings in every cycle. Without bounce LAT_N rises 0.44 ns after
* CLK at ss_cold, ahead of inputs that move 0.5 ns after the edge (block deck control). Under the
* 150 mV bounce of VDD and ground the latches close up to 0.7 ns after CLK at ss_cold (column
* bench), so the macro's input hold is that figure.
XLAT ck d3 LAT VDD VSS bocrin_control_nor2 wn=2.52 wp=3.36
XLATN LAT LAT_N VDD VSS bocrin_control_inv_hvt wn=1.68 wp=3.36

* input latches
* Both inverters of each latch are hvt, because which pull-up is off in sleep depends on the
* latched value.
XLA0 A0 LAT LAT_N AL0 al0_n VDD VSS bocrin_control_latch
XLA1 A1 LAT LAT_N AL1 al1_n VDD VSS bocrin_control_latch
XLA2 A2 LAT LAT_N AL2 al2_n VDD VSS bocrin_control_latch
XLA3 A3 LAT LAT_N AL3 al3_n VDD VSS bocrin_control_latch
XLEN EN LAT LAT_N en_l en_l_n VDD VSS bocrin_control_latch
XLWE WE LAT LAT_N we_l we_l_n VDD VSS bocrin_control_latch
XLSL SLEEP LAT LAT_N sleep_l sleep_l_n VDD VSS bocrin_control_latch

* access decode, settled while CLK is low
* A latched SLEEP holds both phases low, so the gating covers whole cycles. Both outputs sit low
* in sleep. The pull-up stacks are 1.26 um because the outputs toggle with WE and have the whole low
* phase to settle, which they do 0.63 ns after the latches open at ss_cold (block deck control).
XACW en_l_n we_l_n sleep_l write VDD VSS bocrin_control_nor3 wp=1.26
XACR en_l_n we_l sleep_l read VDD VSS bocrin_control_nor3 wp=1.26

* phases
* A phase rises only once its precharge has been released, because the decoder's row gates are
* settled before the edge and would otherwise raise WL while PRE_N is still low. PRE_N and
* RPRE_N already carry the access decode. WPH and RPH each drive 16 word line gates and 18 fF
* of wire, about 60 fF. The drivers are sized for a fanout near 5 rather than 3, because
* they toggle in every access and the strobe timer starts from RPH itself (tables: FO4 tt).
* RPH is on the access path and gets 6 um of hvt pull-up, clear of the weak ff widths. WPH
* keeps 4 um, which puts WL 1.09 ns after CLK at ss_cold, early in a write that lasts until CLK
* falls (block deck control).
XWPHN PRE_N ck wph_n VDD VSS bocrin_control_nand2 wn=1.68 wp=1.68
XWPH wph_n WPH VDD VSS bocrin_control_inv_hvt wn=2 wp=4
XRPHN RPRE_N ck rph_n VDD VSS bocrin_control_nand2 wn=1.68 wp=1.68
XRPH rph_n RPH VDD VSS bocrin_control_inv_hvt wn=2 wp=6

* write enable, rising with the clock and falling at the first tap
XCK1OR ck d1 ck1_n VDD VSS bocrin_control_nor2 wn=0.42 wp=1.68
XWENN ck1_n wen_n_in VDD VSS bocrin_control_inv_hvt wn=0.42 wp=0.84
XWENG wen_n_in write wen_n VDD VSS bocrin_control_nand2 wn=1.68 wp=1.68
XWEN wen_n WEN VDD VSS bocrin_control_inv_hvt wn=3 wp=6

* precharges, off from the rising edge until the second tap has fallen
* PRE_N drives 32 minimum precharge gates, about 40 fF, RPRE_N 16, about 23 fF (tables: FO4 tt).
* RPH waits for RPRE_N, so ck2 (four NAND inputs) and RPRE_N have hvt pull-ups of 1.68 and
* 3.36 um, near twice and 1.3 times a pfet_01v8 sizing (tables: ID/W pfet_01v8_hvt L=0.15 ss_cold).
XCK2OR ck d2 ck2_n VDD VSS bocrin_control_nor2 wn=0.42 wp=1.68
XPREI ck2_n ck2 VDD VSS bocrin_control_inv_hvt wn=0.42 wp=1.68
XPREG ck2 write pre VDD VSS bocrin_control_nand2 wn=1.68 wp=1.68
XPRE pre PRE_N VDD VSS bocrin_control_inv_hvt wn=2 wp=4
XRPREG ck2 read rpre VDD VSS bocrin_control_nand2 wn=1.68 wp=1.68
XRPRE rpre RPRE_N VDD VSS bocrin_control_inv_hvt wn=1.26 wp=3.36

* strobe timer from RPH
* Two stacked stages put the sense instant 3.8 to 4.5 times the farthest read stack's
* discharge to 150 mV below the sense trip after WRL rise, over the five corners (timer rule
* deck, no mismatch).
* The inverters after the stacked stages have minimum pull-downs, because their inputs ramp
* slowly and their through current grows with width. Their hvt pull-ups are 1.68 um, so that
* they trip early enough on the slow falling ramp. At 0.84 um the sense instant came 0.11 ns
* later at ss_cold (timer rule deck).
XT1 RPH t1 VDD VSS bocrin_control_timer_stage wcap=2
XT2 t1 t2 VDD VSS bocrin_control_inv_hvt wn=0.42 wp=1.68
XT3 t2 t3 VDD VSS bocrin_control_timer_stage wcap=2
XT4 t3 t4 VDD VSS bocrin_control_inv_hvt wn=0.42 wp=1.68

* STROBE rises at the end of the timer and falls with RPH
* STROBE and STROBE_N clock the 16 output registers directly, in place of a buffer pair in
* every column that toggled in each read. Each line carries 1.68 um of transmission gate a
* column and 10.9 fF of wire, about 50 fF (tables: FO4 tt). STROBE has 6 um of hvt pull-up
* because its rise is the sense instant. STROBE_N is high in sleep and keeps pfet_01v8. Its
* pull-up is no wider than its pull-down, which keeps gate off STROBE, because its rise at the
* end of a read has time to spare: 0.95 ns after CLK falls at ss_cold, 2 ns before the sense
* output returns low (timer rule deck).
XSTN RPH t4 strobe_nand VDD VSS bocrin_control_nand2 wn=1.68 wp=1.68
XST strobe_nand STROBE VDD VSS bocrin_control_inv_hvt wn=2 wp=6
XSTB STROBE STROBE_N VDD VSS bocrin_control_inv wn=1.68 wp=1.68

.ends bocrin_control
