Self-written sweep files of the hold array deck for tests/test_hold.py, in the form that
benches/hold_array.sp writes with wrdata: VGND, the array's net current into VGND, VGND, the
weakest cell's signed split. They were computed by a short NumPy script from made-up curves, not
by a simulation. The split is 1.62 - 1.5 V unless said otherwise.

The current at zero gmin is 3 pA (exp((r - V) / 80 mV) - 1), which crosses zero at r, and each
sweep at gmin g adds g times 1000 junctions times V out of VGND. The coarse sweeps run from 0 to
0.72 V in 40 mV at gmin 1e-15 and 1e-14:

- good_coarse_GMIN.txt: r = 0.4 V
- beyond_coarse_GMIN.txt: r = 0.9 V, past the end of the sweep (no crossing, must fail)
- twice_coarse_GMIN.txt: r = 0.4 V plus a 20 pA bump at 0.6 V that crosses zero twice more
  (must fail)
- flipped_coarse_1e-15.txt: good_coarse_1e-15 with the point at 0.2 V off its state (split
  -0.096 V, 1.2 uA), as a point left on the metastable branch by gmin stepping (dropped and
  counted)
- dropped_at_crossing_coarse_1e-15.txt: good_coarse_1e-15 with the three points from 0.32 to
  0.40 V, around the crossing, off their state (must fail)

The fine sweeps run from 0.38 to 0.44 V in 10 mV at gmin 1e-15, 1e-14 and 1e-13:

- good_fine_GMIN.txt: r = 0.4 V
- outside_fine_GMIN.txt: r = 0.47 V, past the fine sweep (no crossing, must fail)
- bent_fine_1e-13.txt: good_fine_1e-13 plus 200 pA, so that gmin does not enter linearly (must
  fail the gmin check)
- dropped_at_crossing_fine_1e-15.txt: good_fine_1e-15 with the three points from 0.39 to 0.41 V
  off their state, which leaves fewer than five (must fail)
