Python model
============

The model predicts the read of row 15 of the farthest column at one corner: when the strobe
rises, where BRL stands against the sense trip point, how that changes under supply bounce, and
how likely device mismatch is to turn the margin, or the hold margin of a sleeping cell, negative.
It is ``bocrin/model.py``. Every parameter comes from small block decks that the command bench
``model`` (``bocrin/modelbench.py``) runs at the same corner, with the drawn column extracted.
The model is a model: it integrates characterised currents and delays, and takes its spread from
one-sigma sensitivities rather than from mismatch samples.

Read
----

All voltages are taken above the local VSS, and S is the supply across the macro (local VDD less
local VSS). A bounce of amplitude b on each rail lowers S by 2b.

The clock edge is at t = 0. RPH rises at t_RPH, where the phase delay has run its course at the
supply of each moment, that is where the integral of dt / t_phase(S(t)) from 0 reaches 1. WRL15
crosses half the supply t_wrl(S) after RPH, and STROBE rises t_timer(S) after RPH, each
integrated the same way. The sense instant t_s is the STROBE edge.

BRL starts at S(t_RPH), the precharge level, and follows

    C_BRL dV/dt = -I_zero(V, S) - g(W(t)) [I_one(V, S) - I_zero(V, S)]

where I_one is the current drawn out of BRL with row 15 holding 1 and WRL15 at the supply, and
I_zero the same with row 15 holding 0. Both include the keeper, the sense inverter's feedback,
the leakage of the 15 other stacks, and VGND as the footer sets it with 16 columns reading, so the
read current follows VGND. Their difference is the read stack's own current. g is the stack
current against the level W of WRL15 as a share of the supply, and W(t) is the waveform of WRL15
after RPH that the timing deck records at each supply, taken at the supply of the WRL15 crossing.
A read of 0 keeps the stack off (the I_zero term alone).

The margin is the distance of BRL from the trip point V_trip(S(t_s)) on the correct side: V_trip
less V for a read of 1, V less V_trip for a read of 0. The timer ratio is (t_s - t_WRL) over the
time from the WRL15 crossing until BRL lies 150 mV below the trip point at the supply of that
moment, as in the column bench.

Access time is t_phase + t_timer + the slower of the STROBE to Q delays, all at the corner supply
(design review P1). BRL falls while the timer runs, so it enters only the margin and the timer
ratio.

Bounce follows the benches: a square bounce of both rails by b, with 1 ns linear edges that end at
the sense instant of an unbounced read, as the benches place them. Under the droop the strobe timer
runs slow and a read senses later, so an edge placed later leaves less margin than the model and
the benches give. In a "falling" read the rails move in while the read runs; in a "rising" read
they start bounced and move back out. The margin under bounce is the least of the reads of 1 and 0
under both edges. BRL's capacitance is taken to the local VSS, where its junctions and most of its
wiring sit, so a rail step leaves V unchanged.

Spread and error rate
---------------------

The sign-off header loads the kit's continuous models, in which nfet_01v8, pfet_01v8 and
pfet_01v8_hvt carry their mismatch in one instance parameter, delvto. Every include of a sign-off
sample header was followed: these three devices are defined once, in the continuous models, and
no vth0, voff or toxe mismatch slope of the kit's other model files is loaded for them. Two
instances with delvto 87 mV apart showed identical vth0, voff and toxe. The model therefore
takes one parameter a device, with the kit's sigma for its size (``bocrin/mismatch.py``:
sw_mm_vth0 / sqrt(W L), times the nfet's three geometry factors), and
``tests/test_mismatch.py`` holds that sigma to 300 kit instances of each of four sizes, which
came within 5 % of it (the test allows 15 %).

Each device on the read path is moved by +10 mV of delvto in its own block deck: the two read
stack devices of row 15 and the keeper and its tail (I_one and I_zero at the trip point), the
three sense inverter devices (the trip point), and the 20 devices of the strobe path from RPH to
STROBE (t_timer). The model applies each one-sigma shift both ways (the stack current scaled, the
keeper current added, the trip point moved, the timer delay scaled), reads again, and sums the
squares of the margin changes. The bit-error rate of a read is the normal tail of its margin below
zero, and the bench prints log10 of the largest over the four bounced reads.

