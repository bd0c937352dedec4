* Bocrin model decks: the 16 output registers on STROBE, STROBE_N, LAT and LAT_N
* Two registers with their Q loads stand for 8 columns each. Each of their clock and latch pins
* hangs on its line through a 0 V source, and a current source beside it draws 7 times that
* current, as benches/column_bounce.sp does for its 15 other columns. SO is held at VDD at one
* register, whose Q starts low and rises at the strobe, and at VSS at the other, whose Q falls.

.subckt model_register LAT LAT_N STROBE STROBE_N SO Q VDD VSS
XIO LAT LAT_N STROBE STROBE_N VSS SO DATA DATA_N Q VDD VSS bocrin_column_io
CDATA DATA VSS 0.7f
CDATAN DATA_N VSS 0.7f
CQ Q VSS 10f
XLOAD VSS Q VSS VSS VDD VDD load_q sky130_fd_sc_hd__dfxtp_1
.ends model_register

XRISE lat_r lat_n_r strobe_r strobe_n_r VDD q_rise VDD VSS model_register
XFALL lat_f lat_n_f strobe_f strobe_n_f VSS q_fall VDD VSS model_register
VR_LAT LAT lat_r 0
FR_LAT LAT 0 VR_LAT 7
VR_LAT_N LAT_N lat_n_r 0
FR_LAT_N LAT_N 0 VR_LAT_N 7
VR_STROBE STROBE strobe_r 0
FR_STROBE STROBE 0 VR_STROBE 7
VR_STROBE_N STROBE_N strobe_n_r 0
FR_STROBE_N STROBE_N 0 VR_STROBE_N 7
VF_LAT LAT lat_f 0
FF_LAT LAT 0 VF_LAT 7
VF_LAT_N LAT_N lat_n_f 0
FF_LAT_N LAT_N 0 VF_LAT_N 7
VF_STROBE STROBE strobe_f 0
FF_STROBE STROBE 0 VF_STROBE 7
VF_STROBE_N STROBE_N strobe_n_f 0
FF_STROBE_N STROBE_N 0 VF_STROBE_N 7

* wires of the four lines along 16 columns, as the macro's top level has them
CLAT LAT VSS 21.2f
CLATN LAT_N VSS 21.2f
CSTROBE STROBE VSS 21.2f
CSTROBEN STROBE_N VSS 21.2f

* Q low at one register and high at the other; the flip-flop loads' own outputs, which no
* operating point settles, start low
.nodeset v(xrise.xio.slave)=0 v(xrise.xio.slave_in)={vdd}
.nodeset v(xfall.xio.slave)={vdd} v(xfall.xio.slave_in)=0
.nodeset v(xrise.load_q)=0 v(xfall.load_q)=0
