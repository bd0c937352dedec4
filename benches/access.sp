* Bocrin access: clock to Q of the farthest row, reads of ones and zeros, and the virtual-ground peak
.include ../cells/bocrin_sram256.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include macro.inc
.include stim/access.inc
.param vdd=1.8

* KLU in place of ngspice's default solver, which spent most of a whole-macro transient
* factoring the matrix (rw_corner at tt: 45 s of factoring against 5 s with KLU over 70 ns)
.option klu

* supplies through 2 ohm
VSUPPLY vdd_drive 0 {vdd}
RVDD vdd_drive vdd 2
RVSS vss 0 2

.control
save v(clk) v(xdut.vgnd) v(vss) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
tran 10p $&tstop 0 100p

* the read of 16 ones from row 15 (cycle 3) sets the worst footer drop
let vgnd_rise = v(xdut.vgnd) - v(vss)
meas tran vgnd_peak max vgnd_rise from=70n to=90n
let vgnd_peak_mv = vgnd_peak * 1000
print vgnd_peak_mv
wrdata clk_q.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
.endc
.end
