Design failures
===============

Each entry gives what was seen, its cause and the fix.

Control latch outputs tied to their own pins
--------------------------------------------

Seen in the control edge-order deck (``benches/blocks/control.sp``) at tt: the write of the
first cycle ended 1 ns early and a read phase fired in the same cycle, as soon as WE moved
at its hold time.

Cause: the latched enables were named ``en``, ``we`` and ``sleep`` inside
``bocrin_control``, whose ports are ``EN``, ``WE`` and ``SLEEP``. SPICE names are not case
sensitive, so each latch output was the input pin itself and the latches did nothing.

Fix: the latched nets are now ``en_l``, ``we_l`` and ``sleep_l``. The same deck then shows
the phases holding through the input change.

Wake bench lost its cell probes
-------------------------------

Seen in the first run of the wake bench at tt: ngspice printed "column.xcell: no such variable"
about 3,000 times, and the retention figure was never printed after a 20-minute transient.

Cause: in the control language a variable name runs on through dots, so ``$column.xcell`` was
read as a variable called ``column.xcell``.

Fix: the loop variables in node paths are written in braces (``xcol{$column}.xcell{$row}``),
which a short deck with one subcircuit confirmed before the bench was run again.

Bounce bench stalled in its trip sweep
--------------------------------------

Seen in the first run of the bounce bench at tt: after 30 minutes the deck had not finished the
first of its 13 DC sweeps of the sense inverter, and no transient had started.

Cause: the replica inverter sat in the same circuit as the whole macro, so every point of each
sweep solved the macro's 3,000 devices again.

Fix: 13 replicas, one for each supply of the trip table, ramp their inputs over the first 60 ns
of the unbounced transient that the deck runs anyway, slowly enough to stand in for a DC sweep.

Output registers settled differently awake and asleep
-----------------------------------------------------

Seen in the leakage bench at ff_hot: the column supply current fell by 1.34 uA from the awake to
the sleep operating point, about 20 times the array's own awake leakage.

Cause: all 16 output registers came up with Q low in one operating point and Q high in the
other. A nodeset on the Q pins does not reach the slave latch behind the Q driver.

Fix: nodesets on each register's ``slave_in`` and ``slave`` nets, and a check that fails the
run when any latch output or Q differs between the two states by more than 10 mV.

Sleep operating point lost its nodesets at tt and ss_cold
---------------------------------------------------------

Seen in the leakage bench: at tt and ss_cold the operating point needed gmin stepping, which
drops nodesets, and up to 185 cells sat with both storage nodes equal. The bench's own cell check
failed the run.

Cause: not established. The settled VGND is a node of very high impedance at these corners,
which is the likely reason that Newton iteration from the nodesets alone did not converge.

Fix: not found yet. Only ff_hot counts for the leakage rows, and the bench passes its checks
there. Holding each cell with ``.ic`` kept the states at ss_cold, but with default tolerances it
gave wrong nanoampere currents and ran past the 30-minute limit.

Footer pin current understates the sleep array leakage
------------------------------------------------------

Seen in the leakage bench at ff_hot: the footer block carried 0.89 nA in sleep while the array
sent 15.3 nA into VGND.

Cause: with the kit's junction models most of the sleep current leaves VGND through the array's
own n+ diffusions into the substrate, not through the footer and clamp. The same current holds
VGND at 0.14 V at ff_hot, whatever the clamp's size.

Fix: the bench takes the sleep array current from the awake footer current less the fall in
column supply current between the two states, which holds because the column periphery is in
the same state in both runs (the bench checks it). Footer and clamp alone would have read 1.3 %.

Residual currents at default tolerances
---------------------------------------

Seen in the leakage bench at fs_hot: with reltol 1e-3 the column current rose by a false 30 to
41 nA and VGND drifted 0.3 to 0.6 mV in 40 ns, which gave sleep ratios of 682 % and 899 %.

Cause: the nanoampere currents of the bench are below what the default tolerances resolve on a
macro that switches milliamperes.

Fix: the leakage bench runs with reltol 1e-5 and abstol 1e-15. The ratio then came to 90 % at
fs_hot with no drift.

Word line rose before the precharge let go
------------------------------------------

Seen in the power bench at tt, after the predecoders were taken off the phase to save energy:
WL rose 0.35 ns after CLK, the moment PRE_N released, so the precharge fought the write driver
and the written cell, and the BL precharge energy rose from 0.73 to 0.85 pJ a cycle.

Cause: with the row gates settled during the precharge, only the phase held WL back, and the
phase was built from the clock and the access decode alone.

Fix: each phase is now the NAND of the clock and its own released precharge (PRE_N for WPH,
RPRE_N for RPH), which puts WL 0.27 ns after the release at tt. Gating the phases with the first
delay tap also worked but delayed WL by 0.58 ns, and was dropped.

Strobe timer twice as long as intended
--------------------------------------

Seen in the control and column block decks at the five corners: WRL rise to STROBE was 5 to 6
times the BRL discharge to 150 mV below the trip point, where about 3 was intended.

