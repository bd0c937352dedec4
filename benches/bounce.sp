* Bocrin bounce: reads of rows 14 and 15 under a square bounce on both rails, edges ending at the sense instant
.include ../cells/bocrin_sram256.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include macro.inc
.include stim/bounce.inc
.param vdd=1.8

* KLU in place of ngspice's default solver, which spent most of a whole-macro transient
* factoring the matrix (rw_corner at tt: 45 s of factoring against 5 s with KLU over 70 ns)
.option klu
.csparam supply={vdd}
.param bounce=0.15
.param tsense=3n
.param edge=1n

* rising clock edges of the reads under bounce (cycles 3 to 6), and the bounce instants
.param e3=70.05n e4=90.05n e5=110.05n e6=130.05n
.param s3={e3+tsense} s4={e4+tsense} s5={e5+tsense} s6={e6+tsense}

* VDD goes down while ground goes up, each through 2 ohm
VSUPPLY vdd_drive 0 PWL(0 {vdd} {s3-edge} {vdd} {s3} {vdd-bounce} {s4-edge} {vdd-bounce} {s4} {vdd}
+ {s5-edge} {vdd} {s5} {vdd-bounce} {s6-edge} {vdd-bounce} {s6} {vdd})
RVDD vdd_drive vdd 2
VGROUND vss_drive 0 PWL(0 0 {s3-edge} 0 {s3} {bounce} {s4-edge} {bounce} {s4} 0
+ {s5-edge} 0 {s5} {bounce} {s6-edge} {bounce} {s6} 0)
RVSS vss_drive vss 2

* sense inverter replicas for the trip point against their own supply, 0.5 V below VDD to
* 0.1 V above in 50 mV steps. Their inputs ramp over the first 60 ns, slowly enough to be a
* DC sweep, because a DC sweep of the whole macro takes longer than its transients.
VTRIPSUPPLY0 trip_supply0 0 {vdd-0.5+0}
VTRIPIN0 trip_in0 0 PWL(0 0 60n {vdd-0.5+0})
XTRIP0 trip_in0 trip_out0 trip_supply0 0 bocrin_column_sense
VTRIPSUPPLY1 trip_supply1 0 {vdd-0.5+0.05}
VTRIPIN1 trip_in1 0 PWL(0 0 60n {vdd-0.5+0.05})
XTRIP1 trip_in1 trip_out1 trip_supply1 0 bocrin_column_sense
VTRIPSUPPLY2 trip_supply2 0 {vdd-0.5+0.1}
VTRIPIN2 trip_in2 0 PWL(0 0 60n {vdd-0.5+0.1})
XTRIP2 trip_in2 trip_out2 trip_supply2 0 bocrin_column_sense
VTRIPSUPPLY3 trip_supply3 0 {vdd-0.5+0.15}
VTRIPIN3 trip_in3 0 PWL(0 0 60n {vdd-0.5+0.15})
XTRIP3 trip_in3 trip_out3 trip_supply3 0 bocrin_column_sense
VTRIPSUPPLY4 trip_supply4 0 {vdd-0.5+0.2}
VTRIPIN4 trip_in4 0 PWL(0 0 60n {vdd-0.5+0.2})
XTRIP4 trip_in4 trip_out4 trip_supply4 0 bocrin_column_sense
VTRIPSUPPLY5 trip_supply5 0 {vdd-0.5+0.25}
VTRIPIN5 trip_in5 0 PWL(0 0 60n {vdd-0.5+0.25})
XTRIP5 trip_in5 trip_out5 trip_supply5 0 bocrin_column_sense
VTRIPSUPPLY6 trip_supply6 0 {vdd-0.5+0.3}
VTRIPIN6 trip_in6 0 PWL(0 0 60n {vdd-0.5+0.3})
XTRIP6 trip_in6 trip_out6 trip_supply6 0 bocrin_column_sense
VTRIPSUPPLY7 trip_supply7 0 {vdd-0.5+0.35}
VTRIPIN7 trip_in7 0 PWL(0 0 60n {vdd-0.5+0.35})
XTRIP7 trip_in7 trip_out7 trip_supply7 0 bocrin_column_sense
VTRIPSUPPLY8 trip_supply8 0 {vdd-0.5+0.4}
VTRIPIN8 trip_in8 0 PWL(0 0 60n {vdd-0.5+0.4})
XTRIP8 trip_in8 trip_out8 trip_supply8 0 bocrin_column_sense
VTRIPSUPPLY9 trip_supply9 0 {vdd-0.5+0.45}
VTRIPIN9 trip_in9 0 PWL(0 0 60n {vdd-0.5+0.45})
XTRIP9 trip_in9 trip_out9 trip_supply9 0 bocrin_column_sense
VTRIPSUPPLY10 trip_supply10 0 {vdd-0.5+0.5}
VTRIPIN10 trip_in10 0 PWL(0 0 60n {vdd-0.5+0.5})
XTRIP10 trip_in10 trip_out10 trip_supply10 0 bocrin_column_sense
VTRIPSUPPLY11 trip_supply11 0 {vdd-0.5+0.55}
VTRIPIN11 trip_in11 0 PWL(0 0 60n {vdd-0.5+0.55})
XTRIP11 trip_in11 trip_out11 trip_supply11 0 bocrin_column_sense
VTRIPSUPPLY12 trip_supply12 0 {vdd-0.5+0.6}
VTRIPIN12 trip_in12 0 PWL(0 0 60n {vdd-0.5+0.6})
XTRIP12 trip_in12 trip_out12 trip_supply12 0 bocrin_column_sense

.control
* sense instant from an unbounced read (cycle 2, clock edge at 50.05 ns)
alterparam bounce=0
reset
save v(xdut.strobe) v(clk) v(trip_out0) v(trip_out1) v(trip_out2) v(trip_out3) v(trip_out4) v(trip_out5) v(trip_out6) v(trip_out7) v(trip_out8) v(trip_out9) v(trip_out10) v(trip_out11) v(trip_out12)
tran 20p 70n 0 200p
let half = supply / 2
meas tran strobe_at when v(xdut.strobe)=$&half rise=1 from=50n
let sense_delay = strobe_at - 50.05n
let sense_delay_ns = sense_delay * 1e9
print sense_delay_ns

* trip table from the replicas
shell rm -f trip.txt
let k = 0
while k < 13
  let s = supply - 0.5 + k * 0.05
  let half = s / 2
  let trip = -1
  meas tran trip when v(trip_out{$&k})=$&half fall=1
  let trip_v = trip * s / 60n
  echo "$&s $&trip_v" >> trip.txt
  let k = k + 1
end

alterparam tsense=$&sense_delay
alterparam bounce=0.15
reset
save v(xdut.brl15) v(vdd) v(vss) v(xdut.strobe) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 20p $&tstop 0 200p
wrdata brl.txt v(xdut.brl15) v(vdd) v(vss) v(xdut.strobe)
wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15)
.endc
.end
