* Bocrin model column: BRL current, VGND, sense trip and BRL capacitance of the farthest column
.param vdd=1.8
.csparam corner_supply={vdd}

* rate of the capacitance ramp (V/s)
.param ramp_rate=1e9
.csparam ramp_rate={ramp_rate}

* delvto step of the sensitivities (V)
.param delvto_step=0.01
.csparam delvto_step={delvto_step}

* one column in a read of row 15, its VGND carrying 16 columns
* Every pin sits at its read level: WRL15 at the supply, the other word lines low, RPRE_N high,
* PRE_N low so that BL and BLB stay precharged, WEN low. The other 15 columns are not
* simulated. The column's VGND pin hangs on a 0 V source, and a current source beside it draws 15
* times that current into the footer's VGND, as benches/column_bounce.sp does for its other
* columns, so the footer carries 16 columns that read the same row at the same BRL voltage.
* While one device is shifted for its sensitivity, IOTHERS holds the other columns at their
* nominal current in place of FOTHERS, since each device has its own mismatch draw.
.subckt model_column_read BRL SO VGND VDD WRL
XCOL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WRL
+ 0 VDD 0 VDD 0 SO BL BLB BRL VDD vgnd_column 0 bocrin_column_far
VCOLUMN VGND vgnd_column 0
FOTHERS VGND 0 VCOLUMN 15
IOTHERS VGND 0 0
XFOOTER 0 VGND VDD 0 bocrin_footer

