* Bocrin column bounce: row 15 of the farthest column read as 1 and as 0 under a square supply bounce
.include ../cells/bocrin_bitcell.spice
.include ../cells/bocrin_column.spice
.include ../cells/bocrin_column_far.spice
.include ../cells/bocrin_column_io.spice
.include ../cells/bocrin_decoder.spice
.include ../cells/bocrin_control.spice
.include ../cells/bocrin_footer.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.csparam supply={vdd}
.param bounce=0.15
* lowest supply shift of the trip table, 0.125 V steps from 0.05 V down to 0.15 V past the bounced
* supply (-0.45 V at a bounce of 0.15 V)
.csparam trip_low={0.05-0.125*ceil((2*bounce+0.2)/0.125-1e-6)}
.param tsense=3n
.param edge=1n

* clock edges: write 1, read 1 unbounced, two reads of 1 under bounce, write 0, two reads of 0
.param e1=10.05n e2=30.05n e3=50.05n e4=70.05n e5=90.05n e6=110.05n e7=130.05n
.csparam e2=30.05n
.param s3={e3+tsense} s4={e4+tsense} s6={e6+tsense} s7={e7+tsense}

* VDD goes down while ground goes up, each through 2 ohm, edges ending at the sense instants
VSUPPLY vdd_drive vdd_shift PWL(0 {vdd} {s3-edge} {vdd} {s3} {vdd-bounce} {s4-edge} {vdd-bounce}
+ {s4} {vdd} {s6-edge} {vdd} {s6} {vdd-bounce} {s7-edge} {vdd-bounce} {s7} {vdd})
RVDD vdd_drive VDD 2
VGROUND vss_drive 0 PWL(0 0 {s3-edge} 0 {s3} {bounce} {s4-edge} {bounce} {s4} 0
+ {s6-edge} 0 {s6} {bounce} {s7-edge} {bounce} {s7} 0)
RVSS vss_drive VSS 2

* inputs, row 15 throughout, each change 0.5 ns after its edge
VCLK clk_drive 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
RCLK clk_drive CLK 250
VEN en_drive 0 {vdd}
VWE we_drive 0 pwl(0 {vdd} 10.5n {vdd} 10.65n 0 70.5n 0 70.65n {vdd} 90.5n {vdd} 90.65n 0)
VA a_drive 0 {vdd}
VD d_drive 0 pwl(0 {vdd} 70.5n {vdd} 70.65n 0)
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

* The farthest column gets no wire loads here. Its wires are drawn, and once the extracted
* column stands in for the schematic, loads added here would be counted twice.

* Q load
CQ Q VSS 10f
XLOAD VSS Q VSS VSS VDD VDD load_q sky130_fd_sc_hd__dfxtp_1

* the other 15 columns
* One schematic column with its data latch, output register and Q load stands for the other 15.
* Each of its ports hangs on its net through a 0 V source, and a current source beside it draws 14
* times that current from the net, so the net carries 15 columns' gates, junctions and currents,
* the supplies included. This is what m=15 on the instance would do, which this ngspice applies
* one level down only. The column carries the wiring that the extraction of the drawn column
* measures on its nets, as the macro's top level does for its schematic columns
* (cells/make_sram256.py). Its D is tied high, so that row 15 holds 1 from the first write on and
* the footer carries 16 read stacks in every read. The 15 columns share one mismatch draw.
.subckt column_bounce_other WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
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
.ends column_bounce_other
XOTHER wl0_o wl1_o wl2_o wl3_o wl4_o wl5_o wl6_o wl7_o wl8_o wl9_o wl10_o wl11_o wl12_o wl13_o wl14_o wl15_o
+ wrl0_o wrl1_o wrl2_o wrl3_o wrl4_o wrl5_o wrl6_o wrl7_o wrl8_o wrl9_o wrl10_o wrl11_o wrl12_o wrl13_o wrl14_o wrl15_o
+ pre_n_o rpre_n_o wen_o lat_o lat_n_o strobe_o strobe_n_o vdd_o vgnd_o vss_o column_bounce_other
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

* trip table: supply shift, and a servo on BRL through 1 ohm, opened before the transients
VSHIFT vdd_shift 0 0
VSERVO servo 0 1
BSERVO brl_force 0 V=v(servo)*1e3*(v(so)-0.5*(v(vdd)+v(vss)))
RFORCE brl_force BRL 1

* The other columns hold 1 in every row and their output registers start at 0, as does the drawn
* column's register. The drawn column gets
* no nodesets, because only its ports can be reached once it is extracted, and its row 15 is
* written before any read.
.nodeset v(xio.slave)=0 v(xio.slave_in)={vdd}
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
.nodeset v(xother.xio.slave)=0 v(xother.xio.slave_in)={vdd}

.control
set num_threads=1

* Trip table of this column's own sense inverter from 0.15 V below the bounced supply to 0.05 V
* above VDD, with CLK low (five supplies at a bounce of 0.15 V). The servo holds SO at the middle
* of its local supplies, so each DC point lands on the trip point. A DC sweep of BRL took about a
* second a point on this deck, and BRL ramps in a transient read the trip up to 53 mV off at
* ss_cold, even as the mean of a falling and a rising ramp.
shell rm -f trip.txt
save v(brl) v(so) v(vdd) v(vss)
dc vshift $&trip_low 0.05 0.125
let local_supply = v(vdd) - v(vss)
let above_vss = v(brl) - v(vss)
let k = 0
while k < length(local_supply)
  let table_supply = local_supply[k]
  let table_trip = above_vss[k]
  echo "$&table_supply $&table_trip" >> trip.txt
  let k = k + 1
end
let servo_error = v(so) - (v(vdd) + v(vss)) / 2
let servo_error_uv = 1e6 * vecmax(abs(servo_error))
print servo_error_uv
alter rforce = 1e12
alter vservo dc = 0

* sense instant from an unbounced read
save v(strobe)
tran 10p 37n 0 100p
let half = supply / 2
let strobe_at = -1
meas tran strobe_at when v(strobe)=$&half rise=1 from=$&e2
let sense_delay = strobe_at - e2
let sense_delay_ns = sense_delay * 1e9
print sense_delay_ns

* the reads, bounce edges ending at that instant
alterparam tsense=$&sense_delay
reset
alter rforce = 1e12
alter vservo dc = 0
save v(wrl15) v(brl) v(vdd) v(vss) v(strobe) v(q) v(vgnd)
tran 10p 145n 0 100p
wrdata brl.txt v(brl) v(vdd) v(vss) v(strobe)
wrdata timer.txt v(wrl15) v(brl) v(vdd) v(vss) v(strobe)
let vgnd_rise = v(vgnd) - v(vss)
meas tran vgnd_peak max vgnd_rise from=30n to=49n
let vgnd_peak_mv = vgnd_peak * 1000
print vgnd_peak_mv

* Q just before the next clock edge after each read, on the side of the middle of the local
* supplies that the written value puts it
let q_above = v(q) - (v(vdd) + v(vss)) / 2
meas tran q_read2 find q_above at=49.9n
meas tran q_read3 find q_above at=69.9n
meas tran q_read4 find q_above at=89.9n
meas tran q_read6 find q_above at=129.9n
meas tran q_read7 find q_above at=144.9n
let reads_correct = (q_read2 gt 0) + (q_read3 gt 0) + (q_read4 gt 0) + (q_read6 lt 0) + (q_read7 lt 0)
print reads_correct
.endc
.end
