# ATALUM

ATALUM is one column readout channel for a 3T-pixel image sensor on IHP SG13G2. It samples
the column line twice (signal level, then reset level after a hard reset) and turns the
difference into an output voltage with a two-segment transfer. The knee is a backward-Euler
positive concave switched-capacitor conductance: a comparator decides whether the output
has passed the knee level, a latch holds the decision, and the knee phase then connects a
precharged capacitor of three times the feedback capacitance across the amplifier. Every
device is sg13_hv and every capacitor a cap_cmim. Every block (the switched-capacitor core
sccore, the pixel, the column sink with the channel's own 4 pF on the column, and the level
shifter) is drawn with KLayout from the kit's PCells, and every bench simulates the
extracted netlists. The column line keeps an estimated load, because it runs through the
pixel array. A phase sequencer
in the kit's 1.2 V standard cells makes the phases, one level shifter a phase raises them
to VDD, and a real-number model of the channel serves the sequencer's bench and the long
records. The datasheet (`doc/datasheet.rst`) is the IP's reference.

```
 photodiode   +-------+  COL  +-----------------------------------------------+
 (bench) --PD-| pixel |---+---| sccore                                        |
              +-------+   |   |  Cs --+-- INN  +-----+                        |
              +-------+   |   |  (SH) |        | ota |--+----------------- VOUT --> 2 pF
              |colbias|---+   |       +--Cf----|     |  |                     |
              +-------+       |       +--Ck--KEN      |  +--[comparator]-- KFLAG
                              |  VCM -------- INP      |     vs VKNL / VKNH   |
                              |  AZ TR SH STB KN RNG   +---------------------+|
                              +-----------------------------------------------+
```

| Range (RNG) | G1 | G2 | Knee E at the column | Output full scale |
|---|---|---|---|---|
| L (low) | 4 | 1 | 0.25 V | 1.75 V (2.35 V down to 0.60 V) |
| H (high) | 2 | 0.5 | 0.40 V | 1.10 V (2.35 V down to 1.25 V) |

## Results

