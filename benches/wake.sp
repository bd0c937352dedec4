* Bocrin wake: two 200 ns sleep cycles from the settled clamp level, wake-up, read and retention
.include ../cells/bocrin_sram256.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include macro.inc
.include stim/wake.inc
.include stim/wake_nodeset.inc
.include stim/far_column_nodes.inc
.include stim/wake_keepers.inc
.param vdd=1.8
.param pol=1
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
* VGND at the settled level that the sweeps below find for gmin 1e-16, and the keepers of
* wake_keepers.inc tie the high node of each cell to VDD, which keeps the cell's state through
* gmin stepping without moving any current into VGND. All of them open over the first
* nanosecond of the transient.
.model wake_keeper sw vt=0.5 vh=0 ron=1 roff=1e18
VRELEASE release 0 PWL(0 1 1n 0)
VKEEP_ONE keep_one 0 PWL(0 {pol} 1n 0)
VKEEP_ZERO keep_zero 0 PWL(0 {1-pol} 1n 0)
VHOLD vgnd_hold vss 0
SHOLD xdut.vgnd vgnd_hold release 0 wake_keeper

.control
* polarity 1 holds the checkerboard, polarity 0 its inverse
foreach pol 1 0
  alterparam pol=$pol
  reset

  save i(vhold) v(sleep) v(xdut.vgnd) v(vss) v(xdut.xfooter.gate) v(q0) v(q1) v(q2) v(q3) v(q4)
  + v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      save v(xdut.xcol{$column}.xcell{$row}.q) v(xdut.xcol{$column}.xcell{$row}.qb)
    end
  end
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xdut.xcol15.xcolumn.xcell{$row}.q) v(xdut.xcol15.xcolumn.xcell{$row}.qb)
  end

  * Settled level: the held VGND swept up from VSS in 80 mV steps, then in 10 mV steps over the
  * 100 mV above the last coarse point where the array still pushes current into VGND. The
  * inverse checkerboard leaks as the checkerboard does, so its fine sweep is placed around the
  * level of the first polarity. A whole-macro DC point costs 10 to 20 s at ss_cold.
  option gmin=1e-15
  if $pol = 1
    dc vhold 0 0.64 0.08
    let rising = mean(i(vhold) gt 0) * length(i(vhold))
    if rising < 1
      echo "error: the array's current into the held VGND is not positive at VSS"
      quit 1
    end
    if rising > length(i(vhold)) - 0.5
      echo "error: the array's current into the held VGND does not fall through zero below 0.64 V"
      quit 1
    end
    let low = 0.08 * (rising - 1)
    let high = low + 0.1
  else
    let low = $first_level - 0.02
    let high = low + 0.06
  end
  set low = "$&low"
  set high = "$&high"

  * Fine sweeps at gmin 1e-14 and at 1e-15, where the transient runs. The current is linear in
  * gmin at a held VGND, so the post script takes the level at 1e-16 from the two. Sweeps of the
  * whole macro at 1e-16 itself fell back to ngspice's transient operating point at every point.
  foreach pass 1e-14 1e-15
    option gmin=$pass
    dc vhold $low $high 0.01

    * the weakest cell along the sweep, its split signed so that a cell off its state is negative
    let weakest = 0 * v(vss) + 1e30
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      if $column = 15
        set path = xdut.xcol15.xcolumn
      else
        set path = xdut.xcol{$column}
      end
      foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let parity = ($row + $column) - 2 * floor(($row + $column) / 2)
        let sign = (2 * parity - 1) * (2 * $pol - 1)
        let split = sign * (v({$path}.xcell{$row}.q) - v({$path}.xcell{$row}.qb))
        let weakest = (split lt weakest) * split + (split ge weakest) * weakest
      end
    end
    let iarray = i(vhold)
    wrdata wake{$pol}_vgnd_{$pass}.txt iarray weakest
    if $pass = 1e-14
      set high_plot = $curplot
    end
  end

  * The held level is where the array's current crosses zero with gmin cut to 1e-16, taken
  * linearly in gmin from the two sweeps: I(1e-16) = I(1e-15) - 0.1 (I(1e-14) - I(1e-15)). The
  * transient runs at 1e-15, and the drift that the post script prints shows how far VGND moves
  * from the held level while the macro sleeps. At ss_cold gmin 1e-15 alone puts the level about
  * 12 mV away (wake bench at ss_cold, held at the 1e-15 level).
  let i_high = {$high_plot}.iarray
  let icut = iarray - 0.1 * (i_high - iarray)
  let above = mean(icut gt 0) * length(icut)
  if (above < 1) + (above > length(icut) - 0.5)
    echo "error: the fine sweeps taken to gmin 1e-16 do not cross zero"
    quit 1
  end
  let sweep = v(xdut.vgnd) - v(vss)
  let current_before = icut[above - 1]
  let current_after = icut[above]
  let level_before = sweep[above - 1]
  let level_after = sweep[above]
  let settled = level_before + (level_after - level_before) * current_before / (current_before - current_after)
  set settled = "$&settled"
  if $pol = 1
    set first_level = "$&settled"
  end
  option gmin=1e-15
  alter vhold dc = $settled
  echo "settled VGND $settled V"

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