* Cell nodes under their extracted and schematic names. Each 0 V source ties the name that the
* netlist lacks to the real node. The resistor beside it gives that node a diagonal matrix
* element, which KLU needs on every nodeset node.
VQ0 xcol.xcolumn.xcell0.q xcol.xcolumn_xcell0_q 0
RQ0 xcol.xcolumn.xcell0.q xcol.xcolumn_xcell0_q 1k
VQB0 xcol.xcolumn.xcell0.qb xcol.xcolumn_xcell0_qb 0
RQB0 xcol.xcolumn.xcell0.qb xcol.xcolumn_xcell0_qb 1k
VQ1 xcol.xcolumn.xcell1.q xcol.xcolumn_xcell1_q 0
RQ1 xcol.xcolumn.xcell1.q xcol.xcolumn_xcell1_q 1k
VQB1 xcol.xcolumn.xcell1.qb xcol.xcolumn_xcell1_qb 0
RQB1 xcol.xcolumn.xcell1.qb xcol.xcolumn_xcell1_qb 1k
VQ2 xcol.xcolumn.xcell2.q xcol.xcolumn_xcell2_q 0
RQ2 xcol.xcolumn.xcell2.q xcol.xcolumn_xcell2_q 1k
VQB2 xcol.xcolumn.xcell2.qb xcol.xcolumn_xcell2_qb 0
RQB2 xcol.xcolumn.xcell2.qb xcol.xcolumn_xcell2_qb 1k
VQ3 xcol.xcolumn.xcell3.q xcol.xcolumn_xcell3_q 0
RQ3 xcol.xcolumn.xcell3.q xcol.xcolumn_xcell3_q 1k
VQB3 xcol.xcolumn.xcell3.qb xcol.xcolumn_xcell3_qb 0
RQB3 xcol.xcolumn.xcell3.qb xcol.xcolumn_xcell3_qb 1k
VQ4 xcol.xcolumn.xcell4.q xcol.xcolumn_xcell4_q 0
RQ4 xcol.xcolumn.xcell4.q xcol.xcolumn_xcell4_q 1k
VQB4 xcol.xcolumn.xcell4.qb xcol.xcolumn_xcell4_qb 0
RQB4 xcol.xcolumn.xcell4.qb xcol.xcolumn_xcell4_qb 1k
VQ5 xcol.xcolumn.xcell5.q xcol.xcolumn_xcell5_q 0
RQ5 xcol.xcolumn.xcell5.q xcol.xcolumn_xcell5_q 1k
VQB5 xcol.xcolumn.xcell5.qb xcol.xcolumn_xcell5_qb 0
RQB5 xcol.xcolumn.xcell5.qb xcol.xcolumn_xcell5_qb 1k
VQ6 xcol.xcolumn.xcell6.q xcol.xcolumn_xcell6_q 0
RQ6 xcol.xcolumn.xcell6.q xcol.xcolumn_xcell6_q 1k
VQB6 xcol.xcolumn.xcell6.qb xcol.xcolumn_xcell6_qb 0
RQB6 xcol.xcolumn.xcell6.qb xcol.xcolumn_xcell6_qb 1k
VQ7 xcol.xcolumn.xcell7.q xcol.xcolumn_xcell7_q 0
RQ7 xcol.xcolumn.xcell7.q xcol.xcolumn_xcell7_q 1k
VQB7 xcol.xcolumn.xcell7.qb xcol.xcolumn_xcell7_qb 0
RQB7 xcol.xcolumn.xcell7.qb xcol.xcolumn_xcell7_qb 1k
VQ8 xcol.xcolumn.xcell8.q xcol.xcolumn_xcell8_q 0
RQ8 xcol.xcolumn.xcell8.q xcol.xcolumn_xcell8_q 1k
VQB8 xcol.xcolumn.xcell8.qb xcol.xcolumn_xcell8_qb 0
RQB8 xcol.xcolumn.xcell8.qb xcol.xcolumn_xcell8_qb 1k
VQ9 xcol.xcolumn.xcell9.q xcol.xcolumn_xcell9_q 0
RQ9 xcol.xcolumn.xcell9.q xcol.xcolumn_xcell9_q 1k
VQB9 xcol.xcolumn.xcell9.qb xcol.xcolumn_xcell9_qb 0
RQB9 xcol.xcolumn.xcell9.qb xcol.xcolumn_xcell9_qb 1k
VQ10 xcol.xcolumn.xcell10.q xcol.xcolumn_xcell10_q 0
RQ10 xcol.xcolumn.xcell10.q xcol.xcolumn_xcell10_q 1k
VQB10 xcol.xcolumn.xcell10.qb xcol.xcolumn_xcell10_qb 0
RQB10 xcol.xcolumn.xcell10.qb xcol.xcolumn_xcell10_qb 1k
VQ11 xcol.xcolumn.xcell11.q xcol.xcolumn_xcell11_q 0
RQ11 xcol.xcolumn.xcell11.q xcol.xcolumn_xcell11_q 1k
VQB11 xcol.xcolumn.xcell11.qb xcol.xcolumn_xcell11_qb 0
RQB11 xcol.xcolumn.xcell11.qb xcol.xcolumn_xcell11_qb 1k
VQ12 xcol.xcolumn.xcell12.q xcol.xcolumn_xcell12_q 0
RQ12 xcol.xcolumn.xcell12.q xcol.xcolumn_xcell12_q 1k
VQB12 xcol.xcolumn.xcell12.qb xcol.xcolumn_xcell12_qb 0
RQB12 xcol.xcolumn.xcell12.qb xcol.xcolumn_xcell12_qb 1k
VQ13 xcol.xcolumn.xcell13.q xcol.xcolumn_xcell13_q 0
RQ13 xcol.xcolumn.xcell13.q xcol.xcolumn_xcell13_q 1k
VQB13 xcol.xcolumn.xcell13.qb xcol.xcolumn_xcell13_qb 0
RQB13 xcol.xcolumn.xcell13.qb xcol.xcolumn_xcell13_qb 1k
VQ14 xcol.xcolumn.xcell14.q xcol.xcolumn_xcell14_q 0
RQ14 xcol.xcolumn.xcell14.q xcol.xcolumn_xcell14_q 1k
VQB14 xcol.xcolumn.xcell14.qb xcol.xcolumn_xcell14_qb 0
RQB14 xcol.xcolumn.xcell14.qb xcol.xcolumn_xcell14_qb 1k
VQ15 xcol.xcolumn.xcell15.q xcol.xcolumn_xcell15_q 0
RQ15 xcol.xcolumn.xcell15.q xcol.xcolumn_xcell15_q 1k
VQB15 xcol.xcolumn.xcell15.qb xcol.xcolumn_xcell15_qb 0
RQB15 xcol.xcolumn.xcell15.qb xcol.xcolumn_xcell15_qb 1k
.ends model_column_read