Cause: with wcap = 4 each timer stage carried 46 to 49 fF, a whole BRL, while its stack is half
the read stack's width.

Fix: wcap = 2, so each stage carries about half the BRL load. The one-column timer-rule deck then
gives ratios of 3.4 to 3.9 over the corners without mismatch.

Trip point read low from a ramp
-------------------------------

Seen in the one-column timer-rule deck at tt: a 9 ns ramp on BRL put the sense trip at 0.95 V,
against 1.04 V from a DC sweep.

Cause: the skewed sense inverter has little net current near its trip point, so its output lags a
fast ramp.

Fix: a DC sweep in 20 mV steps. A 1 mV sweep of the whole deck ran for more than 10 minutes and
was stopped. The bounce bench ramps its replicas over 60 ns, and its trip table at tt (1.047 V at
1.8 V) agrees with the DC figure.

Power stimulus wrote the same word every time
---------------------------------------------

Seen while the supply current was broken down by block: every read of the power bench returned
1010..., so Q never toggled and the bench left out the output energy.

Cause: the stimulus wrote the checkerboard of each row and of its inverse on alternate rows, and
the two flips cancel on rows of alternate parity.

Fix: the bench now writes the checkerboard and its inverse in turn, whatever the row, so every
read moves every Q.

Wake bench starts half the cells metastable at ss_cold
------------------------------------------------------

Seen in the wake bench at ss_cold: the checkerboard polarity read 8 of 16 bits and kept 128 of
256 cells, while the inverse kept all of them. The log shows dynamic gmin stepping in the
operating points.

Cause: with gmin at 1e-15 the sleep operating point does not converge from the nodesets at
ss_cold, and gmin stepping drops them, so cells settle at their metastable point before the
transient starts. It is the same fault as in the leakage bench.

Fix: not found yet, and the two rows stand as missed at ss_cold. Holding both storage nodes with
``.ic`` pinned the low nodes at 0 V instead of at VGND, and the start check failed with VGND
0.60 V away from its operating point. Allowing 2,000 Newton iterations before gmin stepping ran
for 18 minutes and then stepped anyway. The next try holds only the high node of each cell, which
needs one deck per polarity. With its figures moved into Python and an operating point at gmin
1e-16 before the one at 1e-15, the bench read 8 of 16 and kept 128 of 256 cells in both polarities
at ss_cold (``signoff sim signoff/bocrin.toml wake --corner ss_cold``, 2026-12-25). The hold
bench has since shown that holding VGND by a source keeps every cell's state at ss_cold, so the
next try holds VGND through the sleep operating point and releases it before the transient.

Swept cell metastable in the hold N-curve bench
-----------------------------------------------

Seen in the hold N-curve bench at tt: the sleep operating point left the swept cell with Q at
1.098 V and QB at 1.085 V, and its crowbar current lifted VGND to 579 mV. The settled level, the
held sweeps and the gmin check all used that wrong level.

Cause: the swept cell had no nodeset.

Fix: a nodeset for the swept cell, and a check in the deck that fails the run unless every cell
kept its state with its nodes more than 0.5 V apart.

Hold N-curve sweeps ran for minutes a point
-------------------------------------------

Seen in the hold N-curve bench at tt: one mismatch sample had not finished the first of its four
DC sweeps after 9 minutes.

Cause: with the swept cell's VGND free, each DC point took about 50 Newton iterations of the
whole array, at about ten times the cost of a transient iteration.

Fix: each sweep is a 100 s ramp in a transient, and the array is the 255 bare cells and the
footer without the column periphery, which draws nothing from VGND. Against a DC sweep at tt the
Q sweep with VGND free gave 960.5 mV against 959.9 mV of SVNM. A 100 us ramp failed, because
about 1.9 pF charging at 39 nA hid crossing A. A sample now takes about 75 s at tt.

Hold N-curve bench fails at ss_cold
-----------------------------------

Seen in the hold N-curve bench at ss_cold: the nominal operating point converged onto the swept
cell's metastable point in spite of its nodeset, and in the mismatch samples the operating point
with gmin cut to 1e-16 went into gmin stepping and moved VGND by 151 and 163 mV. The deck's own
checks stop the run, so hold_svnm has no figure at ss_cold.

Cause: the same loss of nodesets as in the wake and leakage benches at the cold corners.

Fix: VGND is no longer left free in the hold bench. It is held by a source and swept up from VSS,
where the nodesets are exact, and the settled level is where the source's current falls through
zero (see "Settled VGND from a held sweep" below). A transient from an operating point with
``.ic`` on each cell's high node kept the states at gmin 1e-15, but at 1e-17 its operating point
failed dynamic gmin stepping and went on into true gmin stepping for minutes.

Wake time unmeasured at fs_hot
------------------------------

Seen in the wake bench at fs_hot: the measure of VGND falling through 50 mV found nothing, so no
wake figure was printed, although every cell kept its data and both reads were correct.

