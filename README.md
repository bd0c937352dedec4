# Bocrin

Bocrin is a 256-bit synchronous SRAM hard macro for SKY130 with a retention sleep mode and a
defined wake-up. It is meant for automotive and industrial microcontrollers, where it sits beside
switching logic. The array is 16 rows of one 16-bit word, built from isolated-read 8T cells: a 6T
latch with a two-transistor read stack onto its own read bitline (BRL), so a read never disturbs
the stored data. The whole array sits on a virtual ground (VGND). While the macro is awake an NMOS
footer ties VGND to VSS. In sleep the footer turns off and VGND rises until a diode-connected
clamp holds it, which cuts the leakage of every array NMOS while the cells keep their data.

The macro is designed at transistor level in hand-written ngspice netlists on the sky130A kit.

```
            CLK EN WE A0..A3 SLEEP                 D0..D15          Q0..Q15
                 |                                    |                 ^
     +-----------v-----------+   LAT PRE_N RPRE_N WEN STROBE            |
     |    bocrin_control     |--------------------------------+         |
     | clock buffer, latches |                                |         |
     | phases, strobe timer  |   +----------------------------v---------+-------+
     +-----------+-----------+   | 16 x bocrin_column (column 15 is             |
           AL0..3|WPH RPH        |      bocrin_column_far, the farthest)        |
     +-----------v-----------+   |  16 bitcells, BL/BLB precharge, data latch,  |
     |    bocrin_decoder     |==>|  write drivers, BRL precharge, half-keeper,  |
     | predecode, row gates, |WL |  skewed-inverter sense, output register      |
     | WL and WRL drivers    |WRL+----------------------+-----------------------+
     +-----------------------+                          | VGND
                                              +---------v---------+
                                     SLEEP -->|   bocrin_footer   |--> VSS
                                              | footer and clamp  |
                                              +-------------------+
```

## Results

The figures below come from the CI run of 2026-12-25 on a clean clone (`.ci/run` with `CI=true`
and an empty HOME, commit 7b626b5, 77 min 39 s), every row at every corner of its rows and 24
mismatch samples where the row asks for them. That run ended in SIGNOFF FAIL for one reason only:
one hold N-curve sample at ss_cold gave no figure (see the failure notes). The bench was mended
afterwards, and the hold_svnm figures come from runs of the mended bench with 24 samples at each
corner (`signoff sim signoff/bocrin.toml hold_ncurve --corner C --samples 24`, 2026-12-26),
which gave a figure for every sample. Every block is a first-cut schematic with estimated wire loads, so no figure here is
after extraction.

| Row | Limit | Worst figure | Corner of the worst | Other corners |
|---|---|---|---|---|
| function_typical | at least 512 bits | 512 bits | tt | |
| function | at least 128 bits | 128 bits | all five | |
| access | at most 5 ns | 2.43 ns | ss_cold | tt 1.60, ff_hot 1.27, fs_hot 2.11, sf_hot 1.85 |
| bounce_margin | at least 150 mV | 423.2 mV | fs_hot | tt 698.5, ss_cold 667.2, ff_hot 577.9, sf_hot 559.4 |
| bounce_read | at least 64 bits | 64 bits | all five | |
| write_trip | at least 200 mV, mean minus 3 sigma | 490 mV | sf_hot | tt 659, ss_cold 611, ff_hot 652, fs_hot 721 |
| hold_svnm | at least 80 mV, mean minus 3 sigma | 460.2 mV | ss_cold | tt 554.1, ff_hot 627.5, fs_hot 653.6, sf_hot 471.1 |
| hold_sinm (stretch) | at least 20 uA | 146.5 uA | tt | |
| wake_time | at most 10 ns | 0.15 ns | ss_cold | tt 0.09, ff_hot 0.05, fs_hot 0, sf_hot 0.07 |
| wake_read | at least 32 bits | 16 bits, missed (bench fault) | ss_cold | 32 at the other four |
| retention | at least 512 bits | 256 bits, missed (bench fault) | ss_cold | 512 at the other four |
| sleep_leakage | at most 35 % | 22.4 % | ff_hot | |
| sleep_current (stretch) | at most 2 uA | 26.4 uA, missed | ff_hot | |
| supply_current | at most 100 uA | 106.8 uA, missed | tt | |
| sleep_entry_read (own row) | at least 32 bits | 32 bits | ff_hot, fs_hot | |
| sleep_entry_vgnd (own row) | at most 80 mV | 53.7 mV | ff_hot | fs_hot 32.1 |

