Design review
=============

The plan of the macro was checked before any circuit was drawn, by reading it and working
concrete cases through it by hand: headroom and timing at the worst corner with real loads, the
order of the control edges, the sleep and wake sequence, and the CPU time of the longest run.
Nothing was simulated for it. Each fault below came with a failing case, and the plan was changed
before design started. A second pass over the plan and the specification added S1 and S2, a
review of the first landing of the whole macro added L1 to L3 and P4, and a review of the CI
time and of the plan for the model added P1 and Q1 to Q4.

The last column says whether the test or run exists in this repository and what it showed in the
sign-off run named in the README. "Pending" means that the case is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 26 20 14

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R1
     - high
     - Data latches that are open whenever CLK is low would follow a new D at the falling edge while
       the written row's WL is still high (0.9 ns at ss), so the other write driver pulls the
       floating bitline and the row can flip back.
     - The input latches open on LAT, which rises only after WL, WRL and WEN have fallen and the
       precharge is back on.
     - rw_full and rw_corner move A and D 0.5 ns after each rising edge, at every corner of their
       rows.
     - Exists. rw_full read 512 of 512 bits at tt, and rw_corner 128 of 128 at tt, ss_cold, ff_hot and sf_hot.
   * - R2
     - high
     - An address latch that opens while WPH is still high glitches the WL of the new row for about
       0.1 ns with one bitline of every column at 0 V, writing the old data into it.
     - The same LAT timing as R1.
     - rw_corner writes row 15 and reads row 0 next, with the address moving just after the hold
       time.
     - Exists. rw_corner read 128 of 128 bits at tt, ss_cold, ff_hot and sf_hot.
   * - R3
     - medium
     - A Q latch that is transparent while STROBE is high moves Q at the rising STROBE edge, so the
       access budget is off by the pulse width and Q can glitch between two reads of 1.
     - A positive-edge master-slave register samples the sense output at the rising STROBE edge.
     - access bench; the access extraction fails on a second Q crossing (pytest case).
     - Exists. The access bench ran at all five corners in the CI run without a second crossing (2.43 ns worst, at ss_cold), and the pytest case passes.
   * - R4
     - high
     - The wake bench can start with SLEEP low or mid-rail, so VGND charges by leakage alone and the
       wake, read and retention rows pass untested.
     - The bench starts from the sleep operating point with SLEEP driven high, and fails unless
       SLEEP starts above 0.9 VDD and VGND within 5 mV of its operating point.
     - wake bench start check at every corner (SLEEP is driven by the bench until the sequencer
       exists).
     - Exists. The wake bench passed its start check at all five corners in the CI run.
   * - R5
     - high
     - In sleep VGND is a node of tens of megohms, and the swept cell's crowbar current at point C
       lifts it, so SVNM would read 30 to 100 mV high.
     - The swept cell's VGND pin is also held at the settled level of the same corner and sample,
       and the lower figure counts.
     - hold_ncurve prints the held figures; the extraction picks the lower of the Q and QB sweeps
       (pytest cases in both orders).
     - Exists. The held curve runs in CI at every corner and sample as a DC sweep of the swept
       cell alone with its VGND pin held at the array's settled level, which a root search on
       operating points of the whole array finds. In both CI runs named in the section on CI time
       every one of the 121 runs gave a figure and no trial was dropped. In the earlier runs with
       both curves the held one set SVNM in every sample, and the free curve is its own row
       (hold_free_svnm).
   * - R6
     - medium
     - A SLEEP that changes inside the clock's high phase lets a write captured while SLEEP was high
       through when it falls, and cuts an access that began just before sleep.
     - SLEEP is latched with the other inputs, the footer follows the pin, and the sequencer raises
       SLEEP only after READY has been low for a cycle.
     - wake bench attempts a write of row 15 across the wake edge and checks that the row keeps its
       data.
     - Exists. The wake bench kept row 15 through the write across the wake edge at tt, ff_hot and sf_hot (512 of 512 bits retained).
   * - R7
     - medium
     - Two wake transients with the same start state repeat each other, and each cell is tested
       holding one value only.
     - The second transient holds the inverse checkerboard, and both are counted.
     - wake bench, retention row of 512 bits.
     - Exists. Both polarities are counted. At ss_cold the checkerboard polarity starts with 128 cells metastable, because its operating point drops the nodesets (see the failure notes), so wake_read and retention are listed as missed there.
   * - R8
     - medium
     - The output register starts in an unknown state, so the first measured read may make no Q
       crossing or start from mid-rail.
     - Each measured read follows a read of the opposite value, and the extraction fails if Q starts
       within 10% of VDD/2 or does not cross.
     - access bench; pytest cases for both failures.
     - Exists. The extraction's start and no-crossing failures have passing pytest cases.
   * - R9
     - medium
     - In this kit's models fs has the slow NMOS and the fast PMOS, and at 1.62 V the NMOS is
       weakest hot, so a corner list with sf cold tests write-ability and the read stack at the
       wrong skew.
     - Corners tt, ss_cold, ff_hot, fs_hot and sf_hot, the skews at 1.62 V and 125 C.
     - The corner list of the limits; the ss, 1.62 V, 125 C crossing runs outside CI.
     - Exists for the corner list. The crossing runs are not made (pending).
   * - R10
     - high
     - A minimum-length pull-up leaks 15.4 nA at ff, 1.98 V, 125 C, and a raised VGND barely cuts
       it, so sleep leakage would be 50 to 70% of awake.
     - Pull-up channel of at least 0.5 um, footer off current at most 10% of the awake array
       leakage, off-current columns in the sizing tables.
     - leakage bench (sleep_leakage row) and the off-current table of ``make tables``.
     - Exists. The leakage bench gives 31.2 % at ff_hot (limit 35 %) with the column supply
       counted in full (L2). The 2 uA stretch figure was missed at 31.4 uA and then 20.3 uA, set by
       pfet_01v8 pull-ups of the periphery that are off in sleep. With every such pull-up in the
       control block, the data latches, the output registers and the Q drivers on pfet_01v8_hvt,
       and the read-path pull-ups widened for the hvt drive at ss_cold, the leakage bench at
       ff_hot gave 0.125 uA with every input and Q low (met) and the access bench at ss_cold
       2.80 ns (``signoff sim`` runs on commit ebe11e8). With Q holding ones the output
       registers' slave input gates, which are not hvt, leak more, and the leakage bench does not
       measure that state.
   * - R11
     - medium
     - At the cold corners the array leaks less than ngspice's default GMIN currents inject, so the
       settled VGND would be a simulator artefact.
     - gmin = 1e-15 in the sleep benches, and each prints how far VGND moves when gmin is cut ten
       times more (at most 5 mV).
     - wake and leakage print vgnd_gmin_shift_mv. The hold bench takes each held level's currents
       to zero gmin from 1e-15 and 1e-14 and prints vgnd_gmin_check_mv, what an operating point
       at 1e-13 shows the curvature in gmin leaves (at most 5 mV).
     - Exists. In the wake bench the level at gmin 1e-15 lay 0.16 mV from the level taken to 1e-16
       at tt and at most 0.01 mV at the hot corners, and VGND moved 0.002 mV at ff_hot in the
       leakage bench. At ss_cold it lay 11.8 to 12.1 mV away (12.2 mV in the former held sweeps of
       the whole macro), over the 5 mV aimed at, so the wake bench holds VGND through the
       operating point at the 1e-16 level, found on the hold bench's array deck. VGND then moved
       at most 0.93 mV from it while the macro slept at 1e-15 (vgnd_sleep_drift_mv; held at
       408.9 mV, wake 0.153 ns, 32 bits read and 512 retained; ``signoff sim signoff/bocrin.toml
       wake --corner ss_cold`` on commit b49af59). In the hold bench the check gave 0.02 to
       0.08 mV at ss_cold in the single-corner runs named in the section on CI time. Below 1e-15
       the whole-array solutions do not converge reliably (see the failure notes).
   * - R12
     - medium
     - An inverter-chain strobe timer does not slow toward hot as the NMOS read stack does, so the
       timer-to-discharge ratio falls below 1.5 at ss, 1.62 V, 125 C.
     - The timing rule is taken from WRL rise, the timer pulls down through two-high NMOS stacks,
       and fs_hot is a corner.
     - bounce_margin at every corner; the one-column mismatch run of the rule and the ss, 1.62 V,
       125 C crossing are not built yet.
     - Partly. The timer uses two-high stacks, and the one-column deck gives ratios of 3.4 to 3.9 over the corners without mismatch. Its mismatch run under sign-off is not built (pending).
   * - R13
     - medium
     - A footer sized for IR drop at ss_cold is too small at ff_hot, where the read current is 2.5
       times larger against a similar conductance.
     - IR budget of 80 mV at every corner, footer sized at ff_hot and fs_hot and capped by its off
       current.
     - access bench prints vgnd_peak_mv at every corner.
     - Exists. VGND peaks of 32 mV at fs_hot and 38 mV at sf_hot in the access bench, and 54 mV at ff_hot in the sleep-entry bench.
   * - R14
     - medium
     - The CPU budget left out read-path mismatch on the whole macro and the model load of every run.
     - Read-path mismatch runs on a one-column deck; the model load is budgeted.
     - .ci/run prints its wall time (at most 120 minutes, aimed at 30); the CPU minutes and peak
       memory of each bench stand in the section on CI time below.
     - Exists. See the section on CI time below for the run that it names.
   * - S1
     - high
     - A user that registers EN samples READY high at the edge where the sequencer drops it, so the
       macro can capture a read at the next edge while the sequencer raises SLEEP from that same
       edge. The footer follows the pin, so a read of 16 ones dumps up to 0.67 pC into a floating
       VGND and the read can fail.
     - The sequencer raises SLEEP two edges after READY falls, and the datasheet states that an
       access may be captured up to one edge after READY falls. A read at that last permitted edge
       followed by sleep entry is simulated.
     - Sequencer bench and a sleep-entry transient; neither exists yet (the sequencer is not built).
     - Partly. The sleep-entry bench reads 32 of 32 bits with a VGND peak of 54 mV at ff_hot. The sequencer and its rule are described but not built (pending).
   * - S2
     - medium
     - A bit-error model that takes the read current at the corner's supply and lets bounce move
       only the trip point misses the loss of read current when both rails bounce in, and shows
       near-zero error rates where the transistors misread.
     - The model characterises read current and timer delay against supply and integrates both
       through the bounce waveform, and is compared with the transistor bounce bench at 150 mV and
       at one larger amplitude that causes errors.
     - Model command bench (read current, VGND and timer against supply, integrated through the
       bounce waveform of the benches) and ``make ber``.
     - Closed. The model bench's margin under 150 mV lies 1 to 13 mV below the transistor column
       bench at the four corners where it gives a figure, and ``make ber`` at commit e8d28e3 found
       the first rate over 1e-3 at 270 to 440 mV (none up to 600 mV at ff_hot), where the
       transistor column bench misread too at tt and fs_hot (doc/model.rst).
   * - C1
     - medium
     - Predecoders gated by the access phase switch on every access, and the decoder drew 0.64 pJ
       a cycle. Taking the phase off the predecoders lets WL rise 0.35 ns after CLK, as the
       precharge lets go, so the precharge fights the write driver.
     - The predecoders decode the latched address during the precharge, and each phase is the
       NAND of the clock and its own released precharge (PRE_N for WPH, RPRE_N for RPH).
     - The control block deck prints the word-line and precharge edge order at the corners, and
       the power and rw_corner benches run at tt.
     - Exists. The decoder now draws 0.20 pJ a cycle at tt, and rw_corner reads 128 of 128 bits
       at tt and ff_hot.
   * - L1
     - medium
     - The power bench's load flip-flops drew from the macro's supply, about 2 uA of its 108.2 uA
       at tt, so the supply-current figure was not the macro's alone.
     - The loads sit on their own supply, and the bench splits the macro's supply by block and
       prints the energy a cycle of each.
     - power bench at tt.
     - Exists. The macro alone drew 106.8 uA at tt (the loads 2.17 uA), over the limit. The third
       attempt drove LAT_N and STROBE_N from the control block in place of a buffer in every
       column, split the sense pull-down and the keeper into a minimum device on the swinging net
       over a long tail, removed the BL and BLB equaliser, and used minimum precharges and lighter
       phase and precharge drivers. The power bench at tt then gave 92.7 uA (control 1.38 pJ a
       cycle, columns 1.26, latches and registers 0.51, decoder 0.19), and rw_full read 512 of 512
       bits at tt (``signoff sim`` runs of 2026-12-26). The block table is in the README.
   * - L2
     - high
     - The leakage bench takes the array's sleep current from VGND's side, so what the array draws
       from VDD into the substrate, which sleep does not cut, is left out. Counted from VDD on the
       array-and-footer deck the share is 34.7 % against 22.1 %.
     - The row's figure counts every current that the array draws in both states, with the partial
       figures beside it.
     - leakage bench at ff_hot.
     - Exists. The sensed top level feeds the data latches and registers from the macro supply,
       so the column supply carries the cells, their bitlines and the column periphery in both
       states, and bocrin.leakage prints the part that leaves through junctions beside the part
       through the footer. At ff_hot this gave 42.8 % with the schematic's unshared diffusions and
       33.1 % once the bitcell took the drawn areas (88.6 nA awake, 29.3 nA asleep, 27.9 nA of it
       through junctions). A second cut drew the cell 1.085 um tall in place of 1.22 um, which
       shortened the q and read node diffusions by a fifth, and gave 31.2 % (87.6 nA awake, 27.3 nA
       asleep). That is met with 3.8 points of margin, short of the 5 aimed at. The pull-up
       contacts fix the cell height now, so a further cut needs a new cell plan, for example
       pull-ups with vertical gates.
   * - L3
     - medium
     - The leakage ratio, the wake time, the read and retention counts and the timer ratio were
       computed in ngspice control language, which no test covers.
     - They move into the Python package as post scripts with short tests: a known answer, unequal
       values in both orders where a worst is picked, and missing or garbled input.
     - pytest cases for bocrin.leakage, bocrin.wake, bocrin.hold, bocrin.hold_free and
       bocrin.timer.
     - Exists, and the tests pass. The timer ratio is computed by bocrin.timer from the column
       bench, which shares its reader of the read windows and sense instants with bocrin.margin.
   * - P4
     - high
     - The hold N-curve bench at 24 samples and five corners is 120 runs, several of which took 8 to
       12 minutes, so CI would pass its time limit.
     - The held curve is a DC sweep of the swept cell alone with its VGND pin held at the level
       that DC sweeps of the array give in the same run, the free curve runs on the whole array
       without mismatch as its own row, and the CPU time of a run is printed.
     - CI wall time, hold_ncurve in the configuration.
     - Exists. The held curve is in the configuration: in the CI run of 2026-12-25 a run took 77
       to 151 s of ngspice CPU time, the 120 runs about 40 minutes, and the whole run 77 min 39 s.
       The free curve is its own row (hold_free_svnm) at every corner. It runs the swept cell with
       the other 255 cells as two multiplied cells and takes VGND from a held grid, 146 to 200 s
       of CPU time a corner. Its margins are 740 to 1259 mV against 540 to 733 mV for the held
       curve, because the crowbar current lifts the free VGND by up to 930 mV.
   * - P3
     - high
     - A deck that instantiates the far column and adds its own wire loads for it keeps them once
       the extracted column replaces the schematic, about 40 % more BRL load.
     - Every deck drops its own wire loads of what the layout draws.
     - column bench and timer ratio at fs_hot.
     - Exists. cells/make_sram256.py takes the per-column wiring of the other columns from the
       drawn column's extraction and adds none for column 15, and the column bench adds no loads
       for the column. The one-column timer-rule deck, which carried its own loads, is replaced by
       the column bench. The column bench stands for the other 15 columns with one schematic
       column that carries the same extracted wiring, its currents taken 15 times; a 2-sample run
       at tt (`signoff sim signoff/column.toml column_bounce --corner tt --samples 2`, commit
       ebe11e8) gave 623.8 mV and a timer ratio of 4.40.
   * - P5
     - high
     - The column configuration needs a locked limits file of its own name, and under a layout
       fault only nets labelled in the top cell can be probed.
     - signoff/column.toml includes the locked column limits, its bench probes only the column's
       ports, and the layout fault is entered with fails = "lvs" and a build step.
     - column configuration, its lock check and its [[fault]].
     - Exists. The planted fault leaves out the mcon that joins the read stacks to BRL, and LVS
       catches it (port BRL lacks 16 nfet_01v8 source/drain).
   * - Q2
     - medium
     - A secant or Brent search on the hold bench's held current falls back to bisection, because
       that current is close to exponential in VGND, so the search would need 14 or more
       whole-array points a sample.
     - The search runs on the logarithm of the array's current over the footer's, which is close to
       a straight line in the level, with a secant through the two trials nearest the root and a
       quadratic through three once it has them (``bocrin/settle.py``).
     - hold_ncurve at every corner and sample; the CPU table and the comparison with the swept
       bench below.
     - Exists. See the section on CI time below.
   * - P1
     - high
     - A model that adds the BRL discharge to the strobe timer counts twice the window in which both
       run, 20 to 35 % slow, so model_access fails at every corner.
     - Access is CLK to the gated phase, plus the strobe timer, plus the register and Q. WRL and
       the BRL discharge enter the margin and the timer ratio only.
     - Model command bench, model_access at every corner.
     - Closed. The model's access lay within 0.16 to 3.1 % of the transistor access deck at the
       five corners (``signoff sim signoff/bocrin.toml model -j 5``, commit 2e4548c).
   * - Q1
     - high
     - A strobe-timer stage with one NMOS in place of its stack, the model fault first proposed,
       moves the timer ratio from about 4.4 to about 3.3, no row fails, and the fault check fails.
     - The slip is chosen by one patched run of the model bench and kept only if a model row
       misses by a clear margin, in a block that stays schematic.
     - Patched runs of the model bench at tt: the footer at a tenth of its width (timer ratio 5.23
       to 3.45, margin unchanged, not kept) and the WRL driver of row 15 at a tenth of its pull-up
       width (margin 737 to -425 mV, ratio 0.52, kept as the model's fault).
     - Exists. The fault fails model_bounce_margin; the CI run named in the README shows it caught.
   * - Q3
     - medium
     - A model that takes the spread from threshold sensitivities alone counts only vth0, where the
       kit varies vth0, voff and toxe, and the retention tail comes out decades too small.
     - Sensitivities to every mismatched parameter, variances summed, and a test of the level's
       sigma against the 24 hold samples of a named run.
     - The models that the sign-off header loads vary one parameter a device, delvto: every include
       of a sample header was followed, and the vth0, voff and toxe slopes belong to model files
       that it does not load. tests/test_mismatch.py holds the model's delvto sigma to 300 kit
       instances of four sizes; tests/test_model_spread.py holds the model's sigma of the settled
       level (40.1 mV at tt) within a factor of 1.5 of the 24-sample sigma of the CI run on commit
       3fb0ec5 (37.9 mV).
     - Exists. doc/model.rst sets the model's spreads beside the hold and column benches'.
   * - Q4
     - medium
     - Seven whole-macro runs of 2.8 to 3.5 GB each, with the column job beside them, come close to
       the 23 GB of a machine with no swap, and a run killed by the kernel fails its row.
     - Peak memory by bench in the CPU table, and the number of whole-macro runs at once capped
       by memory where the table shows a risk.
     - Peak memory of every bench in the second CI run named below, polled from the kernel's
       record of each ngspice process.
     - Exists. See the section on CI time below.


CI time
=======

Where the time goes
-------------------

CI runs the two configurations side by side: the macro on seven cores and the drawn column on the
eighth. The table gives the CPU minutes of each bench, summed over its runs, and the peak resident
memory of one of its ngspice runs, before the change and in three recorded attempts, which are
named below the table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes before
     - First attempt
     - Second attempt
     - Third attempt
     - Latest run
     - Peak memory of a run
   * - hold_ncurve
     - 121 (24 samples at five corners, and tt)
     - 290
     - 70.4
     - 102.1
     - 95.4
     - 61.7
     - 1.6 GB
   * - wake
     - 5
     - 120
     - 34.6
     - 41.3
     - 43.6
     - 29.9
     - 2.6 GB
   * - rw_corner
     - 5, and 5 for the decoder fault before
     - 68
     - 54.8
     - 24.0
     - 22.7
     - 15.0
     - 2.7 GB
   * - decoder (new), and 5 runs for the decoder fault
     - 10
     - none
     - 1.7
     - 2.3
     - 2.2
     - 1.7
     - 0.3 GB
   * - write_ncurve
     - 120
     - 51
     - 7.4
     - 10.1
     - 9.4
     - 8.4
     - 0.14 GB
   * - column_bounce (column configuration)
     - 24
     - 33
     - 44.8
     - 62.9
     - 58.7
     - 35.9
     - 0.7 GB
   * - rw_full
     - 1
     - 24
     - 36.9
     - 16.1
     - 14.7
     - 10.7
     - 2.7 GB
   * - access
     - 5
     - 24
     - 35.8
     - 18.7
     - 16.1
     - 10.7
     - 2.7 GB
   * - bounce
     - 5
     - 19
     - 25.6
     - 21.1
     - 19.2
     - 12.1
     - 2.7 GB
   * - hold_free
     - 5
     - 18
     - 14.6
     - 19.0
     - 17.4
     - 15.7
     - 0.06 GB
   * - sleep_entry
     - 2
     - 11
     - 16.4
     - 5.6
     - 5.9
     - 4.1
     - 2.7 GB
   * - power
     - 1
     - 10
     - 15.2
     - 16.7
     - 5.3
     - 2.5
     - 2.6 GB
   * - leakage
     - 1
     - 8
     - 14.8
     - 15.8
     - 17.1
     - 7.6
     - 2.6 GB
   * - model (new), and 5 runs for the model fault
     - 10
     - none
     - none
     - none
     - 13.4
     - 9.0
     - 0.7 GB
   * - All
     -
     - about 680
     - 373
     - 355
     - 344
     - 225
     -
   * - CI wall time
     -
     - 98 min
     - 53 min 2 s
     - 45 min 45 s
     - 46 min 11 s
     - 29 min 34 s
     -

"Before" is a run of commit 9276906 on a fresh clone (CI=true, empty HOME), timed from its run
folders. The first attempt is the CI run of 2026-12-26 on commit cc3d27b, with the hold, wake and
write N-curve benches changed and the decoder fault on its own bench. The second is the CI run of
2026-12-26 on commit 14b876b, with the whole-macro transient decks on KLU as well. Both ran
``.ci/run`` with CI=true and an empty HOME on a fresh clone beside the project, and both were
green: the macro SIGNOFF OPEN with only the model and sequencer rows open and the decoder fault
caught, the column SIGNOFF PASS with the layout fault caught. The hold, wake and hold_free figures
are the ngspice CPU time that those benches print; the others are the wall time of their run
folders. Peak memory comes from the second attempt.

A bench's CPU minutes are the wall time of each of its run folders, from the deck to the last file
written, summed; each run is one ngspice process on one core, so the two agree while the machine
has no more runs than cores, as the hold and wake benches, which print both, show. Peak memory is
the largest resident size that the kernel recorded for a bench's ngspice processes, polled every
two seconds during the second attempt; the hold and wake benches print their own, and agree.

In the first attempt the changed benches and the decoder fault went from 495 to 114 CPU minutes,
but the unchanged whole-macro decks took about half as long again a run as in the run before
(rw_corner 11 minutes against 7, rw_full 37 against 24, access 7 against 5, and the column bench
104 s against 82), and the run took 53 minutes. Both runs start the same decks first, seven
whole-macro decks (rw_full, rw_corner and access, the first rows of the limits) with the column
bench beside them, so the order does not explain it, and the cause was not established here. Most
of each of those transients went into factoring the matrix with ngspice's default solver, so the
second attempt put five of them on KLU (see below): rw_full came down from 37 to 16 minutes and
rw_corner from 55 to 24.

The second attempt took 45 min 45 s, 45 s over the 45 minutes aimed at. The CPU moved rather
than shrank in places: with the whole-macro decks done sooner, the hold runs shared the machine
with the bounce and column runs and took 102 CPU minutes against 70, and the column bench 63
against 45. The end of the run is set by power and leakage, the two whole-macro decks still on
the default solver: their rows come late in the order in which the runs start, so they started
at 29 minutes, and they ran 16 minutes each. Putting them on KLU needs their nodesets mended
first, since KLU stopped at a nodeset on a node that has no matrix element; that is the next
attempt, with the same old-against-new runs.

The landing run of commit 3fb0ec5, on the second attempt's benches, took 43 min 21 s, while a
run of the same commit here on a fresh clone took 55 min 56 s: the same benches spread by about
ten minutes from run to run on this machine, most of it in the hold and whole-macro runs.

The third attempt is the CI run of 2026-12-27 on commit 9dc0120 (fresh clone, CI=true, empty
HOME), with the power deck on KLU and the model bench and its fault added. The power deck's
nodesets were mended (a resistor across each zero-volt source of the drawn column's cell names)
and it went from 16 to 5 CPU minutes. The leakage deck stays on the default solver: on KLU its
operating point fell into gmin stepping at tt and at ff_hot and left 252 cells off their state,
and with a Newton limit of 1000 it was still unsolved after 16 minutes (design failures). The
model bench and its fault add 13 CPU minutes. The run took 46 min 11 s, 71 s over the 45
minutes, and 344 CPU minutes against the 320 aimed at. The rest of the run is set by the order
in which the runs start: the leakage deck, 17 minutes long, starts after the last hold and wake
runs, at 29 minutes, and nothing that starts later runs as long. Its fault check failed, because
the model raised an error where the planted slip lets WRL15 rise after the strobe; commit
eed8f01 makes that a failed read, and its CI run (named in the README) is the run of record:
green in 46 min 13 s with the same figures, both faults caught.
Three attempts are recorded.

The latest run is the CI run of 2026-12-27 on commit 62c0d7a (fresh clone beside the project,
CI=true, empty HOME), with nothing but a comment of the control block changed in the circuits,
benches and configurations since the run of record (commit eed8f01). It was green in 29 min 34 s
with 225 CPU minutes, the worst figure and range of every row as the README gives them, the macro
SIGNOFF OPEN with only the seven sequencer rows open, both macro faults caught and the column
SIGNOFF PASS. Most benches ran a third to a half faster than in the third attempt (hold_free and
write_ncurve about a tenth), and the hold, wake and hold_free benches' own ngspice CPU times agree
with the run folders' wall times. The cause of the spread was not established here: a run of commit
b4c9f49, on the same circuit and benches, took 38 min 57 s on this machine just before it, and the
landing run of commit c0b2645 took 54 min 31 s. Peak memory in the latest run, polled the same way,
lay within 0.12 GB of the column beside it, with 2.7 GB for every whole-macro deck.

The CI run of 2026-12-27 on commit 981d9e1 (fresh clone beside the project, CI=true, empty HOME),
whose only change to the circuits since commit 62c0d7a is the drawn column's bottom ptap, 10 nm
narrower, was green in 59 min 51 s with 435 CPU minutes and the same worst figure and range of
every row. Each bench took 1.7 to 2.4 times its CPU minutes of the latest run (hold_ncurve 110.1,
wake 58.4, rw_corner 29.3, decoder and its fault 2.9, write_ncurve 14.6, column_bounce 79.5,
rw_full 21.0, access 20.4, bounce 26.1, hold_free 30.5, sleep_entry 8.1, power 5.2, leakage 18.3,
model and its fault 16.0), and the hold, wake and hold_free benches' own ngspice CPU times again
agree with their run folders' wall times, so the same decks did half the work per CPU second.
The CI run of commit e29a623 just after it, with only a test and the README changed, was green
in 63 min 52 s with 485 CPU minutes and the same figures again (hold_ncurve 122.7, wake 67.0,
rw_corner 25.7, decoder and its fault 2.8, write_ncurve 18.4, column_bounce 93.5, rw_full 21.1,
access 22.3, bounce 27.8, hold_free 33.2, sleep_entry 7.7, power 6.1, leakage 20.3, model and its
fault 16.5). Both runs are over the 45-minute budget; what slowed the machine in them was not
established here, and peak memory was not polled in either.

Memory
------

Every whole-macro deck peaks at about 2.7 GB, the hold bench's array deck at 1.6 GB and the
column bench at 0.7 GB. Seven whole-macro runs at once with the column bench beside them come to
about 19.3 GB of the 23 GB, and 19 GB were in use when the first attempt had seven whole-macro
decks and two column runs going, so the macro keeps seven jobs and no cap is set. A whole-macro deck
that grows past 3 GB would change that, and the table is the place to see it.

Benches changed for time, old against new
-----------------------------------------

Each changed bench was run in its old and new form on the same corners and seeds, and gave the
figures below.

**hold_ncurve.** The array deck no longer sweeps VGND. It runs in ngspice's pipe mode, and a root
search (``bocrin/settle.py``) places each held level from the trials before it, on the logarithm
of the array's current over the footer's, which is close to a straight line in the level where
the net current swings over five decades. Each trial is solved at gmin 1e-15 and 1e-14 and taken
to zero gmin, cells off their state or split past the cell voltage drop the trial, and the trial
nearest the settled level is solved at 1e-13 too for the curvature check, as before. The search
took three trials at tt, three or four at ss_cold, four to six at ff_hot and sf_hot, and six at
fs_hot, where the array's own junctions set the level near 36 mV: 7 to 13 operating points a
sample, against 56 points of the five sweeps. Old runs: ``signoff sim signoff/bocrin.toml
hold_ncurve --corner C --samples 3`` (tt with 2) on commit 9276906; new runs: the same at ss_cold
on commit ad463a3 and at the other corners on bea42d4, which differs only in the figures printed
and in a drop rule that dropped no trial in these runs.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Settled VGND old (mV)
     - New (mV)
     - SVNM old (mV)
     - New (mV)
   * - tt, nominal
     - 286.001
     - 286.254
     - 633.433
     - 633.292
   * - tt, 1
     - 332.065
     - 332.252
     - 628.421
     - 628.376
   * - tt, 2
     - 315.982
     - 316.227
     - 621.007
     - 621.020
   * - ss_cold, 1
     - 451.312
     - 452.230
     - 538.583
     - 537.740
   * - ss_cold, 2
     - 436.305
     - 437.220
     - 529.359
     - 529.525
   * - ss_cold, 3
     - 375.787
     - 376.327
     - 551.127
     - 551.422
   * - ff_hot, 1
     - 277.864
     - 277.869
     - 701.754
     - 701.752
   * - ff_hot, 2
     - 263.735
     - 263.746
     - 692.826
     - 692.825
   * - ff_hot, 3
     - 234.402
     - 234.457
     - 700.123
     - 700.103
   * - fs_hot, 1
     - 37.135
     - 36.850
     - 738.273
     - 738.256
   * - fs_hot, 2
     - 36.485
     - 36.185
     - 726.662
     - 726.722
   * - fs_hot, 3
     - 36.098
     - 35.799
     - 729.884
     - 729.867
   * - sf_hot, 1
     - 255.457
     - 255.470
     - 526.804
     - 526.802
   * - sf_hot, 2
     - 240.898
     - 240.897
     - 518.368
     - 518.369
   * - sf_hot, 3
     - 207.287
     - 207.355
     - 532.696
     - 532.671

Every settled level lies within 1 mV of the swept bench's and every SVNM within 2 mV, and the CI
run named above gave the new figures again for these samples. The
largest steps are at ss_cold (0.54 to 0.92 mV), where the array's net current near the level is
a few tenths of a picoampere. There a fresh operating point and a point of a DC sweep at the same
held level differ by about 1e-14 A, inside ngspice's convergence tolerances: at 450 mV, sample 1,
the new bench's current taken to zero gmin was 3.3e-14 A and the old sweep's 2.4e-14 A. Tighter
tolerances send these operating points into gmin stepping (see the failure notes), so the
difference stays. The bench no longer prints vgnd_working_gmin_mv, the level that gmin 1e-15
alone would give: no trial lies near it, and an extrapolation from the trials around the settled
level missed the swept figure by 8 mV at ss_cold. weakest_split_v is taken from the trials and
differs from the swept figure by at most 2 mV.

**write_ncurve.** Each storage node is swept on a 40 mV grid, and the 5 mV points are filled in
only in intervals that hold a sign change or a current minimum or that touch a current below
1 uA, so every point lies on the 5 mV grid of the full sweep and the figures come from the same
points. The post script fails a curve whose crossings or trough lie between points more than
5 mV apart. On four samples at each of the five corners (``signoff sim signoff/bocrin.toml
write_ncurve --corner C --samples 4``, old deck at commit 9276906, new at 517282a) every WTV and
WTI was the same to the printed digit, and so was sample 19 at ss_cold, whose curve crosses zero
five times. A run took 4.7 s of ngspice CPU time on average in place of 23.7 s.

**Decoder fault.** The planted decoder fault reran the function row, five whole-macro runs of
rw_corner of about 7 CPU minutes each. It is now aimed at an own row on the decoder alone,
decoder_select, whose bench drives every address with a write and a read phase and counts the
word lines raised: 32 of 32 at every corner on the clean decoder and 28 with the fault
(``signoff sim signoff/bocrin.toml decoder --corner tt,ss_cold,ff_hot,fs_hot,sf_hot``, commit
822c956, clean and on a patched copy). A run takes about 15 s. The patch is unchanged. The
function row still runs on the clean macro at every corner.

**wake.** The bench no longer sweeps the held VGND on the whole macro. It is a command bench
that finds the held level, with gmin taken to 1e-16, on the hold bench's array deck with the
same root search, and starts both whole-macro transients from it. The periphery carries no
current into VGND in sleep, because the column precharges hold every bitline at VDD, so the array
alone sets the level, and without mismatch the checkerboard and its inverse settle at the same
level there. A second, short search at the transient's gmin of 1e-15 gives vgnd_gmin_shift_mv.
The start checks of R4 and the drift of R11 are kept. Old runs: the deck bench on commit 9276906
(``signoff sim signoff/bocrin.toml wake``), which ran past its 45-minute limit on this machine
while other runs shared it, so tt and ss_cold were rerun from the same run decks by ngspice
without a limit, and at ff_hot, fs_hot and sf_hot only the files of the checkerboard cycle, which
finished before the limit, were read (the inverse cycle's figures are missing there). New runs:
``signoff sim signoff/bocrin.toml wake`` on commit 23c6ace at all five corners, and at ss_cold
again on commit b49af59, whose search at 1e-15 starts from the held level.

.. list-table::
   :header-rows: 1

   * - Corner
     - Held level old (mV)
     - New (mV)
     - wake_ns old
     - New
     - Reads, retained, start states old
     - New
     - Drift old (mV)
     - New (mV)
   * - tt
     - 286.0, 286.2
     - 286.236
     - 0.0839
     - 0.0838
     - 32, 512, 512
     - 32, 512, 512
     - 2.183
     - 2.183
   * - ss_cold
     - 408.5, 408.2
     - 408.930
     - 0.1528
     - 0.1532
     - 32, 512, 512
     - 32, 512, 512
     - 0.929
     - 0.929
   * - ff_hot
     - 229.142
     - 229.136
     - 0.0655 (checkerboard)
     - 0.0655
     - 16, 256, 256 (checkerboard)
     - 32, 512, 512
     - 2.767
     - 2.767
   * - fs_hot
     - 32.659
     - 32.459
     - 0.0000 (checkerboard)
     - 0.0000
     - 16, 256, 256 (checkerboard)
     - 32, 512, 512
     - 1.437
     - 1.435
   * - sf_hot
     - 205.079
     - 205.090
     - 0.0870 (checkerboard)
     - 0.0870
     - 16, 256, 256 (checkerboard)
     - 32, 512, 512
     - 1.562
     - 1.562

The old bench found a level for each polarity (both are given at tt and ss_cold), the new one
the level of the array alone. Every held level lies within 1 mV of the old one, and every read,
retention and start count is the same. The wake time at ss_cold moved by 0.4 ps, 0.26 %, with the
held level 0.4 to 0.7 mV higher. vgnd_gmin_shift_mv, the distance to the level at gmin 1e-15,
was 12.22 mV at ss_cold in the old bench and 11.84 and 12.09 mV in the two new runs, and at most
0.19 mV elsewhere. The array search took 3 to 6 trials and dropped none, where the old sweeps at
ss_cold had dropped one point.

Solver of the whole-macro decks
-------------------------------

The transient decks rw_full, rw_corner, access, bounce and sleep_entry now take KLU in place of
ngspice's default sparse solver, which spent most of each transient factoring the matrix (see
the failure notes). The power and leakage decks stay on the default solver, because KLU cannot
take their nodesets. The decks save only the nodes that their post scripts read and step at most
100 or 200 ps, and their time goes into the edges of each cycle, where ngspice takes steps of
about 20 ps whatever the maximum, so their steps were left as they were.

Old runs: the CI run of 2026-12-26 on commit cc3d27b. New runs: ``signoff sim
signoff/bocrin.toml rw_full rw_corner access bounce sleep_entry`` at every corner of their rows,
with the decks of commit 14b876b.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_hot
   * - rw_full bits, old / new
     - 512 / 512
     -
     -
     -
     -
   * - rw_corner bits, old / new
     - 128 / 128
     - 128 / 128
     - 128 / 128
     - 128 / 128
     - 128 / 128
   * - access_ns, old / new
     - 1.7444 / 1.7464
     - 2.8029 / 2.8029
     - 1.5223 / 1.5222
     - 2.3467 / 2.3467
     - 2.1013 / 2.1013
   * - access vgnd_peak_mv, old / new
     - 32.47 / 32.46
     - 23.19 / 23.37
     - 39.27 / 39.62
     - 28.46 / 27.76
     - 31.80 / 31.31
   * - bounce brl_margin_mv, old / new
     - 731.759 / 731.758
     - 643.504 / 645.534
     - 682.717 / 683.213
     - 509.933 / 510.157
     - 622.857 / 623.332
   * - bounce bits, old / new
     - 64 / 64
     - 64 / 64
     - 64 / 64
     - 64 / 64
     - 64 / 64
   * - sleep_entry bits, old / new
     -
     -
     - 32 / 32
     - 32 / 32
     -
   * - sleep_entry read_vgnd_peak_mv, old / new
     -
     -
     - 39.302 / 39.449
     - 28.448 / 28.330
     -

The second attempt's CI run gave the new figures again. Every bit count is the same. The access
time moved by 2 ps at tt (0.1 %) and by at most 0.1 ps
elsewhere, the bounce margins by at most 2.0 mV (0.3 %, ss_cold), and the sleep-entry VGND peak
by at most 0.15 mV (0.4 %). The access bench's VGND peak, which no row judges, moved by up to
0.70 mV (2.5 %, fs_hot): it is the largest value at the time points of a 100 ps maximum step, and
the two solvers place those points a little differently. The new deck at fs_hot with a 5 ps
maximum step, run by hand up to 90 ns, gave 28.58 mV, so at 100 ps both read the peak low, the
old deck by 0.12 mV and the new one by 0.82 mV.

Power deck on KLU, and the drawn column's cell names
-----------------------------------------------------

The power deck now takes KLU, and every deck that reaches the drawn column's cells through their
hierarchical names (power, leakage, wake) has a 1 kohm resistor across each of the zero-volt
sources that give those names. Old runs: the CI run of 2026-12-26 on commit 3fb0ec5. New runs:
``signoff sim signoff/bocrin.toml BENCH --corner C`` on the tree of commit 62acd9d.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Old
     - New
   * - power, tt
     - idd_avg_ua
     - 85.948
     - 88.312
   * - power, tt
     - column_write_pj
     - 0.811
     - 0.980
   * - leakage, ff_hot
     - sleep_ratio_pct
     - 31.1964
     - 31.197
   * - leakage, ff_hot
     - sleep_columns_na
     - 27.3205
     - 27.321
   * - wake, tt
     - every figure
     - wake_ns 0.0838, vgnd_sleep_mv 286.2356
     - the same

The leakage and wake figures are the same within their printed precision. The power figure moved
by 2.7 %, past what the comparison allows, because the old deck was wrong: its operating point
fell into gmin stepping, and every cell of the drawn column started at 0.71 V on both nodes
(the initial transient solution of the old run), so some of the measured writes did not flip a
cell. The new deck converges without gmin stepping with every cell in its state, and its figure
stays inside the 100 uA limit. The failure notes give the cause.

The column bench's trip table now starts 0.15 V below the bounced supply, so that ``make ber``
can run it above a 225 mV bounce; at 150 mV it is the same five points, and the bench also prints
how many of its five reads leave Q right.

Column bench against the macro's bounce bench
----------------------------------------------

The column bench stands for the other 15 columns with one schematic column that hangs on the
shared nets through 0 V sources, with current sources that draw 14 times its currents. These sit
on the nets between the decoder and control block and the columns, so they must only stand for
the real columns' load. Both benches were run without mismatch at each corner: the column bench
with ``signoff sim signoff/column.toml column_bounce --corner C --samples 0`` and the macro's
bounce bench with ``signoff sim signoff/bocrin.toml bounce --corner C``, both on commit 9276906
and both with the drawn column extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Column bench margin (mV)
     - Column bench timer ratio
     - Macro bounce margin (mV)
   * - tt
     - 705.6
     - 4.65
     - 731.8
   * - ss_cold
     - no figure
     - no figure
     - 643.5
   * - ff_hot
     - 687.7
     - 4.13
     - 682.7
   * - fs_hot
     - 517.5
     - 4.69
     - 509.9
   * - sf_hot
     - 605.7
     - 4.33
     - 622.9

Where both give a figure they agree within 26 mV, and the difference changes sign from corner to
corner (the column bench 26 mV lower at tt and 17 mV lower at sf_hot, 5 and 8 mV higher at
ff_hot and fs_hot), which a load that the sources misrepresent would not do: a missing or doubled
load on WL, WRL, PRE_N, RPRE_N or the strobe lines moves the read stack against the timer at every
corner the same way. The differences come from the two stimuli. The column bench reads row 15 as
1 with all 16 columns reading 1, so the footer carries 16 read stacks, and takes the worst of
four reads with the bounce edges ending at its own sense instants. The macro bench reads rows 14
and 15 with the checkerboard, so 8 stacks pull VGND in each read, and takes the worst of its own
four reads.

At ss_cold the column bench gave no figure. Its first read under the bounce, at 70 ns, became a
write of row 15: with VDD 150 mV low and ground 150 mV high at -40 C, the input latches closed
0.7 ns after CLK, after the bench had moved WE and D for the next cycle at 0.5 ns. The macro's
bounce bench changes no input after the two clock edges that fall inside its bounce, so the case
does not arise there, and it reads every bit at ss_cold. The case is in the failure notes and on ``signoff/pending``.
