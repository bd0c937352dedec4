* Bocrin model access: clock to Q of row 15 of the drawn column, a read of 1 after a 0 and of 0 after a 1
* bocrin.timing runs this deck with the kit header of the corner and the sign-off netlist in front
* of it. It is benches/column_bounce.sp without the bounce: the control, the decoder, the footer,
* the drawn column with its register and Q load, and the other 15 columns beside it.
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

* rising clock edges: read row 15 as 1, write 0 into it, read it as 0
.param e1=1n e2=13n e3=25n
.param hold=5n

* supplies through 2 ohm
VSUPPLY vdd_drive 0 {vdd}
RVDD vdd_drive VDD 2
RVSS VSS 0 2

* inputs, row 15 throughout
* They move 5 ns after each rising edge. At ss_cold the input latches close 0.7 ns after CLK,
* so a change 0.5 ns after the edge, as the macro's benches make it, could reach the cycle that
* it follows.
VCLK clk_drive 0 pulse(0 {vdd} {e1-50p} 100p 100p 5.9n 12n)
RCLK clk_drive CLK 250
VEN en_drive 0 {vdd}
VWE we_drive 0 pwl(0 0 {e1+hold} 0 {e1+hold+150p} {vdd} {e2+hold} {vdd} {e2+hold+150p} 0)
VA a_drive 0 {vdd}
VD d_drive 0 pwl(0 {vdd} {e1+hold} {vdd} {e1+hold+150p} 0)
VSL sleep_drive 0 0
REN en_drive EN 1k
RWE we_drive WE 1k
RA0 a_drive A0 1k
RA1 a_drive A1 1k
RA2 a_drive A2 1k
RA3 a_drive A3 1k
RD d_drive D 1k
RSL sleep_drive SLEEP 1k

XCTL CLK EN WE A0 A1 A2 A3 SLEEP AL0 AL1 AL2 AL3 LAT LAT_N PRE_N RPRE_N WPH RPH WEN STROBE STROBE_N
+ VDD VSS bocrin_control
XDEC AL0 AL1 AL2 AL3 WPH RPH
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WRL0 WRL1 WRL2 WRL3 WRL4 WRL5 WRL6 WRL7 WRL8 WRL9 WRL10 WRL11 WRL12 WRL13 WRL14 WRL15
+ VDD VSS bocrin_decoder
XFOOT SLEEP VGND VDD VSS bocrin_footer
XCOL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WRL0 WRL1 WRL2 WRL3 WRL4 WRL5 WRL6 WRL7 WRL8 WRL9 WRL10 WRL11 WRL12 WRL13 WRL14 WRL15
+ PRE_N RPRE_N WEN DATA DATA_N SO BL BLB BRL VDD VGND VSS bocrin_column_far
XIO LAT LAT_N STROBE STROBE_N D SO DATA DATA_N Q VDD VSS bocrin_column_io

* The drawn column gets no wire loads here, since its extraction already carries them.

* Q load
CQ Q VSS 10f
XLOAD VSS Q VSS VSS VDD VDD load_q sky130_fd_sc_hd__dfxtp_1