Worst figure of each row over the three locked corners (tt, ss_cold at 3.0 V and -20 C,
ff_hot at 3.6 V and 85 C) and both ranges, from the run of `.ci/run` on a clean clone of
commit a0492ea with an empty HOME, which took 14.8 min of wall time and 65.1 min of user and
system CPU on eight cores, with 26.4 s for the reference deck (records, CPU by bench with
every block drawn). `signoff run` gave SIGNOFF PASS on each configuration: `atalum.toml`
(spec check 769 s, four planted faults caught), `sccore.toml` (two planted faults caught
by LVS), and `pixel.toml`, `colbias.toml` and `lshift.toml`; `make check` took 863 s. The
runs of commits 67969d3, 5a047a3, c2faa45 and cc1897e gave the same figures.
Every row simulates every block from its extracted layout, the kit's inverters from the
kit's own. The noise figures are estimates from .noise plus the kT/C of each sampling
event. The model's figures come from the model with parameters from block simulations at
the same corner.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| function_typical | channel error at most 1 % of full scale at tt | 0.61 % | tt, range L | channel bench, sequencer through d_cosim and lshift |
| function | channel error at most 1 % at every corner | 0.66 % | ff_hot, range L | channel bench, sequencer through d_cosim and lshift |
| transfer_error | at most 1 % of full scale | 0.51 % | tt, range L | transfer bench |
| knee_placement | within 30 mV at the column, mean and 3 sigma | 5.9 mV | tt, range H, 30 samples | knee bench |
| knee_hysteresis | at most 5 mV at the column | 0 mV (both knees in one 0.156 mV code) | every corner and range | hysteresis bench |
| settling | to 0.1 % within 5 us of the column step | 3.42 us | ss_cold, range H | settle bench |
| phase_margin | at least 55 degrees | 69.3 degrees | ff_hot, range H, knee engaged, hold | loop bench, double injection |
| readout_noise | at most 500 uV rms, range L, estimate | 217 uV | ff_hot | noise bench, AZ event as the charge through the auto-zero switch |
| pd_reset_noise | reported apart | 569 uV at tt, 627 uV at ff_hot | tt to ff_hot | noise bench, kT/C estimate |
| supply_current | at most 60 uA at tt | 34.0 uA | tt | supply bench |
| model_agreement | model within 1 % of the transistors | 0.18 % | ss_cold, range L | model bench |
| dynamic_range_h | 72 dB, stretch | 72.8 dB (228 uV) | ff_hot | model bench, range H noise estimate |
| logic_bench | no failure | 0 | 8 rows | logic bench, sequencer around the model |
| logic_reset | no unknown output after reset | 0 | RTL and gates | reset bench, Icarus |
| flow_violations | no routing violation | 0 | | stock OpenROAD flow |
| setup_slack_slow, hold_slack_slow | at least 0 ns | 78.54 ns, 0.41 ns | slow Liberty, 5 % derate | flow bench |
| setup_slack_fast, hold_slack_fast | at least 0 ns | 79.29 ns, 0.14 ns | fast Liberty, 5 % derate | flow bench |
| shifted_phase_gaps (the project's own) | at least 80 ns | 96.3 ns | ss_cold | lshift bench |
| standby_current_typical (own) | at most 0.1 uA at tt | 2.6 nA | tt | standby bench, 6 to 12 us into power-down |
| standby_current (own) | at most 1 uA | 43.6 nA | ff_hot | standby bench |
| wake_error (own) | first row after a wake within 1 % of full scale | 0.66 % | ff_hot, range L | channel bench, full-scale first row |
| linear_error (own) | KNEE low, within 1 % of 1.75 V, KFLAG low | 0.48 % | ff_hot, range L | transfer bench, three linear rows |
| pixel_swing (own, `pixel.toml`) | follower within 5 % of its gain over at least 1 V of column swing | 1.41 V | ss_cold | pixel bench, the extracted pixel alone |
| sink_current_at_0v4 (own, `colbias.toml`) | sink's current at a 0.4 V column within 1 % | 0.84 % | ff_hot | compliance bench, the extracted sink alone |
| shifter_delay (own, `lshift.toml`) | at most 10 ns from IN to OUT or OUTB | 4.38 ns | ss_cold | shifter bench, the extracted shifter alone |

Every drawn block passes the kit's DRC with no error and matches its schematic in LVS, and
the project's own check finds no N+ area more than 20 um from a substrate tie and no
wide-metal spacing below its rule. The areas are 62,629 um2 for the core, 8,663 um2 for the
column sink with its three capacitors, 299 um2 for a level shifter and 26 um2 for a pixel at
a 5.1 um pitch (datasheet, Layout; an image of each block is in `doc/layout_*.png`). The
four planted faults of the channel are caught: a column sink bottom ten times too wide, one
ten times too short, a knee phase that opens inside the strobe, and a power-down hold on the
sink's gate line wired to VDD, each sink fault in the sink's schematic and layout script
alike. So are the two of the core's layout, a bottom plate without its via and a Cs unit
whose top plate floats. `signoff/pending`, which CI prints, is empty.

## Build and test

```
make
make check
```

`make` draws every block (`build/layout/*.gds`), runs the whole channel and the core's
transfer bench at tt on the extracted blocks, and draws the transfer plot
`build/doc/transfer.png`. It installs gnuplot (Debian's gnuplot-nox) and KLayout's Python
module where they are missing. `make check` runs what CI runs: the measurement tests, the
layouts, the project's own check of rules LU.b and the wide-metal spacing on each, then
`signoff run` on each configuration in `signoff/`, then prints `signoff/pending`.
`.ci/run` first times the frozen reference deck `tests/cases/reference.sp` (the core's
transfer rows at tt on its schematic, never changed), and prints its CPU time beside the
user and system CPU of the whole run, so that a run can be scaled to another machine.
`make check` runs signoff with one worker for every two cores (two at the least).

| Target | Runs |
|---|---|
| `make layout` | `build/layout/BLOCK.gds` for sccore, pixel, colbias and lshift, each from `layout/BLOCK.py` |
| `make plots` | the datasheet's plots from the run folders of one signoff run (`SPEC=build/signoff/atalum/spec`), copied into `doc/` |
| `make blocks` | the block decks in `benches/blocks/` at one corner (`CORNER=tt`) |
| `make crossings` | the corner crossings outside CI, recorded in `doc/records.rst` |
| `make costs` | the column step's settling and the column sink's start-up at the three corners, recorded in `doc/records.rst` |
| `make mismatch` | the mismatch transfer next to the knee outside CI, recorded in `doc/records.rst` |
| `make schematic` | the core's benches on the schematic at every corner, for the datasheet |
| `make lshift-worst` | the level shifter's gap bench at its own worst case (ss, 3.6 V, -20 C, VDDL 1.08 V) |
| `make model-transfer`, `make model-dr` | a 1,000-point transfer in each range and the range H noise histogram on the model, with parameters from the model bench at tt |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failed item stands in `signoff/pending`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off, installed on the machine |
| ngspice (45) | every bench |
| IHP SG13G2 kit under `PDK_ROOT` | sg13_hv devices, cap_cmim, cparasitic, ngspice models |
| tclsh 8.6 with tcltest | measurements and their tests |
| make | the targets above |
| KLayout's Python module (`PYTHON_EXE`) | the layout, its rule check and its image |
| gnuplot | the transfer plot of `make` and the datasheet's plots |
| Icarus Verilog (13) with ngspice's `ivlng` | the sequencer in ngspice through d_cosim, the model, the logic bench and the reset test |
| Yosys (with read_slang) | the reset test's gate-level netlist, and synthesis in the stock flow |
| OpenROAD and the stock flow under `FLOW_HOME` | the sequencer's place and route and its timing |

## Ports

| Port | Kind | Value |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| PD | photodiode node | bench photodiode and photocurrent |
| RSTB, SEL, SH, AZ, TR, STB, KN, RNG | digital in, VDD level | timing below, RNG high for range H |
| PWDN | digital in, VDD level | high for power-down: bias mirrors off, KFLAG low, VOUT undriven |
| IBN, IBA, IBC | bias current in | 1 uA each |
| VCM | reference | 1.0 V, amplifier input level |
| VREF | reference | 2.35 V, output start level |
| VKNL, VKNH | reference | 1.35 V and 1.55 V, knee level at the output in range L and H |
| COL | analog | column line |
| VOUT | analog out | to the next stage, 2 pF |
| KFLAG | digital out | high when the knee was engaged |

## Modes

The sequencer takes KNEE and SLEEP where a row starts, as it takes RANGE. A row with KNEE low
is a linear readout: STB and KN stay low, KFLAG stays low and the transfer is G1 alone, with
a full scale of 1.75 V at the output in both ranges (VREF down to 0.60 V). While SLEEP is
high no row starts and PWDN is high, and the array's bias currents are off. PWDN is high out
of reset and changes only between rows. Every exit from power-down starts a wake of 150
clocks (15 us), during which START is ignored.

## Timing

A row takes 20 us, made by the sequencer from a 10 MHz clock. Phases that share a capacitor
plate are at least 100 ns apart, across the row boundary too.

| Signal | On (us) | Off (us) |
|---|---|---|
| SEL | 0 | 20.0 |
| AZ | 0.1 | 4.0 |
| SH | 0.1 | 12.0 |
| TR | 4.1 | 19.9 |
| RSTB (low) | 4.2 | 5.4 |
| STB | 6.4 | 6.8 |
| KN | 7.0 | 19.9 |
| output valid | 12.5 | 19.8 |

The column steps when RSTB falls, so settling is counted from 4.2 us. RNG must be stable
from the start of AZ to the end of TR, and the sequencer changes it only where a row
starts.

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file: pixel, colbias, caparray, switches, ota, comparator, sccore, lshift, atalum |
| `logic/` | the phase sequencer, and its stock-flow configuration and constraints in `logic/flow/` |
| `model/` | the channel's real-number model |
| `benches/` | the signed-off benches, their measurements in `benches/post/`, shared sources in `benches/lib/`, the noise bench's two decks in `benches/noise/`, the channel bench's deck in `benches/channel/`, the drawn blocks' own benches in `benches/drawn/` |
| `benches/blocks/` | block decks of the first cut and their configuration |
| `benches/crossings/`, `benches/mismatch/`, `benches/costs/` | configurations and decks of the records outside CI |
| `layout/` | a layout script for each drawn block (the core's own blocks one file each), and the rule check |
| `signoff/` | the configurations (the channel, and each drawn block), the locked limits, the pending list, and in `signoff/blocks/` a copy of the lock's corners that the blocks' own configurations share |
| `tests/` | tests of the measurement code, the model's equations and the rule check, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, records, plot generators |