* supply and forced BRL
* The servo opens only for the trip point, where it moves BRL until SO sits at half the supply.
VSUPPLY vdd 0 {vdd}
VBRL brl_set 0 {vdd}
BSERVO brl brl_set V=v(servo)*1e3*(v(so_one)-0.5*v(vdd))
VSERVO servo 0 0

* row 15 holding 1 and holding 0, each on its own footer and sharing BRL
VONE brl brl_one 0
VZERO brl brl_zero 0
XONE brl_one so_one vgnd_one vdd wrl model_column_read
XZERO brl_zero so_zero vgnd_zero vdd wrl model_column_read

* WRL15 rides on the supply, so that it follows every supply of the sweeps, and is swept below it
* on its own for the read stack's current against the word line
VWRL wrl vdd 0

* rows 0 to 14 hold 1 in both, so their read stacks leak into BRL
.nodeset v(xone.xcol.xcolumn_xcell0_q)={vdd} v(xone.xcol.xcolumn_xcell0_qb)=0
.nodeset v(xone.xcol.xcolumn_xcell1_q)={vdd} v(xone.xcol.xcolumn_xcell1_qb)=0
.nodeset v(xone.xcol.xcolumn_xcell2_q)={vdd} v(xone.xcol.xcolumn_xcell2_qb)=0
.nodeset v(xone.xcol.xcolumn_xcell3_q)={vdd} v(xone.xcol.xcolumn_xcell3_qb)=0
.nodeset v(xone.xcol.xcolumn_xcell4_q)={vdd} v(xone.xcol.xcolumn_xcell4_qb)=0
.nodeset v(xone.xcol.xcolumn_xcell5_q)={vdd} v(xone.xcol.xcolumn_xcell5_qb)=0
.nodeset v(xone.xcol.xcolumn_xcell6_q)={vdd} v(xone.xcol.xcolumn_xcell6_qb)=0
.nodeset v(xone.xcol.xcolumn_xcell7_q)={vdd} v(xone.xcol.xcolumn_xcell7_qb)=0
.nodeset v(xone.xcol.xcolumn_xcell8_q)={vdd} v(xone.xcol.xcolumn_xcell8_qb)=0
.nodeset v(xone.xcol.xcolumn_xcell9_q)={vdd} v(xone.xcol.xcolumn_xcell9_qb)=0
.nodeset v(xone.xcol.xcolumn_xcell10_q)={vdd} v(xone.xcol.xcolumn_xcell10_qb)=0
.nodeset v(xone.xcol.xcolumn_xcell11_q)={vdd} v(xone.xcol.xcolumn_xcell11_qb)=0
.nodeset v(xone.xcol.xcolumn_xcell12_q)={vdd} v(xone.xcol.xcolumn_xcell12_qb)=0
.nodeset v(xone.xcol.xcolumn_xcell13_q)={vdd} v(xone.xcol.xcolumn_xcell13_qb)=0
.nodeset v(xone.xcol.xcolumn_xcell14_q)={vdd} v(xone.xcol.xcolumn_xcell14_qb)=0
.nodeset v(xone.xcol.xcolumn_xcell15_q)={vdd} v(xone.xcol.xcolumn_xcell15_qb)=0
.nodeset v(xzero.xcol.xcolumn_xcell0_q)={vdd} v(xzero.xcol.xcolumn_xcell0_qb)=0
.nodeset v(xzero.xcol.xcolumn_xcell1_q)={vdd} v(xzero.xcol.xcolumn_xcell1_qb)=0
.nodeset v(xzero.xcol.xcolumn_xcell2_q)={vdd} v(xzero.xcol.xcolumn_xcell2_qb)=0
.nodeset v(xzero.xcol.xcolumn_xcell3_q)={vdd} v(xzero.xcol.xcolumn_xcell3_qb)=0
.nodeset v(xzero.xcol.xcolumn_xcell4_q)={vdd} v(xzero.xcol.xcolumn_xcell4_qb)=0
.nodeset v(xzero.xcol.xcolumn_xcell5_q)={vdd} v(xzero.xcol.xcolumn_xcell5_qb)=0
.nodeset v(xzero.xcol.xcolumn_xcell6_q)={vdd} v(xzero.xcol.xcolumn_xcell6_qb)=0
.nodeset v(xzero.xcol.xcolumn_xcell7_q)={vdd} v(xzero.xcol.xcolumn_xcell7_qb)=0
.nodeset v(xzero.xcol.xcolumn_xcell8_q)={vdd} v(xzero.xcol.xcolumn_xcell8_qb)=0
.nodeset v(xzero.xcol.xcolumn_xcell9_q)={vdd} v(xzero.xcol.xcolumn_xcell9_qb)=0
.nodeset v(xzero.xcol.xcolumn_xcell10_q)={vdd} v(xzero.xcol.xcolumn_xcell10_qb)=0
.nodeset v(xzero.xcol.xcolumn_xcell11_q)={vdd} v(xzero.xcol.xcolumn_xcell11_qb)=0
.nodeset v(xzero.xcol.xcolumn_xcell12_q)={vdd} v(xzero.xcol.xcolumn_xcell12_qb)=0
.nodeset v(xzero.xcol.xcolumn_xcell13_q)={vdd} v(xzero.xcol.xcolumn_xcell13_qb)=0
.nodeset v(xzero.xcol.xcolumn_xcell14_q)={vdd} v(xzero.xcol.xcolumn_xcell14_qb)=0

