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

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | A rising edge starts an access |
| EN | in | Access enable, taken at the rising edge |
| WE | in | 1 writes and 0 reads, taken at the rising edge |
| A0..A3 | in | Row address, taken at the rising edge |
| D0..D15 | in | Write data, taken at the rising edge |
| Q0..Q15 | out | Read data, which changes once a read, one register delay after the sense instant, and holds until the next read |
| SLEEP | in | 1 turns the footer off and holds the array in retention |
| VDD, VSS | supply | 1.62 to 1.98 V |

The SPICE port order of `bocrin_sram256` is `CLK EN WE A0..A3 D0..D15 Q0..Q15 SLEEP VDD VSS`.
Every input (EN, WE, A0 to A3, D0 to D15 and SLEEP) is taken by a latch that is open while the
precharge is on and closes after the rising edge of CLK, up to 0.7 ns after it at ss_cold under the
150 mV bounce of VDD and ground (a run of the column bench on commit 9276906, in the design failure
notes). An input must stay stable until then. Inputs launched by flip-flops on the macro's own
clock move sooner and fail there, because a read then becomes a write of the addressed row. Inputs
launched from the falling edge of CLK meet this hold by a wide margin. The benches move every input
0.5 ns after the rising edge on a 20 ns period, which holds without bounce. No setup time has been
characterised.

## Results

Column 15 is the drawn column, simulated from its extraction (capacitance only), and the wire
loads of the other 15 columns come from the same extraction. Every other block is a schematic.
The figures below come from the CI run of 2026-12-27 on a clean clone (`.ci/run` with `CI=true`
and an empty HOME, commit eed8f01, 46 min), every row at every corner of its rows and 24
mismatch samples where the row asks for them.

| Row | Limit | Worst figure | Corner of the worst | Other corners |
|---|---|---|---|---|
| function_typical | at least 512 bits | 512 bits | tt | |
| function | at least 128 bits | 128 bits | all five | |
| access | at most 5 ns | 2.803 ns | ss_cold | from 1.522 ns |
| bounce_margin | at least 150 mV | 510.2 mV | fs_hot | up to 731.8 mV, bounce edges ending at the unbounced sense instant |
| bounce_read | at least 64 bits | 64 bits | all five | |
| write_trip | at least 200 mV, mean minus 3 sigma | 543.3 mV | sf_hot | |
| hold_svnm | at least 80 mV, mean minus 3 sigma | 452.2 mV | sf_hot | tt 553.3, ss_cold 460.4, ff_hot 614.7, fs_hot 650.4 |
| hold_free_svnm (own row) | at least 80 mV | 740.4 mV | ss_cold | up to 1218.3 mV |
| hold_sinm (stretch) | at least 20 uA | 146.0 uA | tt | |
| wake_time | at most 10 ns | 0.153 ns | ss_cold | from 0 |
| wake_read | at least 32 bits | 32 bits | all five | |
| retention | at least 512 bits | 512 bits | all five | |
| sleep_leakage | at most 35 % | 31.2 % | ff_hot | |
| sleep_current (stretch) | at most 2 uA | 0.125 uA | ff_hot | with every input and Q low |
| supply_current | at most 100 uA | 88.3 uA | tt | |
| sleep_entry_read (own row) | at least 32 bits | 32 bits | ff_hot, fs_hot | |
| sleep_entry_vgnd (own row) | at most 80 mV | 39.4 mV | ff_hot | fs_hot 28.3 |
| decoder_select (own row) | at least 32 word lines | 32 word lines | all five | |
| column_bounce_margin (drawn column) | at least 150 mV, mean minus 3 sigma | 596.9 mV | tt, 24 samples | |
| column_timer_ratio (own row) | at least 1.5 | 4.19 | tt, worst of 24 samples | |
| model_access | at most 15 % | 3.08 % | ff_hot | from 0.16 % |
| model_bounce_margin (own row) | at least 150 mV | 504.8 mV | fs_hot | up to 704.3 mV |
| model_timer_ratio (own row) | at least 1.5 | 4.00 | ff_hot | up to 5.58 |

The bounce benches end each 1 ns bounce edge at the sense instant of an unbounced read, and their
margins hold for that placement. Under the droop the strobe timer runs slow and a read senses
later, so a release edge that comes later than the bench places it leaves less margin. In runs of
the whole macro at fs_hot with column 15 extracted, a read of 0 of row 15 after a drooped
precharge with 15 ones in the column sensed 3.17 ns after the clock edge against 2.14 ns
unbounced, and kept 489 mV with the release edge placed as the bench places it and down to 445 mV
with it starting 2.0 ns after the clock edge. No read failed and the 150 mV limit held at every
placement that was tried.

The column configuration runs its 24 mismatch samples at the typical corner only, and the macro's
bounce_margin row holds the same margin at every corner with this column extracted as the macro's
column 15. A run of the column bench with 24 samples at fs_hot, where the read stack is slowest
against the timer, gave 450.7 mV and a timer ratio of 4.10 (`signoff sim signoff/column.toml
column_bounce --corner fs_hot --samples 24`, commit 3fd8cfb). The column bench stands for the other
15 columns with one schematic column that carries the extracted wiring, its currents taken 15
times; the design review, in its section on CI time, sets its margin beside the macro bounce
bench's at every corner. In the CI run named above the model's planted fault, the WRL driver of
row 15 at a tenth of its pull-up width, was caught by the model_bounce_margin row (-792, -862 and
-861 mV at tt, ss_cold and sf_hot, 4 mV at ff_hot), and the planted decoder fault by the
decoder_select row, whose bench drives every address of the decoder alone with a write and a read
phase (28 of 32 word lines at every corner), and the planted layout fault by LVS.