Cause: at fs_hot the junction leakage of the array holds VGND at about 15 mV in sleep, so it never
rises above the 50 mV mark.

Fix: the bench reads VGND at the instant the footer gate crosses VDD/2, and gives a wake time of
zero when VGND is already within 50 mV of ground.

Hold N-curve bench too slow for CI
----------------------------------

Seen in the first full run of CI: the hold N-curve samples at tt, which had taken about 75 s each
in single-sample runs, ran for 8 to 12 minutes each with six runs at once, so the bench's 125 runs
would have taken the run past its time limit.

Cause: not established. The single-sample runs showed the free-VGND sweeps taking two to four
times as many time points as the held ones, and varying from sample to sample.

Fix: the held curve no longer sweeps the array. The bench is two decks run by ``bocrin.hold``: DC
sweeps of the whole array with VGND held find the settled level, and a DC sweep of the swept cell
alone with its VGND pin held there gives the curves in about a second. In single runs of
2026-12-25 with two or four mismatch samples a corner (``signoff sim signoff/bocrin.toml
hold_ncurve --corner C --samples N``) a run took 85 to 170 s of ngspice CPU time, most at tt, and
the bench is back in the configuration.

Settled VGND from a held sweep
------------------------------

Seen while building the held-VGND sweep of the hold bench at ss_cold, four faults in a row:

- With VGND held through a 1 mohm resistor, the current read off it was quantised to about
  0.5 pA, as large as the array's whole leakage near the settled level, so the sweep crossed zero
  some thirty times. Cause: the current was a voltage difference of femtovolts divided by 1 mohm.
  Fix: the source sits on VGND itself and its own branch current is read.
- A ``foreach gmin ...`` loop in the deck failed with "bad type given for option gmin". Cause:
  ngspice control variables share names with options, so the loop variable set the option to a
  string. Fix: the loop variable has another name.
- At gmin 1e-17 a 20 mV sweep of the 256 cells fell back to gmin stepping at most points, and
  after each fallback every cell lay at its metastable point with microamperes into VGND. At
  1e-16 the nominal runs converged, but in two of four mismatch samples at ss_cold a fine sweep
  stayed on the metastable branch. Cause: below 1e-15 the first operating point of a sweep does
  not converge from the nodesets, and gmin stepping drops them. Fix: every sweep runs at gmin
  1e-15 or above, where the coarse and fine sweeps of all four samples kept every cell in its
  state. At a held VGND the array's current is nearly linear in gmin, so fine sweeps at 1e-15 and
  1e-14 are taken to zero gmin, and a third at 1e-13 bounds what the curvature leaves (0.03 to
  0.07 mV). In the nominal run at ss_cold the level came to 410.6 mV, against 409.1 and 409.4 mV
  from sweeps at 1e-16 and 1e-17, and 395.9 mV at 1e-15 itself.
- Taking the level to zero gmin from 1e-14 and 1e-13 instead put it 6 to 8 mV lower than from
  1e-15 and 1e-14. Cause: at 1e-13 gmin no longer enters linearly. Fix: the level comes from the
  two lowest values, and the highest only estimates the curvature.

A point of a sweep at which a cell is off its state is dropped and counted, and the crossing must
lie between points at most three steps apart, so that one stray point of gmin stepping cannot
set or hide the level.

Settled level past the fine window at ss_cold
---------------------------------------------

Seen in the full CI run of 2026-12-25: hold_ncurve at ss_cold, mismatch sample 22, gave no
figure, because the array's current taken to zero gmin was still 0.19 pA at 0.48 V, the top of
its fine window, while the current at gmin 1e-15 had crossed zero at 0.43 V.

Cause: in that sample the clamp is weak, so near the settled level the array's net current is
smaller than the current that gmin 1e-15 draws, and gmin pulled the crossing down by 118 mV
rather than the 32 mV or less of the four earlier samples. The fine window was placed from the
coarse sweep at 1e-15 and reached 80 mV above it.

Fix: the coarse sweep runs at 1e-15 and at 1e-14 up to 0.72 V, the two are taken to zero gmin,
and the 50 mV fine window is placed from that crossing. Sample 22 now settles at 548.9 mV. A
first version of the fix also took the level at 1e-15 itself from the fine sweeps, which no longer
span it, and failed ten of the 24 samples until that figure came from the coarse sweep.

Write N-curve with five crossings at ss_cold
--------------------------------------------

Seen in the full CI run: one of the 120 write N-curve runs (ss_cold, mismatch sample 19) gave no
figure, because its Q sweep crossed zero five times (at 0.15, 0.63, 0.69, 0.88 and 1.62 V) and the
extraction accepted exactly three.

Cause: near C the curve of that sample is flat, with currents of a few nanoamperes at -40 C, and
touches zero twice more.

Fix: the extraction accepts an odd number of alternating crossings. The hold figures take the
first falling crossing after A and the write figures the last one before E, which gives the
smaller margin of each. Run again over the 120 run folders of that CI run, every sample gave a
figure, and the sample in question a WTV of 743 mV.