* row 15 of the read of 0
.nodeset v(xzero.xcol.xcolumn_xcell15_q)=0 v(xzero.xcol.xcolumn_xcell15_qb)={vdd}

.save v(brl) i(vone) i(vzero) v(vdd) v(so_one) v(vgnd_one) v(vgnd_zero) v(wrl)
+ i(v.xone.vcolumn) i(v.xzero.vcolumn)
+ v(xone.xcol.xcolumn_xcell0_q) v(xone.xcol.xcolumn_xcell0_qb)
+ v(xone.xcol.xcolumn_xcell1_q) v(xone.xcol.xcolumn_xcell1_qb)
+ v(xone.xcol.xcolumn_xcell2_q) v(xone.xcol.xcolumn_xcell2_qb)
+ v(xone.xcol.xcolumn_xcell3_q) v(xone.xcol.xcolumn_xcell3_qb)
+ v(xone.xcol.xcolumn_xcell4_q) v(xone.xcol.xcolumn_xcell4_qb)
+ v(xone.xcol.xcolumn_xcell5_q) v(xone.xcol.xcolumn_xcell5_qb)
+ v(xone.xcol.xcolumn_xcell6_q) v(xone.xcol.xcolumn_xcell6_qb)
+ v(xone.xcol.xcolumn_xcell7_q) v(xone.xcol.xcolumn_xcell7_qb)
+ v(xone.xcol.xcolumn_xcell8_q) v(xone.xcol.xcolumn_xcell8_qb)
+ v(xone.xcol.xcolumn_xcell9_q) v(xone.xcol.xcolumn_xcell9_qb)
+ v(xone.xcol.xcolumn_xcell10_q) v(xone.xcol.xcolumn_xcell10_qb)
+ v(xone.xcol.xcolumn_xcell11_q) v(xone.xcol.xcolumn_xcell11_qb)
+ v(xone.xcol.xcolumn_xcell12_q) v(xone.xcol.xcolumn_xcell12_qb)
+ v(xone.xcol.xcolumn_xcell13_q) v(xone.xcol.xcolumn_xcell13_qb)
+ v(xone.xcol.xcolumn_xcell14_q) v(xone.xcol.xcolumn_xcell14_qb)
+ v(xone.xcol.xcolumn_xcell15_q) v(xone.xcol.xcolumn_xcell15_qb)
+ v(xzero.xcol.xcolumn_xcell0_q) v(xzero.xcol.xcolumn_xcell0_qb)
+ v(xzero.xcol.xcolumn_xcell1_q) v(xzero.xcol.xcolumn_xcell1_qb)
+ v(xzero.xcol.xcolumn_xcell2_q) v(xzero.xcol.xcolumn_xcell2_qb)
+ v(xzero.xcol.xcolumn_xcell3_q) v(xzero.xcol.xcolumn_xcell3_qb)
+ v(xzero.xcol.xcolumn_xcell4_q) v(xzero.xcol.xcolumn_xcell4_qb)
+ v(xzero.xcol.xcolumn_xcell5_q) v(xzero.xcol.xcolumn_xcell5_qb)
+ v(xzero.xcol.xcolumn_xcell6_q) v(xzero.xcol.xcolumn_xcell6_qb)
+ v(xzero.xcol.xcolumn_xcell7_q) v(xzero.xcol.xcolumn_xcell7_qb)
+ v(xzero.xcol.xcolumn_xcell8_q) v(xzero.xcol.xcolumn_xcell8_qb)
+ v(xzero.xcol.xcolumn_xcell9_q) v(xzero.xcol.xcolumn_xcell9_qb)
+ v(xzero.xcol.xcolumn_xcell10_q) v(xzero.xcol.xcolumn_xcell10_qb)
+ v(xzero.xcol.xcolumn_xcell11_q) v(xzero.xcol.xcolumn_xcell11_qb)
+ v(xzero.xcol.xcolumn_xcell12_q) v(xzero.xcol.xcolumn_xcell12_qb)
+ v(xzero.xcol.xcolumn_xcell13_q) v(xzero.xcol.xcolumn_xcell13_qb)
+ v(xzero.xcol.xcolumn_xcell14_q) v(xzero.xcol.xcolumn_xcell14_qb)
+ v(xzero.xcol.xcolumn_xcell15_q) v(xzero.xcol.xcolumn_xcell15_qb)