* the other 15 columns
* One schematic column with its register and Q load stands for them, as in
* benches/column_bounce.sp: each port hangs on its net through a 0 V source, and a current source
* beside it draws 14 times that current. Its D is tied high, so that its row 15 holds 1 through
* the write and the footer carries 16 read stacks in the read of 1.
.subckt model_access_other WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WRL0 WRL1 WRL2 WRL3 WRL4 WRL5 WRL6 WRL7 WRL8 WRL9 WRL10 WRL11 WRL12 WRL13 WRL14 WRL15
+ PRE_N RPRE_N WEN LAT LAT_N STROBE STROBE_N VDD VGND VSS
XCOL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WRL0 WRL1 WRL2 WRL3 WRL4 WRL5 WRL6 WRL7 WRL8 WRL9 WRL10 WRL11 WRL12 WRL13 WRL14 WRL15
+ PRE_N RPRE_N WEN DATA DATA_N SO BL BLB BRL VDD VGND VSS bocrin_column
XIO LAT LAT_N STROBE STROBE_N VDD SO DATA DATA_N Q VDD VSS bocrin_column_io
CQ Q VSS 10f
XLOAD VSS Q VSS VSS VDD VDD load_q sky130_fd_sc_hd__dfxtp_1
* wiring of one column, total capacitance of each net in the extracted drawn column
CBL BL VSS 5.7f
CBLB BLB VSS 5.5f
CBRL BRL VSS 6.8f
CSO SO VSS 1.9f
CDATA DATA VSS 0.7f
CDATAN DATA_N VSS 0.7f
CPRE PRE_N VSS 1.8f
CRPRE RPRE_N VSS 1.8f
CWEN WEN VSS 1.4f
CVGND VGND VSS 13.2f
CWL0 WL0 VSS 2.3f
CWL1 WL1 VSS 2.3f
CWL2 WL2 VSS 2.3f
CWL3 WL3 VSS 2.3f
CWL4 WL4 VSS 2.3f
CWL5 WL5 VSS 2.3f
CWL6 WL6 VSS 2.3f
CWL7 WL7 VSS 2.3f
CWL8 WL8 VSS 2.3f
CWL9 WL9 VSS 2.3f
CWL10 WL10 VSS 2.3f
CWL11 WL11 VSS 2.3f
CWL12 WL12 VSS 2.3f
CWL13 WL13 VSS 2.3f
CWL14 WL14 VSS 2.3f
CWL15 WL15 VSS 2.3f
CWRL0 WRL0 VSS 1.9f
CWRL1 WRL1 VSS 1.9f
CWRL2 WRL2 VSS 1.9f
CWRL3 WRL3 VSS 1.9f
CWRL4 WRL4 VSS 1.9f
CWRL5 WRL5 VSS 1.9f
CWRL6 WRL6 VSS 1.9f
CWRL7 WRL7 VSS 1.9f
CWRL8 WRL8 VSS 1.9f
CWRL9 WRL9 VSS 1.9f
CWRL10 WRL10 VSS 1.9f
CWRL11 WRL11 VSS 1.9f
CWRL12 WRL12 VSS 1.9f
CWRL13 WRL13 VSS 1.9f
CWRL14 WRL14 VSS 1.9f
CWRL15 WRL15 VSS 1.9f
.ends model_access_other
XOTHER wl0_o wl1_o wl2_o wl3_o wl4_o wl5_o wl6_o wl7_o wl8_o wl9_o wl10_o wl11_o wl12_o wl13_o wl14_o wl15_o
+ wrl0_o wrl1_o wrl2_o wrl3_o wrl4_o wrl5_o wrl6_o wrl7_o wrl8_o wrl9_o wrl10_o wrl11_o wrl12_o wrl13_o wrl14_o wrl15_o
+ pre_n_o rpre_n_o wen_o lat_o lat_n_o strobe_o strobe_n_o vdd_o vgnd_o vss_o model_access_other
VO_WL0 WL0 wl0_o 0
FO_WL0 WL0 0 VO_WL0 14
VO_WL1 WL1 wl1_o 0
FO_WL1 WL1 0 VO_WL1 14
VO_WL2 WL2 wl2_o 0
FO_WL2 WL2 0 VO_WL2 14
VO_WL3 WL3 wl3_o 0
FO_WL3 WL3 0 VO_WL3 14
VO_WL4 WL4 wl4_o 0
FO_WL4 WL4 0 VO_WL4 14
VO_WL5 WL5 wl5_o 0
FO_WL5 WL5 0 VO_WL5 14
VO_WL6 WL6 wl6_o 0
FO_WL6 WL6 0 VO_WL6 14
VO_WL7 WL7 wl7_o 0
FO_WL7 WL7 0 VO_WL7 14
VO_WL8 WL8 wl8_o 0
FO_WL8 WL8 0 VO_WL8 14
VO_WL9 WL9 wl9_o 0
FO_WL9 WL9 0 VO_WL9 14
VO_WL10 WL10 wl10_o 0
FO_WL10 WL10 0 VO_WL10 14
VO_WL11 WL11 wl11_o 0
FO_WL11 WL11 0 VO_WL11 14
VO_WL12 WL12 wl12_o 0
FO_WL12 WL12 0 VO_WL12 14
VO_WL13 WL13 wl13_o 0
FO_WL13 WL13 0 VO_WL13 14
VO_WL14 WL14 wl14_o 0
FO_WL14 WL14 0 VO_WL14 14
VO_WL15 WL15 wl15_o 0
FO_WL15 WL15 0 VO_WL15 14
VO_WRL0 WRL0 wrl0_o 0
FO_WRL0 WRL0 0 VO_WRL0 14
VO_WRL1 WRL1 wrl1_o 0
FO_WRL1 WRL1 0 VO_WRL1 14
VO_WRL2 WRL2 wrl2_o 0
FO_WRL2 WRL2 0 VO_WRL2 14
VO_WRL3 WRL3 wrl3_o 0
FO_WRL3 WRL3 0 VO_WRL3 14
VO_WRL4 WRL4 wrl4_o 0
FO_WRL4 WRL4 0 VO_WRL4 14
VO_WRL5 WRL5 wrl5_o 0
FO_WRL5 WRL5 0 VO_WRL5 14
VO_WRL6 WRL6 wrl6_o 0
FO_WRL6 WRL6 0 VO_WRL6 14
VO_WRL7 WRL7 wrl7_o 0
FO_WRL7 WRL7 0 VO_WRL7 14
VO_WRL8 WRL8 wrl8_o 0
FO_WRL8 WRL8 0 VO_WRL8 14
VO_WRL9 WRL9 wrl9_o 0
FO_WRL9 WRL9 0 VO_WRL9 14
VO_WRL10 WRL10 wrl10_o 0
FO_WRL10 WRL10 0 VO_WRL10 14
VO_WRL11 WRL11 wrl11_o 0
FO_WRL11 WRL11 0 VO_WRL11 14
VO_WRL12 WRL12 wrl12_o 0
FO_WRL12 WRL12 0 VO_WRL12 14
VO_WRL13 WRL13 wrl13_o 0
FO_WRL13 WRL13 0 VO_WRL13 14
VO_WRL14 WRL14 wrl14_o 0
FO_WRL14 WRL14 0 VO_WRL14 14
VO_WRL15 WRL15 wrl15_o 0
FO_WRL15 WRL15 0 VO_WRL15 14
VO_PRE_N PRE_N pre_n_o 0
FO_PRE_N PRE_N 0 VO_PRE_N 14
VO_RPRE_N RPRE_N rpre_n_o 0
FO_RPRE_N RPRE_N 0 VO_RPRE_N 14
VO_WEN WEN wen_o 0
FO_WEN WEN 0 VO_WEN 14
VO_LAT LAT lat_o 0
FO_LAT LAT 0 VO_LAT 14
VO_LAT_N LAT_N lat_n_o 0
FO_LAT_N LAT_N 0 VO_LAT_N 14
VO_STROBE STROBE strobe_o 0
FO_STROBE STROBE 0 VO_STROBE 14
VO_STROBE_N STROBE_N strobe_n_o 0
FO_STROBE_N STROBE_N 0 VO_STROBE_N 14
VO_VDD VDD vdd_o 0
FO_VDD VDD 0 VO_VDD 14
VO_VGND VGND vgnd_o 0
FO_VGND VGND 0 VO_VGND 14
VO_VSS VSS vss_o 0
FO_VSS VSS 0 VO_VSS 14