Retention failure is the same for the hold margin at the settled clamp level. A cell has two hold
margins, one for each stored value (the Q and QB sweeps of the N-curve), and each latch device
moves only one of them, so each has its own sigma from the four latch devices that move it and
from the level. The level's sigma comes from its slope against the clamp's and the footer's
delvto. A cell fails when either margin goes negative, and the macro when any of its 256 cells
does.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks
     - Gives
   * - benches/model_column.sp
     - extracted farthest column (two copies, row 15 holding 1 and 0), footer with 16 columns' VGND current
     - I_one, I_zero and VGND on a 25 mV BRL grid at five supplies (vdd down to vdd - 0.4 V), V_trip, g, C_BRL by charge, stack, keeper and sense sensitivities
   * - benches/model_timing.sp
     - control and decoder, one column and two output registers standing for 16 each
     - t_phase, t_wrl, WRL15 rise, t_timer, STROBE to Q rising and falling, at the same supplies
   * - benches/model_timer.sp
     - the strobe path copied out of the control block, on the recorded RPH
     - t_timer sensitivities of its 20 devices
   * - benches/model_hold.sp, benches/hold_cell.sp
     - one cell of each state with the footer on a held VGND, the swept cell
     - settled level, its clamp and footer slopes, the two hold margins and their slopes
   * - benches/model_access.sp
     - the column with its drivers as in the column bench, no bounce
     - the transistor access of the reads of 1 and 0, for model_access

The bench reads no other bench's results and writes no cache. It took 70 to 89 s of ngspice CPU
and about 13 s of Python a corner, with a peak of 706 MB.

Results
-------

``signoff sim signoff/bocrin.toml model -j 3`` on commit 2bf70ea:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model access (ns)
     - Transistor access (ns)
     - Error (%)
     - Margin, 150 mV bounce (mV)
     - Timer ratio
     - Margin sigma (mV)
     - log10 BER at 150 mV
   * - tt
     - 1.770
     - 1.767
     - +0.17
     - 704.3
     - 5.10
     - 19.1
     - -296.8
   * - ss_cold
     - 2.800
     - 2.824
     - -0.85
     - 598.3
     - 5.44
     - 32.4
     - -75.6
   * - ff_hot
     - 1.475
     - 1.522
     - -3.08
     - 676.8
     - 4.00
     - 15.1
     - -437.7
   * - fs_hot
     - 2.340
     - 2.345
     - -0.20
     - 504.8
     - 5.58
     - 20.5
     - -133.9
   * - sf_hot
     - 2.110
     - 2.107
     - +0.16
     - 603.2
     - 4.91
     - 16.8
     - -280.8

The access model lies within 3.1 % of the transistors at every corner, against the 15 % limit and
the 5 % aim. The blocks carry their real loads in the timing deck, which is why the sum of the
parts agrees. The CLK to RPH and RPH to WRL15 delays agree within 1.3 % with the access deck's,
and the STROBE to Q delays within 4 to 7 %, with errors of opposite sign on the rising and the
falling Q that partly cancel.

Against the transistor benches, both without mismatch and with the drawn column extracted (the
column bench at ``--samples 0`` on commit 9276906, the macro bounce bench in the CI run of commit
3fb0ec5), the model's bounce margin lies 1 to 13 mV below the column bench at tt, ff_hot, fs_hot
and sf_hot (705.6, 687.7, 517.5 and 605.7 mV). At ss_cold, where the column bench gives no
figure, it lies 45 mV below the macro bounce bench (643.5 mV), whose trip table reads high there
(``signoff/pending``, bounce_trip_ss_cold). The least margin is a read of 1 with the rails moving
in at tt, ss_cold and sf_hot, and a read of 0 that starts bounced at ff_hot and fs_hot. The
timer ratio lies 3 % below the column bench at ff_hot and 10 to 19 % above it at the other three
corners (4.65, 4.13, 4.69 and 4.33 at tt, ff_hot, fs_hot and sf_hot). Two cuts of the model
were corrected against these benches: with WRL15 as a step it gave a timer ratio of 7.9 at tt
(see the design failures), and with the bounce edges ending 3 ns after the clock edge in place of
at the sense instant, where the benches place them, the falling edge missed every read and the
margin at fs_hot came out 93 mV below the column bench.

The spread is set beside the 24 mismatch samples at tt of the CI run of 2026-12-26 on commit
3fb0ec5:

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Model sigma
     - 24-sample sigma
   * - settled VGND in sleep
     - 40.1 mV
     - 37.9 mV (hold bench)
   * - hold SVNM
     - 23.8 mV
     - 19.6 mV (hold bench)
   * - bounce margin
     - 19.1 mV (read of 1, falling edge)
     - 34.0 mV (column bench, least of its four bounced reads)