* KLU about halves the time of this deck's analyses (the DC sweep of one supply took 5.8 s on
* the default solver at tt and 2.4 to 3.5 s on KLU).
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* supplies, BRL grid, spot checks and sensitivity devices, written by bocrin.brl
.include model_column_setup.inc
shell rm -f sweeps.txt spots.txt sense.txt currents.txt op_cells.txt charge.txt charge_ramp.txt wrl.txt

* storage nodes of every cell, written with each analysis for bocrin.brl to check
set cells = ( "v(xone.xcol.xcolumn_xcell0_q)" "v(xone.xcol.xcolumn_xcell0_qb)"
+ "v(xone.xcol.xcolumn_xcell1_q)" "v(xone.xcol.xcolumn_xcell1_qb)"
+ "v(xone.xcol.xcolumn_xcell2_q)" "v(xone.xcol.xcolumn_xcell2_qb)"
+ "v(xone.xcol.xcolumn_xcell3_q)" "v(xone.xcol.xcolumn_xcell3_qb)"
+ "v(xone.xcol.xcolumn_xcell4_q)" "v(xone.xcol.xcolumn_xcell4_qb)"
+ "v(xone.xcol.xcolumn_xcell5_q)" "v(xone.xcol.xcolumn_xcell5_qb)"
+ "v(xone.xcol.xcolumn_xcell6_q)" "v(xone.xcol.xcolumn_xcell6_qb)"
+ "v(xone.xcol.xcolumn_xcell7_q)" "v(xone.xcol.xcolumn_xcell7_qb)"
+ "v(xone.xcol.xcolumn_xcell8_q)" "v(xone.xcol.xcolumn_xcell8_qb)"
+ "v(xone.xcol.xcolumn_xcell9_q)" "v(xone.xcol.xcolumn_xcell9_qb)"
+ "v(xone.xcol.xcolumn_xcell10_q)" "v(xone.xcol.xcolumn_xcell10_qb)"
+ "v(xone.xcol.xcolumn_xcell11_q)" "v(xone.xcol.xcolumn_xcell11_qb)"
+ "v(xone.xcol.xcolumn_xcell12_q)" "v(xone.xcol.xcolumn_xcell12_qb)"
+ "v(xone.xcol.xcolumn_xcell13_q)" "v(xone.xcol.xcolumn_xcell13_qb)"
+ "v(xone.xcol.xcolumn_xcell14_q)" "v(xone.xcol.xcolumn_xcell14_qb)"
+ "v(xone.xcol.xcolumn_xcell15_q)" "v(xone.xcol.xcolumn_xcell15_qb)"
+ "v(xzero.xcol.xcolumn_xcell0_q)" "v(xzero.xcol.xcolumn_xcell0_qb)"
+ "v(xzero.xcol.xcolumn_xcell1_q)" "v(xzero.xcol.xcolumn_xcell1_qb)"
+ "v(xzero.xcol.xcolumn_xcell2_q)" "v(xzero.xcol.xcolumn_xcell2_qb)"
+ "v(xzero.xcol.xcolumn_xcell3_q)" "v(xzero.xcol.xcolumn_xcell3_qb)"
+ "v(xzero.xcol.xcolumn_xcell4_q)" "v(xzero.xcol.xcolumn_xcell4_qb)"
+ "v(xzero.xcol.xcolumn_xcell5_q)" "v(xzero.xcol.xcolumn_xcell5_qb)"
+ "v(xzero.xcol.xcolumn_xcell6_q)" "v(xzero.xcol.xcolumn_xcell6_qb)"
+ "v(xzero.xcol.xcolumn_xcell7_q)" "v(xzero.xcol.xcolumn_xcell7_qb)"
+ "v(xzero.xcol.xcolumn_xcell8_q)" "v(xzero.xcol.xcolumn_xcell8_qb)"
+ "v(xzero.xcol.xcolumn_xcell9_q)" "v(xzero.xcol.xcolumn_xcell9_qb)"
+ "v(xzero.xcol.xcolumn_xcell10_q)" "v(xzero.xcol.xcolumn_xcell10_qb)"
+ "v(xzero.xcol.xcolumn_xcell11_q)" "v(xzero.xcol.xcolumn_xcell11_qb)"
+ "v(xzero.xcol.xcolumn_xcell12_q)" "v(xzero.xcol.xcolumn_xcell12_qb)"
+ "v(xzero.xcol.xcolumn_xcell13_q)" "v(xzero.xcol.xcolumn_xcell13_qb)"
+ "v(xzero.xcol.xcolumn_xcell14_q)" "v(xzero.xcol.xcolumn_xcell14_qb)"
+ "v(xzero.xcol.xcolumn_xcell15_q)" "v(xzero.xcol.xcolumn_xcell15_qb)" )

