* Bocrin write_ncurve: N-curves of row 15 with its word line high and both bitlines precharged
.include ../cells/bocrin_sram256.spice
.include stim/write_nodeset.inc
.param vdd=1.8
.csparam supply={vdd}
.option klu

* supplies through 2 ohm
VSUPPLY vdd_drive 0 {vdd}
RVDD vdd_drive vdd 2
RVSS vss 0 2

* footer on
VSLEEP sleep_drive 0 0
RSLEEP sleep_drive sleep 1k
XFOOTER sleep vgnd vdd vss bocrin_footer

* WL15 high, precharges on, write drivers and read off
XCOLUMN vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss so bl blb brl vdd vgnd vss bocrin_column

* sweep sources, connected through 1 mohm when in use
VQ sweep_q 0 0
RQ sweep_q xcolumn.xcell15.q 1e15
VQB sweep_qb 0 0
RQB sweep_qb xcolumn.xcell15.qb 1e15

* Every point of a DC sweep is a full operating point here (about 15 Newton iterations), so
* each node is swept on a 40 mV grid first, and the 5 mV grid is filled in only where the
* figures come from: around sign changes and current minima, and wherever the current is below
* 1 uA, where a flat curve can cross zero twice between two coarse points. Both grids start at
* -0.1 V, so every point lies on the 5 mV grid of a full sweep.
.control
let vstart = -0.1
let vstop = supply + 0.1
let fine = 0.005
let ratio = 8
let band = 1u
let coarse = ratio * fine
let steps = floor((vstop - vstart) / fine + 0.5)
let intervals = floor(steps / ratio)

foreach node q qb
  alter r{$node} = 1m

  * coarse pass
  unset appendwrite
  dc v{$node} $&vstart $&vstop $&coarse
  let iin = -i(v{$node})
  wrdata write_{$node}.txt iin
  set appendwrite
  set coarse_plot = $curplot

  * 5 mV fill-in of flagged intervals
  let count = length(iin)
  if count ne intervals + 1
    echo write_ncurve: error: coarse sweep of $node has $&count points
    quit 1
  end
  let k = 0
  while k lt intervals
    let low = iin[k]
    let high = iin[k + 1]
    let refine = (low * high le 0) | (abs(low) lt band) | (abs(high) lt band)
    if k gt 0
      let before = iin[k - 1]
      let refine = refine | ((before gt low) & (high ge low))
    end
    if k lt intervals - 1
      let after = iin[k + 2]
      let refine = refine | ((low gt high) & (after ge high))
    end
    if refine
      let fill_from = vstart + (k * ratio + 1) * fine
      let fill_to = vstart + (k * ratio + ratio - 1) * fine
      dc v{$node} $&fill_from $&fill_to $&fine
      let iin = -i(v{$node})
      wrdata write_{$node}.txt iin
      set fill_plot = $curplot
      setplot $coarse_plot
      destroy $fill_plot
    end
    let k = k + 1
  end

  * tail beyond the last coarse point, all on the fine grid
  if steps gt intervals * ratio
    let fill_from = vstart + (intervals * ratio + 1) * fine
    dc v{$node} $&fill_from $&vstop $&fine
    let iin = -i(v{$node})
    wrdata write_{$node}.txt iin
    set fill_plot = $curplot
    setplot $coarse_plot
    destroy $fill_plot
  end

  destroy $coarse_plot
  alter r{$node} = 1e15
end
.endc
.end
