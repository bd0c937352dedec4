* Bocrin hold_array: settled VGND of the whole array in sleep, for the hold N-curve
* bocrin.hold and bocrin.wake run this deck with the kit header of the corner and sample and the
* sign-off netlist in front of it. The start state comes from the project's root, and so does the
* footer unless that netlist has it (bocrin.wake then leaves the include out).
.include cells/bocrin_footer.spice
.include benches/stim/hold_nodeset.inc
.param vdd=1.8
.csparam supply={vdd}

* In sleep VGND floats at the level where the cells' leakage into it equals the clamp current
* plus the footer's off current: picoamperes at the cold corners, on a node of tens of megohms.
* An operating point with VGND free does not converge there at the cold corners, and its
* fallback, gmin stepping, drops the cells' nodesets. VGND is therefore held by a source, and
* bocrin.hold runs this deck in ngspice's pipe mode: it moves the held level, solves an
* operating point from the nodesets at each level it tries, and searches for the level where the
* array's current equals the footer's.
* The default gmin of 1e-12 across the array's junctions would outweigh its leakage at the cold
* corners, and lower values do not converge reliably: at 1e-16 the operating point at VSS of 64
* mismatched cells fell into gmin stepping and left every cell metastable. At a held VGND the
* current is linear in gmin, so each level is solved at 1e-15 and 1e-14 and bocrin.hold takes
* the currents to zero gmin.
.option gmin=1e-15 klu

* supplies through 2 ohm
VSUPPLY vdd_drive 0 {vdd}
RVDD vdd_drive vdd 2
RVSS vss 0 2

* footer off, its current read apart from the array's
VSLEEP sleep_drive 0 {vdd}
RSLEEP sleep_drive sleep 1k
VFOOTER vgnd vgnd_footer 0
XFOOTER sleep vgnd_footer vdd vss bocrin_footer

* array in sleep
* The column periphery sits on VDD and VSS, and in sleep its precharges hold every bitline at
* VDD while the word lines stay low. The cells are therefore placed with their bitlines on VDD
* and the periphery is left out. It carries no current into VGND and would add about 700
* devices and four latches a column with no state to the operating point.
.subckt hold_column VDD VGND VSS
XCELL0 VDD VDD VDD VSS VSS VDD VGND VSS bocrin_bitcell
XCELL1 VDD VDD VDD VSS VSS VDD VGND VSS bocrin_bitcell
XCELL2 VDD VDD VDD VSS VSS VDD VGND VSS bocrin_bitcell
XCELL3 VDD VDD VDD VSS VSS VDD VGND VSS bocrin_bitcell
XCELL4 VDD VDD VDD VSS VSS VDD VGND VSS bocrin_bitcell
XCELL5 VDD VDD VDD VSS VSS VDD VGND VSS bocrin_bitcell
XCELL6 VDD VDD VDD VSS VSS VDD VGND VSS bocrin_bitcell
XCELL7 VDD VDD VDD VSS VSS VDD VGND VSS bocrin_bitcell
XCELL8 VDD VDD VDD VSS VSS VDD VGND VSS bocrin_bitcell
XCELL9 VDD VDD VDD VSS VSS VDD VGND VSS bocrin_bitcell
XCELL10 VDD VDD VDD VSS VSS VDD VGND VSS bocrin_bitcell
XCELL11 VDD VDD VDD VSS VSS VDD VGND VSS bocrin_bitcell
XCELL12 VDD VDD VDD VSS VSS VDD VGND VSS bocrin_bitcell
XCELL13 VDD VDD VDD VSS VSS VDD VGND VSS bocrin_bitcell
XCELL14 VDD VDD VDD VSS VSS VDD VGND VSS bocrin_bitcell
XCELL15 VDD VDD VDD VSS VSS VDD VGND VSS bocrin_bitcell
.ends
XCOL0 vdd vgnd vss hold_column
XCOL1 vdd vgnd vss hold_column
XCOL2 vdd vgnd vss hold_column
XCOL3 vdd vgnd vss hold_column
XCOL4 vdd vgnd vss hold_column
XCOL5 vdd vgnd vss hold_column
XCOL6 vdd vgnd vss hold_column
XCOL7 vdd vgnd vss hold_column
XCOL8 vdd vgnd vss hold_column
XCOL9 vdd vgnd vss hold_column
XCOL10 vdd vgnd vss hold_column
XCOL11 vdd vgnd vss hold_column
XCOL12 vdd vgnd vss hold_column
XCOL13 vdd vgnd vss hold_column
XCOL14 vdd vgnd vss hold_column

* column 15, rows 0 to 14
XROW0 vdd vdd vdd vss vss vdd vgnd vss bocrin_bitcell
XROW1 vdd vdd vdd vss vss vdd vgnd vss bocrin_bitcell
XROW2 vdd vdd vdd vss vss vdd vgnd vss bocrin_bitcell
XROW3 vdd vdd vdd vss vss vdd vgnd vss bocrin_bitcell
XROW4 vdd vdd vdd vss vss vdd vgnd vss bocrin_bitcell
XROW5 vdd vdd vdd vss vss vdd vgnd vss bocrin_bitcell
XROW6 vdd vdd vdd vss vss vdd vgnd vss bocrin_bitcell
XROW7 vdd vdd vdd vss vss vdd vgnd vss bocrin_bitcell
XROW8 vdd vdd vdd vss vss vdd vgnd vss bocrin_bitcell
XROW9 vdd vdd vdd vss vss vdd vgnd vss bocrin_bitcell
XROW10 vdd vdd vdd vss vss vdd vgnd vss bocrin_bitcell
XROW11 vdd vdd vdd vss vss vdd vgnd vss bocrin_bitcell
XROW12 vdd vdd vdd vss vss vdd vgnd vss bocrin_bitcell
XROW13 vdd vdd vdd vss vss vdd vgnd vss bocrin_bitcell
XROW14 vdd vdd vdd vss vss vdd vgnd vss bocrin_bitcell

* the swept cell, row 15 of column 15, storing 0
XSWEPT vdd vdd vdd vss vss vdd vgnd vss bocrin_bitcell


* VGND held at the level under trial
* The source sits on VGND itself: through a series resistor of 1 mohm its current would be read
* from a voltage difference of femtovolts, and rounding alone would leave it a few tenths of a
* picoampere uncertain.
VHOLD vgnd vss 0

.control
save i(vhold) i(vfooter)
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xcol{$column}.xcell{$row}.q) v(xcol{$column}.xcell{$row}.qb)
  end
end
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  save v(xrow{$row}.q) v(xrow{$row}.qb)
end
save v(xswept.q) v(xswept.qb)
.endc
.end