* BRL swept over the grid at each supply
* Under ngbehavior=hsa every point of a DC sweep is a cold operating point of about 17
* iterations without bypass, which also sets every cell from its nodeset again. A slow ramp of
* BRL up the grid and back down, with a breakpoint on each level and the mean of both directions
* taken so that the capacitive currents cancel, cost less: run in turn three times on a loaded
* machine, the DC sweeps of five supplies took 14 to 18 s of CPU at tt and 13 to 18 s at ss_cold,
* and the ramps 10 to 13 s and 9 to 15 s. At the three spot checks below the ramps' currents lay
* within 0.05 % of the operating points (tt, every current above 1 nA). But near its trip point
* the sense inverter has so little current at ss_cold that SO lagged even a ramp of 10 us each
* way. At 1.22 V it crossed half the supply at 655 mV going up and at 429 mV going down, the mean
* of the two missed the trip point by about 13 mV, and i_zero, which follows SO through the
* keeper, was off as well. The DC sweep is therefore kept, and at the spot checks it lies within
* 3 ppm of the operating points at tt and ss_cold. All these figures come from hand runs of this
* deck and its ramp variant with the sign-off headers of tt and ss_cold.
foreach supply $supplies
  alter vsupply dc = $supply
  dc vbrl 0 $brl_stop $brl_step
  wrdata sweeps.txt v(vdd) v(brl) i(vone) i(vzero) v(so_one) v(vgnd_one) v(vgnd_zero) $cells
  destroy
end

* spot checks, operating points at pairs of supply and BRL level on the grid
let toggle = 0
foreach value $spots
  if toggle eq 0
    alter vsupply dc = $value
    let toggle = 1
  else
    alter vbrl dc = $value
    op
    wrdata op_cells.txt v(vdd) $cells
    let spot_supply = v(vdd)
    let spot_level = v(brl)
    let spot_one = i(vone)
    let spot_zero = i(vzero)
    echo "$&spot_supply $&spot_level $&spot_one $&spot_zero" >> spots.txt
    destroy
    let toggle = 0
  end
end

