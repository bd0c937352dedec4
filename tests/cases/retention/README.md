These files were written for the pytest tests by make_cases.py in this folder (run it from the project's root) and are not simulator output. They follow the layout of the files that bocrin.retention has ngspice write, at VDD = 1.8 V.

| Files | Contents |
|---|---|
| level_TAG_GMIN.txt | `v one v zero v footer v split_one v split_zero` of a held level sweep from 200 mV to 400 mV in 5 mV steps |
| hold_NODE_MODE.txt | `v iin` of a swept-cell sweep from -0.1 V to 1.9 V in 10 mV steps |
| hold_NODE_MODE_window.txt | `v iin` of the fine sweep, 6 mV either side of the coarse sweep's C crossing in 0.2 mV steps |

In known/ each cell's current is 1.5e-14 A exp((c - V) / 80 mV), 4/3 of it for the cell storing 1 and 2/3 for the cell storing 0, less gmin times 500 V. The footer takes 3.84e-12 A exp((V - c) / 80 mV) plus gmin times 2000 V. The array's current of 128 cells of each state therefore equals the footer's at V = c at zero gmin, with c = 301.3 mV for the nominal sweeps, 308.5 mV with the clamp shifted and 301.6 mV with the footer shifted. Both cells are split by 1.79 V - V.

Each swept-cell curve is the cubic 40 uA/V^3 (V - a)(V - c)(V - 1.8), with a at the level (311.3 mV for the raised mode). Its C crossing c, for Q and QB in mV, is 921.3 and 926.3 in the nominal mode (held), and otherwise: xpu0 921.17 and 930.2, xpu1 925.2 and 926.3, xpd0 921.3 and 920.2, xpd1 927.4 and 926.3, xpg0 and xpg1 as held, raised 928.3 and 933.3.

lost/level_nominal_1e-15.txt is the nominal sweep with the cell storing 0 flipped (split -1.2 V) from 280 mV to 330 mV. In monostable/, hold_qb_held.txt and hold_qb_xpg1.txt are a cell that has lost one state, 40 uA/V^3 (V - 1.78)((V - 0.9)^2 + 0.05), whose only crossing rises at 1.78 V.
doubled.spice is the bitcell with its second pull-up named XPU0 as well.