Narrower write drivers raised the write energy
----------------------------------------------

Seen in the power bench at tt, with the supply split by block: with the write driver stacks cut
from 1.26 to 0.84 um to lighten WEN and DATA, the column's energy in write cycles rose from 1.55
to 1.62 pJ, while control and io fell by less than that.

Cause: not established from waveforms. The likely cause is that the weaker stack had not pulled
the bitline low when WL rose, so the written cell flipped later, and the undriven bitline, with
its precharge already off, discharged into the cell's low node for longer.

Fix: the stacks stay at 1.26 um. The energy was taken instead from the clocking of the data
latches and output registers, the sense and keeper gates on BRL and SO, and the precharge sizes.

Leakage share over the limit once counted from VDD
--------------------------------------------------

Seen in the leakage bench at ff_hot, once the array's current was taken from the column supply
with the data latches and registers moved off it: 94.2 nA awake and 40.3 nA asleep, 42.8 %
against the limit of 35 %. The share from VGND's side had read 22.4 %.

Cause: 39.4 nA of the sleep current left through reverse-biased junctions into the substrate,
which the raised VGND does not cut and in part adds to, since every diffusion on VGND and on a
cell's low node is reverse-biased by VGND in sleep. The schematic bitcell carried unshared drain
and source areas of 0.29 um times the width on every device.

Fix: the bitcell takes the drain and source areas and perimeters that Magic extracts from the
drawn column, where mirrored rows share the bitline, VDD and VGND contacts. The same bench then
gave 88.6 nA awake and 29.3 nA asleep, 33.1 %. That leaves less than 5 points of margin, and the
largest single diffusion left is the read node between the two read devices.

Multiplier on a bitcell instance ignored
----------------------------------------

Seen while building the free hold curve on two multiplied groups of cells: with ``m=128`` and
``m=127`` on the two ``bocrin_bitcell`` instances, VGND settled at 129.6 mV at tt, exactly as with
``m=1``, against 284.6 mV for the whole array.

Cause: ngspice did not carry the multiplier of an instance of our subcircuit down to the kit's
device subcircuits inside it, whose own ``mult`` parameter only scales mismatch.

Fix: bocrin.hold_free writes a grouped copy of the bitcell with ``m={cells}`` on every device
line. VGND then settled at 284.8 mV at tt.

Free VGND operating point at ss_cold
------------------------------------

Seen in the free hold deck at ss_cold: with VGND free the operating point fell into gmin stepping
and left every cell of both groups at about 1.08 V on both nodes, even with a nodeset on VGND at
the settled level and gmin between 1e-18 and 1e-15.

Cause: VGND is a node of tens of megohms at the cold corners, as in the array deck.

Fix: the deck holds VGND by a source and sweeps it against each swept node (a grid of 133 levels
by 183 points), and bocrin.hold_free takes for every point the level at which the holding
source's current, taken to zero gmin, falls through zero. The held curve read from the same grid
at the settled level agreed with the hold bench's nominal figures within 2 mV at all five corners.

Two free levels once the swept node lifts VGND
----------------------------------------------

Seen in the first free-curve runs at ss_cold: at a swept Q of 1.02 V the array's current fell
through zero twice between VSS and 1.2 V.

Cause: with Q forced high, the cell's own inverter sees Q against VGND, so whether its pull-down
on Q conducts depends on VGND itself. One stable level has the pull-down on and VGND lifted near
0.8 V, the other has it off and VGND near its settled level.

Fix: the free curve stays on the level nearest the last point, as a slow ramp of the node would,
and the bench prints how many points had two levels (26 to 42 of 183 over the five corners).

Drawn column: short poly link
-----------------------------

Seen in DRC of the first drawn column, in both KLayout and Magic (poly.1a): the poly link from a
pull-up gate to its riser was 0.14 um tall.

Cause: the latch rows sat 10 nm too low for the link between them.

Fix: the latch rows moved up by 10 nm, so the cell is 1.22 um tall in place of 1.21 um.

Drawn column: implants in the tap row
-------------------------------------

Seen in DRC of the tap rows at the ends of the array: nsdm and psdm width and spacing, where two
implants of one type met only at a corner and a ptap's psdm came 0.11 um from a pull-up's psdm;
and in Magic only, licon.7, where the ptap contacts had 0.11 um of tap beside them in x and 0.06
um in y.

Cause: the ptaps were drawn as wide, short strips between the well and the cell edge.

Fix: narrower and taller ptaps (0.41 um tall), and the ntap's nsdm laid over the array's.

Drawn column: VDD and VSS shorted by a via stack
------------------------------------------------

Seen in LVS of the drawn column: VDD and VSS reported shorted, with ct.4, li.3 and li.6 errors
beside it.

Cause: a via stack on the VSS rail, meant only to join met1 to met2, also drew an mcon, which
landed on the li of the sense pull-up's VDD source.

Fix: stacks that join met1 to met2 draw no mcon.

Drawn column: substrate taps out of reach beside a second column
----------------------------------------------------------------