The drawn column is 6.62 um wide and 28.2 um tall, with a 6.62 um by 1.085 um bitcell. It
passes DRC in KLayout and Magic and LVS in netgen. The sign-off's DRC passed a layout that broke
the kit's psd.5a (0.125 um of psdm round p diffusion and tap); tests/test_layout.py checks psd.5a
and nsd.5a, its nsdm twin, on the drawn column.

![Drawn farthest column](doc/plots/column_layout.png)

The supply current is the macro's alone: the Q-load flip-flops have their own supply. By block,
the power bench at tt in the same CI run puts 1.56 pJ a cycle into the control, 0.84 pJ into the
16 columns (array, bitlines, BRL and sense), 0.51 pJ into the data latches and output registers
with their Q loads, 0.27 pJ into the decoder and nothing measurable into the footer.

Every pull-up that is off in sleep in the control block, the data latches, the output registers
and the Q drivers is a pfet_01v8_hvt device, and the pull-ups on the read path are widened for
its drive at ss_cold. That brought the sleep current at ff_hot with every input and Q low from
20.3 uA to 0.125 uA, and the access time at ss_cold from 2.65 ns to 2.80 ns. With Q holding ones
the output registers' slave input gates, which are not hvt, leak more, and the leakage bench does
not measure that state.

The sleep leakage share counts everything that the column supply draws in both states: the cells,
their bitlines, and the precharges, keepers, senses and write drivers, with the data latches and
registers moved to the macro supply. Most of the sleep share is junction leakage into the
substrate (25.6 of 27.3 nA at ff_hot), which the raised VGND does not cut.

The hold N-curve of the hold_svnm row is the held curve: a DC sweep of the swept cell alone with
its VGND pin held at the level where the whole array settles for the same corner and sample. That
level comes from a root search on operating points of the whole array with VGND held, each taken
to zero gmin, in ngspice's pipe mode: the logarithm of the array's current over the footer's is
nearly straight in the level, so two to seven trials found it in the CI run named above. The free
curve (hold_free_svnm) puts the same cell on the whole array's VGND left free, without
mismatch. Its margin is larger, because the swept cell's own crowbar current lifts the free VGND
by up to 930 mV. The runs at the crossings outside the sign-off corners are in doc/crossings.rst.

The wake bench holds VGND through its sleep operating point at the array's settled level with
gmin taken to 1e-16, which it finds with the same search on the hold bench's array deck: in sleep
the column precharges hold every bitline at VDD, so the array alone sets the level. In the CI run
named above VGND then moved at most 0.93 mV from it while asleep at ss_cold and at most 2.77 mV at
any corner (ff_hot).

The write N-curve bench sweeps each storage node on a 40 mV grid and fills in the 5 mV grid only
around sign changes and current minima and wherever the current is below 1 uA, so its figures
come from the same points as a full 5 mV sweep.

The read model (doc/model.rst) predicts the farthest column's read from block decks run at the
corner: the BRL discharge through the characterised read current, keeper and VGND, the word
line's rise, the phase and strobe-timer delays against the supply, and the margin under bounce,
with the spread of the sense and hold margins from each device's mismatch. Its access time lies
within 3.1 % of the transistors' at every corner (model_access), and its own rows hold its BRL
margin under the 150 mV bounce and its timer ratio. Its planted fault, the WRL driver of row 15
at a tenth of its pull-up width, fails the model's margin row. `make ber` sweeps the model's
bit-error rate against the bounce amplitude.

The sequencer and its flow and the datasheet are not built yet, and their rows are listed in
`signoff/pending`.

## Known issues

None outside the rows in `signoff/pending`. A kit rule or project limit that a check outside the
sign-off finds broken is listed here by its check's name, with its figure.

## Use

Two commands do all set-up, on a machine with ngspice, the sky130A kit under `PDK_ROOT`
(default `/opt/pdk`) and `signoff` on the PATH:

    make sim     # builds the Python environment, runs rw_full at tt and prints its figures
    make test    # pytest, then signoff run on the macro and on the drawn column

`make test` took 46 min 13 s in the CI run named above, on this machine's eight cores: the macro on
seven and the drawn column on the eighth. The CI run of 2026-12-27 on commit 62c0d7a gave the same
worst figure and range for every row in 29 min 34 s, and the CI run of commit 981d9e1, with the
drawn column's bottom ptap 10 nm narrower, gave them again in 59 min 51 s, every bench taking 1.7
to 2.4 times the CPU minutes of the run before, and the CI run of commit e29a623 in 63 min 52 s.
The design review gives the CPU minutes and peak memory of each bench.

`make bench BENCH=access CORNER=ss_cold` runs one bench at one corner, `make block
DECK=benches/blocks/control.sp CORNER=tt` one block deck, and `make tables` the gm/ID, leakage
and delay tables that the device sizes cite. `make ber` sweeps the read model's bit-error rate
against the bounce amplitude at every corner, runs the drawn column's bench beside it at tt and
fs_hot, and writes build/ber/ber.md and doc/plots/ber.png (about 15 to 25 minutes on five cores).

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
| bocrin/ | Python: sizing tables, the hold bench driver, the N-curve, access-time, BRL-margin, read-data, wake and leakage figures of the benches, and the read model with its bench |
| tests/ | pytest tests and their self-written cases |
| layout/ | `column.py`, the gdstk script of the drawn farthest column (`make layout` writes build/gds/), and the script of its plot |
| signoff/ | The sign-off configurations of the macro and of the drawn column, the project's copies of the locked limits, and the pending list |
| doc/ | Design review table, failure notes and plots |