A wake time of zero means that VGND was already within 50 mV of ground when the footer turned
on, because junction leakage holds it there in sleep at fs_hot.

The hold N-curve is the held curve: a DC sweep of the swept cell alone with its VGND pin held at
the level where the whole array settles in sleep for the same corner and sample. That level comes
from DC sweeps of the array with VGND held, taken to zero gmin (410.6 mV at ss_cold and 284.6 mV
at tt without mismatch). The mismatch of the minimum-size clamp spreads it widely: from 244 to
425 mV over the 24 samples at tt and from 366 to 470 mV over 23 at ss_cold in the CI run. A run
takes 77 to 151 s of ngspice CPU time there, and the 120 runs took about 40 of the 78 minutes.

The supply current is the macro's alone: the Q-load flip-flops have their own supply. By block,
the power bench at tt puts 1.43 pJ a cycle into the control, 1.42 pJ into the 16 columns (array,
bitlines, BRL and sense), 0.81 pJ into the data latches and output registers with their Q loads,
0.20 pJ into the decoder and nothing measurable into the footer.

The sleep array leakage is taken as the current that the array sends into VGND, from the awake
footer current less the fall in column supply current between the awake and the sleep state. At
ff_hot most of it leaves VGND through the array's own n+ diffusions into the substrate rather
than through the footer and clamp, which would have read 1.3 %. Counted from VDD on a deck of the
array and footer alone (`make block DECK=benches/blocks/footer_sleep.sp CORNER=ff_hot`), the share
is 34.7 %, just inside the limit.

The model, the sequencer and its flow, the drawn column and the datasheet are not built yet, and
their rows are listed in `signoff/pending`.

## Use

Two commands do all set-up, on a machine with ngspice, the sky130A kit under `PDK_ROOT`
(default `/opt/pdk`) and `signoff` on the PATH:

    make sim     # builds the Python environment, runs rw_full at tt and prints its figures
    make test    # pytest, then signoff run on each configuration in signoff/

`make bench BENCH=access CORNER=ss_cold` runs one bench at one corner, `make block
DECK=benches/blocks/control.sp CORNER=tt` one block deck, and `make tables` the gm/ID, leakage
and delay tables that the device sizes cite.

The project needs `signoff`, the sign-off tool installed on this machine. It runs every bench of
`signoff/bocrin.toml` at the corners and mismatch samples of the specification and holds each
figure to its limit. Only a run whose last line reads SIGNOFF PASS is signed off. Until then the
run ends in SIGNOFF OPEN and every item that is not met is listed, with its figure and reason, in
`signoff/pending`, which `.ci/run` prints.

## Repository

| Folder | Contents |
|---|---|
| cells/ | One subcircuit a block; `bocrin_sram256.spice` is typed out by `cells/make_sram256.py` |
| benches/ | The ngspice decks of the macro benches, `stimulus.py` and the stimulus it writes in `benches/stim/`, and block decks in `benches/blocks/` |
| bocrin/ | Python: sizing tables, the hold bench driver, and the N-curve, access-time, BRL-margin, read-data, wake and leakage figures of the benches |
| tests/ | pytest tests and their self-written cases |
| signoff/ | The sign-off configuration, the project's copy of the locked limits, and the pending list |
| doc/ | Design review table, failure notes and plots |