Seen in Magic's DRC of two drawn columns side by side (LU.2): the lower array rows lay more than
15 um from a ptap. One column alone passed, because the reach went round its outside edge.

Cause: the n-well of the periphery runs the full column width and cut the array off from the
ptaps at the bottom.

Fix: a mirrored tap row between the array and the periphery.

Drawn column: psdm enclosure of the bottom substrate tap
--------------------------------------------------------

Seen in a KLayout DRC run outside the sign-off, on one drawn column (psd.5a, psdm enclosure of
diffusion or tap, 0.125 um): one violation at the left end of the ptap along the bottom of the
periphery. The sign-off's KLayout and Magic decks passed the same layout.

Cause: that ptap began 0.115 um from the cell edge, where its psdm ends.

Fix: the ptap begins 0.125 um from the cell edge. The layout tests check psdm's and nsdm's
enclosure of tap and diffusion in the drawn column.

Inner nets of the extracted column not reached by their schematic names
-----------------------------------------------------------------------

Seen in the first leakage run with the extracted column 15 at ff_hot: ngspice stopped on a
".nodeset syntax error". The deck names column 15's cell nodes as in the schematic
(``xdut.xcol15.xcolumn.xcell0.q``), and the run folder showed the name passed on unchanged, while
the extracted net is ``xdut.xcol15.xcolumn_xcell0_q``. A ``.nodeset`` line whose first node does
not exist is a syntax error in ngspice, not a warning.

Cause: the probe names were not translated to the extracted netlist's flat names in these decks.

Fix: benches/stimulus.py writes ``stim/far_column_nodes.inc``, 32 zero-volt sources that tie each
column-15 cell node's schematic name to its extracted name. In either view one of the two names
is the real node and the other a node that carries no current, so the nodesets and the probes
of the leakage and wake decks work in both. The extracted leakage run then showed cells 240 to
255 in the checkerboard, and the wake bench counted 512 bits retained at tt.

Held wake sweeps with the cells free
------------------------------------

Seen in development runs of the wake bench's held VGND sweeps at ss_cold: points that needed gmin
stepping left one cell metastable, with tens to hundreds of nanoamperes into VGND. Holding the
cells by ``.ic`` on both nodes moved the held current by 20 pA, because the pinned low node took
the cells' leakage, and behavioural holders did not converge.

Cause: as in the hold bench, gmin stepping drops the nodesets, and a cell with no nodeset can
settle on its metastable branch.

Fix: each cell's high node is tied to VDD by a 1 ohm switch through the operating point, which
adds no current into VGND, and VGND is held at the settled level by a 1 ohm switch. All switches
open in the first nanosecond of the transient, and the post script counts every cell at 2 ns
(start_bits_correct, 512 at ss_cold, tt and ff_hot).

Trip point of the column bench from BRL ramps
---------------------------------------------

Seen in development runs of the column bounce bench at ss_cold: the sense trip read from BRL
ramps in a transient lay 53 mV off a DC sweep, even averaged over a falling and a rising ramp.

Cause: the skewed sense inverter has little net current near its trip point, as in the earlier
timer-rule deck, so its output lags any ramp.

Fix: a DC sweep of the supply with a servo on BRL that holds SO at mid-supply. It takes 3 to 4 s
and lands within 0.13 mV of a plain DC sweep of BRL, which took about 130 s.

Compacted cell: li spacing
--------------------------

Seen in DRC of the column compacted to 1.085 um: li.3 in KLayout (16) and li.3 and li.c2 in
Magic.

Cause: the lower segment of the right qb li bar was drawn up to y = 0.875 in place of 0.74 and
came within li spacing of the right VGND li bar.

Fix: the segment ends at 0.74.

Sleep pull-ups on hvt without new sizes
---------------------------------------

Seen in the access bench at ss_cold in development: with every pull-up that is off in sleep moved
from pfet_01v8 to pfet_01v8_hvt at its old width, CLK to Q took 3.06 ns, near the whole access
budget of the plan.

Cause: the hvt device keeps about two thirds of the pfet_01v8 drive at ss_cold, and the read path
(ck, the precharge release, RPH, the timer inverters and STROBE) rises through those pull-ups.

Fix: only the read-path pull-ups were widened (RPH and STROBE to 6 um, RPRE_N to 3.36 um, ck2 and
the timer inverters to 1.68 um). Widening every driver as well was tried and raised the energy a
cycle, because the write phase, LAT_N and the Q drivers swing in most cycles; those keep their
widths, since they have time to spare. The access bench at ss_cold then gave 2.80 ns
(`signoff sim signoff/bocrin.toml access --corner ss_cold`, commit ebe11e8, and the same in the
CI run named in the README).

Weak drive of the hvt model at ff between 4 and 5.5 um
------------------------------------------------------

Seen in single-device operating points of pfet_01v8_hvt at ff, 1.98 V and 125 C in development:
widths from 4 to 5.5 um gave up to a third less drive than the widths either side.

