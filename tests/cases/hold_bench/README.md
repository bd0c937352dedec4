Self-written sweep files of the hold array deck for tests/test_hold.py, in the form that
benches/hold_array.sp writes with wrdata: VGND, the array's net current into VGND, VGND, the
weakest cell's signed split. They were computed by a short NumPy script from made-up curves, not
by a simulation. The current is 3 pA (exp((r - V) / 80 mV) - 1), which crosses zero at r; the
coarse sweeps run from 0 to 0.6 V in 20 mV, the fine ones from 0.38 to 0.40 V in 4 mV, and the
split is 1.62 - 1.5 V unless said otherwise.

- good_coarse.txt, good_fine_1e-16.txt: r = 0.3913 V
- good_fine_1e-17.txt: r = 0.3925 V (1.2 mV shift)
- shifted_fine_1e-17.txt: r = 0.3990 V (7.7 mV shift, must fail)
- outside_fine_1e-17.txt: r = 0.41 V, past the fine bracket (no crossing, must fail)
- beyond_coarse.txt: r = 0.9 V, past the end of the coarse sweep (no crossing, must fail)
- twice_coarse.txt: r = 0.3913 V plus a 20 pA bump at 0.5 V that crosses zero twice more
  (must fail)
- flipped_coarse.txt: r = 0.3913 V with one cell flipped at 0.2 V (must fail)
