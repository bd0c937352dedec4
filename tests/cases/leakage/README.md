These files were written for the pytest tests and are not simulator output. They use the layout
of the leakage bench's files at VDD = 1.98 V, with each file name lacking the `leakage_` prefix.

| File | Contents |
|---|---|
| STATE_wave.txt | `t supply t footer t columns t VGND`, currents in A |
| STATE_array.txt | `t cells_vdd t bitlines`, currents into the cells in A |
| STATE_cells.txt | `cell split_start cell split_end`, split = q - qb, cell = 16 column + row |
| STATE_nets.txt | LAT, PRE_N, RPRE_N, WEN, STROBE and the sum of Q at the end |
| gmin.txt | VGND of the sleep operating point with gmin cut ten times |

Awake, the supply carries 3 uA, the columns 2000 nA, the footer 1000 nA, the cells' VDD pins
1200 nA and the bitlines 300 nA, after start-up transients that end at 5 ns. Asleep, the supply
carries 1.5 uA, the footer 50 nA, the bitlines 100 nA, and the cells' VDD current and the column
current ramp across the 10 to 50 ns window with means of 350 and 950 nA. VGND ramps from 139.5
to 140.5 mV across the window, and the gmin file holds 141 mV against the 140 mV at the start.
The cells hold the checkerboard, split by 1.8 V awake and 1.7 V asleep. RPRE_N differs by 2 mV
between the states.
