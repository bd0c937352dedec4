* Bocrin hold_cell: hold N-curves of the farthest cell alone in sleep, its VGND pin held
* bocrin.hold runs this deck with the kit header of the corner and sample and the bitcell netlist
* of the sign-off in front of it, and sets vgnd_hold to the settled level that hold_array found
* for the same corner and sample.
.param vdd=1.8
.param vgnd_hold=0
.csparam supply={vdd}

* gmin as in the array deck, so that both decks treat the cell alike
.option gmin=1e-17 itl1=1000 klu

* supplies through 2 ohm
VSUPPLY vdd_drive 0 {vdd}
RVDD vdd_drive vdd 2
RVSS vss 0 2

* VGND held at the settled level of the array
* The footer and clamp are off the cell's pin, so the crowbar current of the swept cell at point
* C cannot lift its own VGND and read the margin high.
VHOLD vgnd vss {vgnd_hold}

* the swept cell, row 15 of column 15, storing 0: bitlines precharged to VDD, word lines low
XSWEPT vdd vdd vdd vss vss vdd vgnd vss bocrin_bitcell
.nodeset v(xswept.q)=0 v(xswept.qb)={vdd}

* sweep sources, connected through 1 mohm when in use
VQ sweep_q 0 0
RQ sweep_q xswept.q 1e15
VQB sweep_qb 0 0
RQB sweep_qb xswept.qb 1e15

.control
save v(vgnd) v(vss) i(vq) i(vqb) v(xswept.q) v(xswept.qb)
let vstop = supply + 0.1
set vstop = "$&vstop"
foreach node q qb
  alter r{$node} = 1m
  dc v{$node} -0.1 $vstop 0.005
  let iin = -i(v{$node})
  wrdata hold_{$node}_held.txt iin
  alter r{$node} = 1e15
end
.endc
.end
