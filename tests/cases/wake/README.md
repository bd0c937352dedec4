These files were written for the pytest tests and are not simulator output. They hold one sleep
cycle in the layout of the wake bench's files at VDD = 1.8 V, polarity 1 (the checkerboard).

| File | Contents |
|---|---|
| cycle_wave.txt | `t SLEEP t VGND t gate t Q0 ... t Q15` |
| cycle_cells.txt | `cell q cell qb` at the end of the run, cell = 16 column + row |
| cycle_levels.txt | VGND of the sleep operating point at gmin 1e-16 (0.299 V) and 1e-15 (0.3 V) |

SLEEP falls through VDD/2 at 20.1 ns and the footer gate rises through it at 21.2 ns. VGND rises
by 2 mV at 12 ns, by 20 mV at 20.5 ns, after SLEEP has fallen, and falls from 0.3 V at 21.2 ns to
0 V at 24.2 ns, crossing 50 mV at 23.7 ns. At 40 ns Q holds row 15 of the checkerboard except Q3,
which sits at 0.9 V. Cell 17 (column 1, row 1) is flipped, and cell 40 (column 2, row 8) holds its
0 with the nodes only 0.6 V apart.