Cause: in the kit's model, not in the design. Which of the model's width bins makes the step was
not examined here.

Fix: RPH, on the access path, takes 6 um, clear of those widths. The clock driver keeps 5.04 um,
which slows ck only at the fast corner, where the timing has the most room. Stated in the control
block's comments.

Power bench figure moved with the netlist
-----------------------------------------

Seen in the power bench at tt: its figure moved by about 2 uA between two netlists that differed
only in the control block's pull-ups.

Cause: the bench had no nodesets on the cells, so the cells that the stimulus never writes started
wherever the operating point left them, some of them near their metastable point, drawing through
current for part or all of the run.

Fix: the bench takes the checkerboard nodesets of the wake and leakage benches. The supply current
at tt with the hvt pull-ups is 85.9 uA (`signoff sim signoff/bocrin.toml power --corner tt`,
commit 5bfd4fd, and the same in the CI run named in the README).

Wake bench's VGND level set by gmin at ss_cold
----------------------------------------------

Seen in the wake bench at ss_cold: the held sweeps put the settled VGND 12.2 mV apart at gmin
1e-15 and taken linearly to 1e-16, against the 5 mV that the plan allows, and the transient ran
from the 1e-15 level.

Cause: at -40 C the array's leakage into VGND is a few picoamperes, so the gmin conductances at
1e-15 S carry a share of it, and the whole-macro sweeps do not converge at 1e-16 itself.

Fix: the deck holds VGND through the operating point at the level for gmin 1e-16, taken from the
two sweeps that it runs anyway, and the post script checks the start against that level and
measures the drift from it. At ss_cold VGND then moved at most 0.93 mV from it while asleep
(`signoff sim signoff/bocrin.toml wake --corner ss_cold`, commit 8abaa72).

In the same run one point of the sweep at gmin 1e-15, at a held VGND of 330 mV, had its weakest
cell split by the full 1.62 V and almost no current, which no solution at that level can give,
and the post script had kept it. It now drops, and counts in vgnd_sweep_dropped, every point
whose weakest split exceeds the cell voltage by more than 10 mV (1 point at ss_cold, no change to
the settled level).

Hold bench's array deck: where the time went
---------------------------------------------

Seen in the hold bench: a sample took 145 to 265 s of CPU time, nearly all of it in five DC
sweeps of the 256-cell array deck (56 points, about 32 Newton iterations a point at about 0.1 s
an iteration, most of it loading the 2,048 mismatched devices).

Cause: the settled level was found by sweeping, so most points lay far from it, and each point
was solved at two or three values of gmin.

Fix: the array deck runs in ngspice's pipe mode and a root search places each held level from
the last (``bocrin/settle.py``): the log of the array's current over the footer's is nearly
straight in the level, so three to six trials of two operating points each, and one more at
gmin 1e-13 for the curvature check, find the level. A sample took 33 to 73 s (single runs at
each corner, seed 1, on a loaded machine). Tolerances do not cut the iterations: one operating
point at a held 332 mV at tt took 32 iterations at the default options, 33 with reltol 1e-4, 32
with vntol 1e-5 or 1e-4 and with itl1 20, and 33 with abstol 1e-13, so the count comes from the
nodeset phases of the operating point, not from the convergence test. A second operating point
at a new gmin or level does not start from the last solution, so the second gmin of each trial
costs as much as the first. Tighter tolerances do worse at ss_cold: with reltol 1e-4 every
operating point at held levels of 440, 450 and 460 mV fell into dynamic gmin stepping, which
drops the nodesets, and came back with about 30 nA of crowbar current, and a DC sweep of the old
deck with reltol 1e-5 and abstol 1e-15 did the same. The array deck keeps ngspice's default
tolerances.

Write N-curve bench solved a full operating point at every point
----------------------------------------------------------------

Seen with ``rusage all`` after each sweep of the write N-curve deck (tt, mismatch sample 1): the
401 points of the Q sweep took 6,773 Newton iterations and 8.9 s, 7.2 s of it in matrix load. A
window of points where nothing moves took the same 15 iterations a point as the first point.

Cause: under the sign-off's ``ngbehavior=hsa``, ngspice solves each point of a DC sweep as a new
operating point from its initial junction voltages, and does not start Newton from the point
before. The mode is read at start-up, so ``set ngbehavior`` in the deck's control section
changes nothing. Options that only steer Newton left the 15 iterations a point as they were:
itl2 at 2, 6, 10 and 100, itl1 at 10 and 14, gminsteps, srcsteps, nobypass, rshunt=1e15, and
vntol, abstol and reltol loosened tenfold (reltol 1e-2 saved 1 %). Noopiter quadrupled them.
``.option klu`` keeps the iterations and cuts the matrix load time of an 81-point window from
0.86 to 1.04 s to 0.50 to 0.73 s, with currents within 0.5 pA of Sparse's and crossings within
0.002 uV.

