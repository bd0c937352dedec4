* Bocrin model_hold: settled VGND of the array in sleep and its slopes, for the model
* bocrin.retention runs this deck in ngspice's pipe mode with the kit header of the corner and the
* sign-off netlist, which must define bocrin_bitcell and bocrin_footer, in front of it.
.param vdd=1.8

* gmin as in the array deck, solved at two values and taken to zero by bocrin.retention
.option gmin=1e-15 klu

* supplies through 2 ohm
VSUPPLY vdd_drive 0 {vdd}
RVDD vdd_drive vdd 2
RVSS vss 0 2

* footer off, its current read apart
VSLEEP sleep_drive 0 {vdd}
RSLEEP sleep_drive sleep 1k
VFOOTER vgnd vgnd_footer 0
XFOOTER sleep vgnd_footer vdd vss bocrin_footer

* the array in sleep as one cell of each checkerboard state
* Without mismatch and with VGND held every cell of a state carries the same current, so
* bocrin.retention takes the array's current as 128 times the current of each. Bitlines sit at
* VDD and word lines low, as in the array deck.
VONE vgnd vgnd_one 0
XONE vdd vdd vdd vss vss vdd vgnd_one vss bocrin_bitcell
VZERO vgnd vgnd_zero 0
XZERO vdd vdd vdd vss vss vdd vgnd_zero vss bocrin_bitcell
.nodeset v(xone.q)={vdd} v(xone.qb)=0 v(xzero.q)=0 v(xzero.qb)={vdd}

* VGND held, swept by bocrin.retention
VHOLD vgnd vss 0

.control
save i(vfooter) i(vone) i(vzero) v(xone.q) v(xone.qb) v(xzero.q) v(xzero.qb)
.endc
.end
