* Bocrin wake: two 200 ns sleep cycles from the settled clamp level, wake-up, read and retention
* bocrin.wake runs this deck with the kit header and the cells of the corner in front of it,
* the top level inlined without its cells, and vgnd_level set to the array's settled level.
.include cells/bocrin_sram256.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/macro.inc
.include benches/stim/wake.inc
.include benches/stim/wake_nodeset.inc
.include benches/stim/far_column_nodes.inc
.include benches/stim/wake_keepers.inc
.param vdd=1.8
.param pol=1
.param vgnd_level=0
.option gmin=1e-15 klu

* supplies through 2 ohm
VSUPPLY vdd_drive 0 {vdd}
RVDD vdd_drive vdd 2
RVSS vss 0 2

* output registers and their load flip-flops with Q low
.nodeset v(xdut.xio0.slave_in)={vdd} v(xdut.xio0.slave)=0 v(xdut.xio1.slave_in)={vdd} v(xdut.xio1.slave)=0
.nodeset v(xdut.xio2.slave_in)={vdd} v(xdut.xio2.slave)=0 v(xdut.xio3.slave_in)={vdd} v(xdut.xio3.slave)=0
.nodeset v(xdut.xio4.slave_in)={vdd} v(xdut.xio4.slave)=0 v(xdut.xio5.slave_in)={vdd} v(xdut.xio5.slave)=0
.nodeset v(xdut.xio6.slave_in)={vdd} v(xdut.xio6.slave)=0 v(xdut.xio7.slave_in)={vdd} v(xdut.xio7.slave)=0
.nodeset v(xdut.xio8.slave_in)={vdd} v(xdut.xio8.slave)=0 v(xdut.xio9.slave_in)={vdd} v(xdut.xio9.slave)=0
.nodeset v(xdut.xio10.slave_in)={vdd} v(xdut.xio10.slave)=0 v(xdut.xio11.slave_in)={vdd} v(xdut.xio11.slave)=0
.nodeset v(xdut.xio12.slave_in)={vdd} v(xdut.xio12.slave)=0 v(xdut.xio13.slave_in)={vdd} v(xdut.xio13.slave)=0
.nodeset v(xdut.xio14.slave_in)={vdd} v(xdut.xio14.slave)=0 v(xdut.xio15.slave_in)={vdd} v(xdut.xio15.slave)=0
.nodeset v(xload0.a_891_413#)=0 v(xload0.a_1059_315#)={vdd} v(xload1.a_891_413#)=0 v(xload1.a_1059_315#)={vdd}
.nodeset v(xload2.a_891_413#)=0 v(xload2.a_1059_315#)={vdd} v(xload3.a_891_413#)=0 v(xload3.a_1059_315#)={vdd}
.nodeset v(xload4.a_891_413#)=0 v(xload4.a_1059_315#)={vdd} v(xload5.a_891_413#)=0 v(xload5.a_1059_315#)={vdd}
.nodeset v(xload6.a_891_413#)=0 v(xload6.a_1059_315#)={vdd} v(xload7.a_891_413#)=0 v(xload7.a_1059_315#)={vdd}
.nodeset v(xload8.a_891_413#)=0 v(xload8.a_1059_315#)={vdd} v(xload9.a_891_413#)=0 v(xload9.a_1059_315#)={vdd}
.nodeset v(xload10.a_891_413#)=0 v(xload10.a_1059_315#)={vdd} v(xload11.a_891_413#)=0 v(xload11.a_1059_315#)={vdd}
.nodeset v(xload12.a_891_413#)=0 v(xload12.a_1059_315#)={vdd} v(xload13.a_891_413#)=0 v(xload13.a_1059_315#)={vdd}
.nodeset v(xload14.a_891_413#)=0 v(xload14.a_1059_315#)={vdd} v(xload15.a_891_413#)=0 v(xload15.a_1059_315#)={vdd}

* VGND and the cells held through the sleep operating point
* With VGND free, the sleep operating point does not converge from the nodesets at ss_cold, and
* the gmin stepping that follows drops them and leaves cells metastable. VHOLD therefore holds
* VGND at the settled level for gmin 1e-16, which bocrin.wake takes from the array alone
* (benches/hold_array.sp): the column precharges hold every bitline at VDD in sleep, so the
* periphery carries no current into VGND. Without mismatch the checkerboard and its inverse
* settle at the same level. The keepers of wake_keepers.inc tie the high node of each cell to
* VDD, which keeps the cell's state through gmin stepping without moving any current into VGND.
* All of them open over the first nanosecond of the transient.
.model wake_keeper sw vt=0.5 vh=0 ron=1 roff=1e18
VRELEASE release 0 PWL(0 1 1n 0)
VKEEP_ONE keep_one 0 PWL(0 {pol} 1n 0)
VKEEP_ZERO keep_zero 0 PWL(0 {1-pol} 1n 0)
VHOLD vgnd_hold vss {vgnd_level}
SHOLD xdut.vgnd vgnd_hold release 0 wake_keeper

.control
* polarity 1 holds the checkerboard, polarity 0 its inverse
foreach pol 1 0
  alterparam pol=$pol
  reset

  save v(sleep) v(xdut.vgnd) v(vss) v(xdut.xfooter.gate) v(q0) v(q1) v(q2) v(q3) v(q4)
  + v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      save v(xdut.xcol{$column}.xcell{$row}.q) v(xdut.xcol{$column}.xcell{$row}.qb)
    end
  end
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xdut.xcol15.xcolumn.xcell{$row}.q) v(xdut.xcol15.xcolumn.xcell{$row}.qb)
  end

  tran 20p $&tstop 0 200p

  * waveforms
  let vgnd = v(xdut.vgnd) - v(vss)
  wrdata wake{$pol}_wave.txt v(sleep) vgnd v(xdut.xfooter.gate) v(q0) v(q1) v(q2) v(q3) v(q4)
  + v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

  * cell nodes once the keepers have let go, and at the end, column by column
  let first = 0
  while time[first] < 2n
    let first = first + 1
  end
  let last = length(time) - 1
  let q_start = vector(256)
  let qb_start = vector(256)
  let q_end = vector(256)
  let qb_end = vector(256)
  let cell = 0
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $column = 15
      set path = xdut.xcol15.xcolumn
    else
      set path = xdut.xcol{$column}
    end
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let q_start[cell] = v({$path}.xcell{$row}.q)[first]
      let qb_start[cell] = v({$path}.xcell{$row}.qb)[first]
      let q_end[cell] = v({$path}.xcell{$row}.q)[last]
      let qb_end[cell] = v({$path}.xcell{$row}.qb)[last]
      let cell = cell + 1
    end
  end

  * wrdata runs past the end of a vector shorter than the plot's scale, so each group of
  * short vectors goes into a plot of its own.
  set tran_plot = $curplot
  setplot new
  let cell = vector(256)
  let q_start = {$tran_plot}.q_start
  let qb_start = {$tran_plot}.qb_start
  wrdata wake{$pol}_start.txt q_start qb_start
  setplot new
  let cell = vector(256)
  let q_end = {$tran_plot}.q_end
  let qb_end = {$tran_plot}.qb_end
  wrdata wake{$pol}_cells.txt q_end qb_end
  destroy $tran_plot
end
.endc
.end