Fix: the deck takes KLU and sweeps each node on a 40 mV grid, then fills in the 5 mV points only
in intervals that hold a sign change or a current minimum, or that touch a current below 1 uA,
where a flat curve could cross zero twice between two coarse points. Every point lies on the
5 mV grid of the full sweep, so the figures come from the same points as before. The post script
sorts the blocks and fails a curve whose crossings or trough lie between points more than 5 mV
apart. A sweep now has 92 to 169 points in place of 365 to 437.

Both decks ran on the same corners and seeds (``signoff sim signoff/bocrin.toml write_ncurve
--corner C --samples 4`` at all five corners, old deck at commit 9276906). Every one of the 20
samples gave the same WTV and WTI to the printed digit, and so did sample 19 at ss_cold, the one
with five crossings, run by hand from the same deck (748.431 mV). Rerun one at a time from their
run folders, the 20 runs took 13.2 to 39.0 s of ngspice CPU time (23.7 s on average) with the old
deck and 2.5 to 7.7 s (4.7 s) with the new one (commit 517282a). Both peak at 143 MiB.

Column bench's bounced read became a write at ss_cold
-----------------------------------------------------

Seen in a nominal run of the column bench at ss_cold (``signoff sim signoff/column.toml
column_bounce --corner ss_cold --samples 0``, commit 9276906): no STROBE edge in the read of 1
at 70 ns, the first read under the bounce, so the margin post script failed. The other four
corners gave figures.

Cause: at that edge VDD sits 150 mV low and ground 150 mV high, and at -40 C on the slow
corner the input latches close late. LAT fell 0.7 ns after CLK, while the bench moves WE and D
0.5 ns after the edge for the write that follows, so the latch took WE high and the read
phase turned into a write of row 15 (RPH rose for 0.3 ns, then WPH and WL15 rose). A rerun of
the same deck with the control nets saved showed the sequence.

The whole macro does the same. In a run at ss_cold with column 15 extracted, the bounce at the
rising edge of a read of row 15 followed by a write of row 14, CLK through clkbuf_1 and clkbuf_4
and the inputs from sky130_fd_sc_hd__dfrtp_1 flip-flops on a clean supply clocked by the macro's
own CLK net, LAT fell 0.577 ns after the CLK pin and WE moved 0.446 ns after it, so the read
overwrote row 15 (15 of 16 bits wrong on the next read). Without the bounce LAT fell 0.236 ns
after the pin and the pattern read right. Runs whose inputs change at the falling edge of CLK
read right under the bounce at every corner.

Fix: none in the circuit. The README states the input hold, 0.7 ns after CLK under the bounce at
ss_cold, and that inputs launched by flip-flops on the macro's clock break it. The column rows run
at tt only, so CI does not see this case, and it stands in ``signoff/pending``.

Wake bench's level at the transient's gmin extrapolated
-------------------------------------------------------

Seen in the first run of the wake bench with its held level from the array deck
(``signoff sim signoff/bocrin.toml wake --corner tt,ss_cold,ff_hot,fs_hot,sf_hot -j 2``, commit
96d8928): at ss_cold vgnd_gmin_shift_mv read 10.06 mV, where the held sweeps of the whole macro
had given 12.22 mV (the deck bench on commit ad463a3, its sweeps of the checkerboard at ss_cold read
by bocrin.wake of that commit), although the two levels at gmin 1e-16 lay only 0.43 mV apart.

Cause: the level at gmin 1e-15 was taken from the two trials that bracket the held level, along
the line of their log ratio. At ss_cold the root at 1e-15 lies about 12 mV below that bracket, and
the gmin current, a nearly constant share of the array's current there, bends the log ratio, so
the line landed 2.6 mV high.

Fix: the bench searches for the level at 1e-15 on its own, with one operating point a trial
(two or three more trials). It gave 11.84 mV at ss_cold and 0.16 mV at tt against the held
sweeps' 12.22 and 0.19 mV (commit 23c6ace, where the search started from the bracket's
estimate; it now starts from the held level). The hold bench no longer prints its working-gmin
level, for the same reason.

Whole-macro transients on ngspice's default solver
--------------------------------------------------

Seen in the CI run of 2026-12-26 on commit cc3d27b: the whole-macro transient decks took 200 of
its 373 CPU minutes. A 70 ns stretch of rw_corner at tt spent 186 s in the transient, 45 s of it
factoring the matrix and 41 s loading the devices, after 80 s of reading and expanding the
netlist.

Cause: these decks ran on ngspice's default sparse solver, while the sleep and N-curve decks
already took KLU. With KLU the same stretch took 41 s (5 s factoring, 27 s loading), with the
same 544 accepted time points.