* wires of the four column_io lines along 16 columns, 16 x 6.62 um at 0.2 fF/um, as the macro's
* top level has them
CLAT LAT VSS 21.2f
CLATN LAT_N VSS 21.2f
CSTROBE STROBE VSS 21.2f
CSTROBEN STROBE_N VSS 21.2f

* Row 15 of the drawn column under both its names
* The schematic column has hierarchical nodes and the extracted one flat nodes. In either netlist
* one name is the cell's node and the other a new node that the source ties to it, so that the
* nodesets and probes below reach the cell. The resistor gives the new node a matrix entry of its
* own, which KLU needs for a nodeset there.
VFAR_Q xcol.xcolumn.xcell15.q xcol.xcolumn_xcell15_q 0
RFAR_Q xcol.xcolumn.xcell15.q xcol.xcolumn_xcell15_q 1k
VFAR_QB xcol.xcolumn.xcell15.qb xcol.xcolumn_xcell15_qb 0
RFAR_QB xcol.xcolumn.xcell15.qb xcol.xcolumn_xcell15_qb 1k

* start state, in place of a first write and read
* Row 15 of both columns holds 1 and every register 0, as after a read of 0 from another row.
* The other rows of the stand-in hold 1, as in benches/column_bounce.sp. The flip-flop loads'
* own outputs, which no operating point settles, start low.
.nodeset v(xcol.xcolumn.xcell15.q)={vdd} v(xcol.xcolumn.xcell15.qb)=0
.nodeset v(xio.slave)=0 v(xio.slave_in)={vdd} v(load_q)=0
.nodeset v(xother.xio.slave)=0 v(xother.xio.slave_in)={vdd} v(xother.load_q)=0
.nodeset v(xother.xcol.xcell0.q)={vdd} v(xother.xcol.xcell0.qb)=0
.nodeset v(xother.xcol.xcell1.q)={vdd} v(xother.xcol.xcell1.qb)=0
.nodeset v(xother.xcol.xcell2.q)={vdd} v(xother.xcol.xcell2.qb)=0
.nodeset v(xother.xcol.xcell3.q)={vdd} v(xother.xcol.xcell3.qb)=0
.nodeset v(xother.xcol.xcell4.q)={vdd} v(xother.xcol.xcell4.qb)=0
.nodeset v(xother.xcol.xcell5.q)={vdd} v(xother.xcol.xcell5.qb)=0
.nodeset v(xother.xcol.xcell6.q)={vdd} v(xother.xcol.xcell6.qb)=0
.nodeset v(xother.xcol.xcell7.q)={vdd} v(xother.xcol.xcell7.qb)=0
.nodeset v(xother.xcol.xcell8.q)={vdd} v(xother.xcol.xcell8.qb)=0
.nodeset v(xother.xcol.xcell9.q)={vdd} v(xother.xcol.xcell9.qb)=0
.nodeset v(xother.xcol.xcell10.q)={vdd} v(xother.xcol.xcell10.qb)=0
.nodeset v(xother.xcol.xcell11.q)={vdd} v(xother.xcol.xcell11.qb)=0
.nodeset v(xother.xcol.xcell12.q)={vdd} v(xother.xcol.xcell12.qb)=0
.nodeset v(xother.xcol.xcell13.q)={vdd} v(xother.xcol.xcell13.qb)=0
.nodeset v(xother.xcol.xcell14.q)={vdd} v(xother.xcol.xcell14.qb)=0
.nodeset v(xother.xcol.xcell15.q)={vdd} v(xother.xcol.xcell15.qb)=0

* high once Q has fallen in the read of 0, for the breakpoint that ends the run
BDONE done 0 V=u(time-{e3})*u(0.1*{vdd}-v(Q))

.control
set num_threads=1
save v(clk) v(rph) v(wrl15) v(strobe) v(q) v(brl) v(vdd) v(vss) v(xcol.xcolumn.xcell15.q)
+ v(xcol.xcolumn.xcell15.qb) v(xother.xcol.xcell15.q) v(xother.xcol.xcell15.qb) v(xio.slave)
+ v(done)
stop when v(done) > 0.5
tran 10p 40n 0 100p
wrdata access.txt v(clk) v(rph) v(wrl15) v(strobe) v(q) v(brl) v(vdd) v(vss)
+ v(xcol.xcolumn.xcell15.q) v(xcol.xcolumn.xcell15.qb) v(xother.xcol.xcell15.q)
+ v(xother.xcol.xcell15.qb) v(xio.slave)
.endc
.end
