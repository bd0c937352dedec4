* Bocrin column, 16 bitcells with precharges, write drivers and the BRL sense

* BRL sense inverter, skewed to trip above mid-rail
* The strong pull-up and the weak pull-down move the trip up, so a read of 1 resolves after a
* shorter BRL swing. The pull-up is off in sleep, so it is an hvt device (block deck column_sense;
* tables: ID/W and off current pfet_01v8_hvt L=0.15). The pull-down is a minimum device on BRL
* over a 2 um tail whose gate sits on VDD. A single 0.42/2.0 device put 0.84 um2 of gate, about
* 7 fF, on a BRL of about 19 fF (18.6 fF by charge on the extracted column at tt, model bench)
* that swings in every read of 1. The split moves the DC trip by -44 to +36 mV over the corners
* and by -2 mV at fs_hot.
.subckt bocrin_column_sense BRL SO VDD VSS
XP SO BRL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN SO BRL tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT tail VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bocrin_column_sense

.subckt bocrin_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WRL0 WRL1 WRL2 WRL3 WRL4 WRL5 WRL6 WRL7 WRL8 WRL9 WRL10 WRL11 WRL12 WRL13 WRL14 WRL15
+ PRE_N RPRE_N WEN DATA DATA_N SO BL BLB BRL VDD VGND VSS

* array, row 0 next to the sense
xcell0 BL BLB BRL WL0 WRL0 VDD VGND VSS bocrin_bitcell
xcell1 BL BLB BRL WL1 WRL1 VDD VGND VSS bocrin_bitcell
xcell2 BL BLB BRL WL2 WRL2 VDD VGND VSS bocrin_bitcell
xcell3 BL BLB BRL WL3 WRL3 VDD VGND VSS bocrin_bitcell
xcell4 BL BLB BRL WL4 WRL4 VDD VGND VSS bocrin_bitcell
xcell5 BL BLB BRL WL5 WRL5 VDD VGND VSS bocrin_bitcell
xcell6 BL BLB BRL WL6 WRL6 VDD VGND VSS bocrin_bitcell
xcell7 BL BLB BRL WL7 WRL7 VDD VGND VSS bocrin_bitcell
xcell8 BL BLB BRL WL8 WRL8 VDD VGND VSS bocrin_bitcell
xcell9 BL BLB BRL WL9 WRL9 VDD VGND VSS bocrin_bitcell
xcell10 BL BLB BRL WL10 WRL10 VDD VGND VSS bocrin_bitcell
xcell11 BL BLB BRL WL11 WRL11 VDD VGND VSS bocrin_bitcell
xcell12 BL BLB BRL WL12 WRL12 VDD VGND VSS bocrin_bitcell
xcell13 BL BLB BRL WL13 WRL13 VDD VGND VSS bocrin_bitcell
xcell14 BL BLB BRL WL14 WRL14 VDD VGND VSS bocrin_bitcell
xcell15 BL BLB BRL WL15 WRL15 VDD VGND VSS bocrin_bitcell

* bitline precharge
* Minimum devices restore about 25 fF from 0 V in about 1 ns at ss_cold, still far inside the
* precharge phase, and halve the gate load on PRE_N (tables: ID/W pfet_01v8 L=0.15 ss_cold).
* There is no equaliser, because BL and BLB are only ever driven and never sensed against each
* other.
XPREBL BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPREBLB BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write drivers, WEN next to the bitline
* Three times minimum so that each stack pulls about 25 fF of bitline to ground before WL rises
* (tables: ID/W nfet_01v8 L=0.15 tt).
XWBL1 BL WEN write_bl VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XWBL0 write_bl DATA_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XWBLB1 BLB WEN write_blb VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XWBLB0 write_blb DATA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* read bitline precharge and half-keeper
* A minimum precharge restores BRL in about 1.5 ns at ss_cold, inside the precharge phase, and
* halves the gate load on RPRE_N (tables: ID/W pfet_01v8 L=0.15 ss_cold).
* The keeper only has to beat the leakage of 15 unselected read stacks, so a 1 um channel keeps
* it near 10 uA, a small fraction of the read current (tables: ID/W pfet_01v8 L=1.0 tt). The
* long channel is a tail with its gate on VSS and SO drives a minimum device, so that SO, which
* rises in every read of 1, carries 0.06 um2 of keeper gate in place of 0.42.
XPREBRL BRL RPRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKEEPT keep VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKEEP BRL SO keep VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense
xsense BRL SO VDD VSS bocrin_column_sense

.ends bocrin_column
