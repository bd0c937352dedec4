These waveforms are written by make_cases.py beside them (python3 make_cases.py) for the pytest
tests and are not simulator output. Every vector is made of straight ramps whose corners all lie
on the file's time grid, so each crossing falls exactly where the table puts it.

| File | Layout | Content |
|---|---|---|
| timing.txt | benches/model_timing.sp at S = 1.8 V | CLK 0.30, RPH 0.80, WRL15 1.00, STROBE 1.75, Q rising 2.00, Q falling 2.10 ns at 0.9 V |
| timing_no_strobe.txt | as timing.txt | STROBE stays low |
| timing_wrong_q.txt | as timing.txt | the register read as 1 stays low |
| timing_row15_low.txt | as timing.txt | row 15 holds 0 |
| timer_nominal.txt | benches/model_timer.sp at 1.8 V | RPH 0.15, STROBE 1.10 ns |
| timer_shifted.txt | as timer_nominal.txt | STROBE 1.13 ns |
| access.txt | benches/model_access.sp, vdd 1.8 V, local rails 1.78 and 0.04 V | see below |
| access_wrong_q.txt | as access.txt | Q stays high in the read of 0 |
| access_no_strobe.txt | as access.txt | STROBE stays low in the read of 0 |
| access_not_held.txt | as access.txt | row 15 of the drawn column starts at 0 |

In access.txt CLK rises through 0.9 V at 1, 13 and 25 ns. The other nodes swing between the
local rails, whose middle is 0.91 V. In the read of 1, RPH, WRL15 and STROBE cross it at 1.55,
1.70 and 2.45 ns, and Q rises from 2.6 to 2.8 ns, through 0.9 V at 2.6989 ns. BRL has fallen to
VSS by then. In the read of 0 they cross at 25.55, 25.70 and 26.40 ns, Q falls through 0.9 V at
26.7011 ns, and BRL stays at 1.74 V above VSS.
