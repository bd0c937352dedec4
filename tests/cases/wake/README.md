These files were written for the pytest tests and are not simulator output. They hold one sleep
cycle in the layout of the wake bench's files at VDD = 1.8 V, polarity 1 (the checkerboard).

| File | Contents |
|---|---|
| cycle_wave.txt | `t SLEEP t VGND t gate t Q0 ... t Q15` |
| cycle_start.txt | `cell q cell qb` at the start of the run, cell = 16 column + row |
| cycle_cells.txt | `cell q cell qb` at the end of the run |

SLEEP falls through VDD/2 at 20.1 ns and the footer gate rises through it at 21.2 ns. VGND rises
by 2 mV at 12 ns, by 20 mV at 20.5 ns, after SLEEP has fallen, and falls from 0.3 V at 21.2 ns to
0 V at 24.2 ns, crossing 50 mV at 23.7 ns. At 40 ns Q holds row 15 of the checkerboard except Q3,
which sits at 0.9 V. Cell 17 (column 1, row 1) is flipped, and cell 40 (column 2, row 8) holds its
0 with the nodes only 0.6 V apart.

The tests hold VGND at 0.3 V through the operating point. At the start the low node of each
cell sits at VGND and the high node at VDD, except that cell 33 (column 2, row 1) is metastable
with both nodes at 1.05 V, and cell 50 (column 3, row 2) holds its 1 with the nodes 1.0 V apart,
which is two thirds of the cell voltage of 1.5 V.