The level's sigma comes almost wholly from the minimum clamp (its delvto sigma is 55.5 mV, and the
level moves 0.72 mV for each mV of it). ``tests/test_model_spread.py`` holds the model's sigma of
the level to within a factor of 1.5 of the 24-sample sigma, the scatter of a 24-sample sigma.
The column bench's sigma is taken over the least of four reads, which need not be the same read
in every sample, so it is wider than the sigma of any one read.

The retention failure probability of one cell lies below 1e-112 at every corner and the macro's
within a factor of 256 of it. The settled level's sigma is below 0.1 mV at fs_hot, where the
junction leakage of the array holds VGND near 32 mV whatever the clamp.

Planted fault
-------------

The model's fault is a slip in the decoder, which stays schematic: the pull-up of the WRL driver of
row 15 typed at a tenth of its width (``tests/faults/decoder_wrl15_driver.patch``). A patched run
of the model bench at tt gave a margin of -425 mV and a timer ratio of 0.52, and the transistor
access deck misread the 1 as well, so the fault fails the model_bounce_margin row by a wide
margin. In the CI run of commit eed8f01 the patched bench gave -792, -862, 4, 329 and -861 mV at
tt, ss_cold, ff_hot, fs_hot and sf_hot. At ff_hot the same patch left the model's margin at +315 mV with a timer ratio of 1.18,
while the transistors misread there too: BRL crossed the trip point 0.1 ns before the strobe,
too late for the sense output and the register, a time that the margin leaves out and the timer
ratio's 1.5 rule is there to keep. The footer typed at a tenth of its width, the first choice,
was tried the same way: VGND at the trip point rose from 39 to 286 mV and I_one fell from 200 to
118 uA, but the timer ratio only fell from 5.23 to 3.45 and the margin did not move, so no row
failed.

Bit-error sweep
---------------

``make ber`` (``bocrin/ber.py``) runs the model bench at every corner, characterises the blocks
again on a wider supply grid (down to the lowest supply at which the timing deck still starts in
its state, 0.52 to 0.92 V), and steps the bounce amplitude by 10 mV from 0 until the model's
bit-error rate exceeds 1e-3. Its bounce edges end at the sense instant of the unbounced read, as in
the model's rows, and no other placement was swept. A read whose strobe would rise after the clock
falls never senses and counts as an error for certain, and so does an amplitude at which a
one-sigma shift of a timer device pushes the strobe there. It then runs the transistor column bench
at tt and fs_hot, without mismatch, at 150 mV and at the first amplitude over 1e-3. The run below
is ``make ber`` at commit e8d28e3 (18.7 min of wall time on five cores, 84 CPU minutes); its full
report is build/ber/ber.md and its plot doc/plots/ber.png.

.. list-table::
   :header-rows: 1

   * - Corner
     - log10 BER at 150 mV
     - First amplitude over 1e-3 (mV)
     - Likeliest error there
   * - tt
     - -296.8
     - 440
     - no strobe
   * - ss_cold
     - -75.6
     - 270
     - no strobe
   * - ff_hot
     - -437.7
     - none up to 600
     - none (the characterised supplies end at 0.78 V, where the sweep ended: not a pass)
   * - fs_hot
     - -133.9
     - 380
     - no strobe
   * - sf_hot
     - -280.8
     - 430
     - no strobe

Up to these amplitudes the margin falls slowly and its sigma stays near 20 to 35 mV, so the rate
stays below 1e-45 until the strobe itself runs out of time: with both rails bounced by 440 mV at
tt the macro sees 0.92 V, where the phase and the strobe timer together take most of the
clock's 10 ns high phase. At tt and fs_hot the nominal reads still sense at the failing
amplitude, and it is a one-sigma shift of a timer device that pushes the strobe past the clock's
fall. The failure is the timing of the read, not the BRL margin.

The transistor column bench agrees. At 150 mV it read all five reads correctly at tt and fs_hot,
and its four bounced reads lay within 1.6 mV of the model's for the reads of 1 and within 4 to
36 mV for the reads of 0 (the model keeping BRL where the bounced precharge left it, so it is
the lower of the two in the worst read at fs_hot, 504.8 against 517.5 mV). At the model's
failing amplitudes the bench misread as well: at 440 mV at tt the read of 1 that starts bounced
raised no strobe, and at 380 mV at fs_hot the two reads under the falling edge raised none, so
each read 4 of its 5 reads correctly. Where the bench did strobe, its margins lay within 1 mV of
the model's for the read of 1 under the falling edge at tt (439.9 against 440.5 mV) and for the
read of 1 that starts bounced at fs_hot (995.3 against 995.8 mV). The run lists twelve failures,
every one a consequence of these misreads (the bench's margin post script and its exit status
at those amplitudes) or of the ff_hot sweep running out of supply.
