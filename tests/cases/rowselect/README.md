These waveforms are written by make_cases.py beside them (python3 make_cases.py). Each case is a
pair of wrdata files, NAME_wl.txt and NAME_wrl.txt, with 16 rows in 10 ns address slots.