Fix: rw_full, rw_corner, access, bounce and sleep_entry take ``.option klu``. The power and
leakage decks stayed on the default solver at first: with KLU both stopped at their nodesets ("KLU mode
cannot create a new element", then "doAnalyses: out of memory"), because KLU cannot add a matrix
element for a nodeset on a node that has none (see the power bench's start state below). The
old and new decks are compared in the design review's section on CI time.

Power bench started with the drawn column metastable
----------------------------------------------------

Seen when the power deck was first run on KLU (``signoff sim signoff/bocrin.toml power --corner
tt``): the supply current rose from 85.95 to 88.31 uA, and the column block's write energy from
0.81 to 0.98 pJ. The initial transient solution of the CI run of 2026-12-26 on commit 3fb0ec5
shows why. On the default solver the operating point fell into dynamic gmin stepping, and every
cell of column 15 started at 0.71 V on both nodes, while columns 0 to 14 held their checkerboard.

Cause: column 15 is the extracted column, whose cell nodes have flat names. The nodesets reach
them through the hierarchical names, which hang on zero-volt sources alone (benches/stimulus.py,
far_column_nodes). Such a node has no diagonal matrix element, so the nodeset had nothing to act
on, and KLU refused it outright. Until the first write of each row, column 15 carried through
current and its cells resolved at random, so some of the measured writes did not flip a cell.

Fix: a 1 kohm resistor across each of those sources gives the node its diagonal element. The
source holds zero volts across it, so it carries no current. With it and KLU the operating point
converges without gmin stepping, all 256 cells start in their state, and the power bench takes
4.4 CPU minutes in place of about 16. The wake bench, which holds the same nodes through its
keepers, gives the same figures as before at tt (``signoff sim signoff/bocrin.toml wake --corner
tt``: every figure equal to the CI run's).

KLU on the leakage deck
-----------------------

Tried with the fix above: at tt and at ff_hot the leakage deck's operating point on KLU fell into
dynamic gmin stepping, which drops the nodesets, and the post script failed the run with 252
cells off their start state. Its tolerances are tighter than the other decks' (reltol 1e-5,
abstol 1e-15), and on the default solver the same operating point converges directly. With a
limit of 1000 Newton iterations in place of 100 (``itl1``), the first operating point was still
unsolved after 16 minutes at ff_hot, where the whole run takes about as long on the default
solver. The leakage deck therefore stays on the default solver.

Model read with the word line as a step
---------------------------------------

Seen in the first run of the model bench at tt (``signoff sim signoff/bocrin.toml model --corner
tt``, before commit 7e719b2): the model's timer ratio was 7.9, where the column bench gives 4.65
without mismatch. Integrating C_BRL / I_one put BRL at its sense level 0.09 ns after the WRL15
crossing at tt, where the column bench takes 0.16 ns.

Cause: the model switched the read stack on at the instant WRL15 crossed half the supply. WRL15
takes 0.19 ns from 10 to 90 % at tt and 0.29 ns at ss_cold, and with WRL15 at 1.4 V the stack
carries 42 % less current than with it at the supply.

Fix: the column deck sweeps WRL15 at the corner supply and gives the stack current against its
level, and the model takes WRL15's waveform after RPH from the timing deck at each supply. A
linear ramp with the measured rise time, tried first, gave 5.28 at tt; the recorded waveform,
whose top half is slower than a ramp, gives 5.08, 9 % above the column bench.

Model fault on the footer
-------------------------

Seen in a patched run of the model bench at tt with the footer typed at a tenth of its width:
VGND at the trip point rose from 39 to 286 mV and the read current fell from 200 to 118 uA, yet
the timer ratio only fell from 5.23 to 3.45 and the bounce margin stayed at 736 mV, so no row
would have caught the fault.

Cause: BRL at the sense instant is already near 0 V in a read of 1 (the timer ratio is above 4),
so even 40 % less read current still discharges it well before the strobe.

Fix: the planted fault is the WRL driver of row 15 at a tenth of its pull-up width, which moves
WRL15 against the strobe (doc/model.rst).

Model bounce edges at a fixed time
----------------------------------

Seen in the bit-error sweep's first runs (commit 2e4548c): the model's bounce margin at fs_hot
was 425 mV, 93 mV below the column bench without mismatch, with its least margin in a read of 0
that starts bounced.

Cause: the model ended its bounce edges 3 ns after the clock edge, the benches' default, where
the benches move them to the sense instant that an unbounced read of their own gives (1.2 to
2.3 ns over the corners). The edge that moves the rails in then came after the strobe in every
read, and the edge that moves them out came after it too, so the model read every "rising" read
fully bounced.

Fix: the model ends the edges at its own unbounced sense instant. Its margin then lies 1 to 13 mV
below the column bench at the four corners where that bench gives a figure (doc/model.rst).

Model fault without a figure
----------------------------

Seen in the CI run of commit 9dc0120: the fault check of the WRL driver slip failed, because at
ss_cold and sf_hot the patched model bench exited with "WRL rises 0.084 ns after the sense
instant" and gave no figure, so its row went from pass to error, not to fail.

Cause: the model refused a read whose word line rises after the strobe, which is exactly what
the slip does at the slower corners.

Fix: such a read leaves BRL at its precharge level at the sense instant, so a read of 1 has a
negative margin and no timer ratio (commit eed8f01). A patched run at ss_cold then gave a margin
of -862 mV.