* trip point at the corner supply by the servo, then its shift with each sense device shifted
* Shifts are taken inside ngspice because echo prints six digits. The nominal point is solved
* again at the end, which shows that every device was restored.
let trip = vector(1)
let nominal_one = vector(1)
let nominal_zero = vector(1)
alter vsupply dc = $&corner_supply
alter vservo dc = 1
alter vbrl dc = 0
op
wrdata op_cells.txt v(vdd) $cells
let trip[0] = v(brl)
echo "-1 0 0 $&trip" >> sense.txt
destroy
let k = 0
foreach device $sense_devices
  let nominal = $device
  let shifted = nominal + delvto_step
  alter $device = $&shifted
  let applied = $device - nominal
  op
  wrdata op_cells.txt v(vdd) $cells
  let shift = v(brl) - trip
  echo "$&k $&nominal $&applied $&shift" >> sense.txt
  destroy
  alter $device = $&nominal
  let k = k + 1
end
op
wrdata op_cells.txt v(vdd) $cells
let shift = v(brl) - trip
echo "-2 0 0 $&shift" >> sense.txt
destroy

* read currents against the level of WRL15 at the corner supply, BRL midway between the supply
* and the trip point, where BRL sits while WRL15 rises
alter vservo dc = 0
let wrl_brl = ($&corner_supply + trip) / 2
alter vbrl dc = $&wrl_brl
let wrl_from = -$&corner_supply
let wrl_step = $&corner_supply / 20
dc vwrl $&wrl_from 0 $&wrl_step
wrdata wrl.txt v(vdd) v(brl) v(wrl) i(vone) i(vzero) $cells
destroy

* both read currents at that trip point, then their shifts with each device of the read stack
* and keeper shifted in one of the copies, the other columns held at their nominal current
alter vservo dc = 0
alter vbrl dc = $&trip
op
let others_one = 15 * i(v.xone.vcolumn)
let others_zero = 15 * i(v.xzero.vcolumn)
alter @f.xone.fothers[gain] = 0
alter @f.xzero.fothers[gain] = 0
alter @i.xone.iothers[dc] = $&others_one
alter @i.xzero.iothers[dc] = $&others_zero
destroy
op
wrdata op_cells.txt v(vdd) $cells
let nominal_one[0] = i(vone)
let nominal_zero[0] = i(vzero)
echo "-1 0 0 $&nominal_one $&nominal_zero" >> currents.txt
destroy
let k = 0
foreach device $current_devices
  let nominal = $device
  let shifted = nominal + delvto_step
  alter $device = $&shifted
  let applied = $device - nominal
  op
  wrdata op_cells.txt v(vdd) $cells
  let shift_one = i(vone) - nominal_one
  let shift_zero = i(vzero) - nominal_zero
  echo "$&k $&nominal $&applied $&shift_one $&shift_zero" >> currents.txt
  destroy
  alter $device = $&nominal
  let k = k + 1
end
op
wrdata op_cells.txt v(vdd) $cells
let shift_one = i(vone) - nominal_one
let shift_zero = i(vzero) - nominal_zero
echo "-2 0 0 $&shift_one $&shift_zero" >> currents.txt
destroy
alter @f.xone.fothers[gain] = 15
alter @f.xzero.fothers[gain] = 15
alter @i.xone.iothers[dc] = 0
alter @i.xzero.iothers[dc] = 0

* BRL capacitance: BRL from VDD down to 150 mV below the trip point and back at the same rate
* The charge includes the extracted BRL wiring and its coupling, the drains of the 16 read
* stacks, the precharge and the keeper, and the sense inverter's gates with the Miller charge of
* SO, which switches on the way. Row 15 holds 1, so its read node sits near VGND.
let low = trip - 0.15
let fall = ($&corner_supply - low) / ramp_rate
let start = 0.2e-9
let edges = vector(10)
let edges[0] = 0
let edges[1] = $&corner_supply
let edges[2] = start
let edges[3] = $&corner_supply
let edges[4] = start + fall
let edges[5] = low
let edges[6] = start + 2 * fall
let edges[7] = $&corner_supply
let edges[8] = 2 * start + 2 * fall
let edges[9] = $&corner_supply
alter vbrl dc = $&corner_supply
alter @vbrl[pwl] = edges
let charge_stop = edges[8]
let charge_step = fall / 200
tran $&charge_step $&charge_stop 0 $&charge_step
wrdata charge.txt v(brl) i(vone) v(vdd) $cells
echo "$&start $&fall $&low" > charge_ramp.txt
rusage all
.endc
.end
