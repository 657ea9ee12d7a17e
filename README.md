# jalstimsizer

jalstimsizer sizes analog blocks on the SKY130 open PDK (sky130A). It builds
gm/ID tables of the kit's transistors from its own ngspice sweeps, reads a
block's sizes, renders the transistor netlist from a template, draws the layout
with Magic and hands both to the sign-off command, which re-simulates every
figure in ngspice 45 after extraction and holds it against the block's
specification. The first block is `stim_driver`, a stimulus current driver for
an implant, in `blocks/stim_driver/`.

## 1. Set-up and use

Both commands start from a fresh clone and install what they need into `.venv`.

| Purpose | Command |
|---|---|
| Build the driver's netlist and layout and sign it off | `make signoff` |
| Run the tests | `make test` |

`make test` runs the sizes step's two tests (`tests/test_size.py` and
`tests/test_retarget.py`, each a whole study) in a pytest of their own beside
the rest, and prints their report after the others. Both commands first build
the gm/ID tables (Sect. 4) when they are missing or older than their grid, because the `swap_gmid_axes` fault of the sign-off runs a test
that reads them. `make signoff` then draws the netlist and the layout and ends
in `signoff run signoff/stim_driver.toml`. On a fresh clone with an empty HOME
it took 742 s on six cores of the developers' machine, set-up included, and
ended in `SIGNOFF OPEN`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that
failed is listed in `signoff/pending`, which holds what is still unmet or not
built.

## 2. Tools needed

The machine must provide the items in the table below. Only gnuplot is
installed by the project: `make setup` takes `gnuplot-nox` from Debian when the
machine lacks it, which needs root.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification benches |
| Magic 8.3 | layout drawing, GDS output, extraction |
| netgen, KLayout | LVS and DRC, run by `signoff` |
| ngspice 45 | simulation |
| sky130A under `$PDK_ROOT` | models through `libs.tech/combined/sky130.lib.spice`, Magic technology |
| Python 3.11 | the tool, with the pinned packages of `pyproject.toml` |
| gnuplot | the gm/ID plots |

SciPy is pinned at 1.17.1, the newest release that still installs on Python
3.11.

## 3. Flow

| Step | Command | Writes |
|---|---|---|
| Tables | `jalstimsizer tables` | `build/gmid/DEVICE.pkl` and `build/gmid/index.json` |
| Plots | `jalstimsizer plot` | `build/gmid/plots/*.png` |
| Headroom | `jalstimsizer headroom blocks/stim_driver` | nothing; prints the ladder, pairs and current window of the committed sizes |
| Sizes | `jalstimsizer size blocks/stim_driver` (`make size`) | `blocks/stim_driver/sizes.toml` (committed), `build/size/` |
| Netlist | `jalstimsizer netlist blocks/stim_driver` | `blocks/stim_driver/stim_driver.spice` and `blocks/stim_driver/benches/conditions.spice` (committed) |
| Prediction | `jalstimsizer predict blocks/stim_driver` | `build/prediction/stim_driver.md` |
| Layout | `jalstimsizer layout blocks/stim_driver` | `build/stim_driver/stim_driver.tcl`, `.mag` and `.gds` |
| Sign-off | `signoff run signoff/stim_driver.toml` | `build/signoff/stim_driver/report.json` |
| Deep n-well check | `make check-deep-nwell` | nothing; prints its counts and fails on one |
| Arrays drawing | `make arrays-drawing` | `doc/stim_driver_arrays.svg` (committed) |
| Wiring | `jalstimsizer wiring NETLIST NET OTHER ...` | nothing; prints the capacitance from one net to the others |
| Cascode study | `jalstimsizer cascode blocks/stim_driver` (`make cascode`) | `doc/cascode_study.md` (committed) |
| Crossings and latch edges | `jalstimsizer crossings` (`make crossings`) | `doc/crossings.md` (committed) |
| Pulse train | `jalstimsizer train` (`make train`) | `doc/pulse_train.md` and `doc/pulse_train.csv` (committed) |
| Benchmark | `jalstimsizer benchmark blocks/stim_driver` (`make benchmark`) | `doc/size_benchmark.md` (committed) |
| Study speed | `jalstimsizer speed blocks/stim_driver` (`make benchmark-study`) | `doc/study_speed.md` (committed) |

The sizes step and the last five steps run outside CI; a test runs the sizes
step into a scratch folder and compares its file with the committed one. The
cascode study, crossings and pulse train are characterisation runs. The crossings and
the pulse train run on the extracted netlist that
`signoff extract signoff/stim_driver.toml stim_driver` writes to
`build/extracted/`, and their make targets run that command first when the
file is missing.

The device sizes in `blocks/stim_driver/sizes.toml` are written by the sizes
step (Sect. 12) from the hand sizing in `blocks/stim_driver/start.toml`. The
netlist is generated from them and committed, and a test checks that the
command reproduces it exactly. Each transistor carries the drain and source
diffusion that the kit's device generator draws beside one gate (0.29 um
long), so that a node between two off devices has its junction before
extraction too.

The same step writes `blocks/stim_driver/benches/conditions.spice` from the
block conditions and the specification table, and it is committed and checked
in the same way. It holds IREF and its raised value, the highest VCC, and each
region's VCC, ripple trough and crest and load ends, as `.param` lines for the
netlist and `.csparam` lines for the `.control` part. Every bench deck includes
it and reads these numbers by name, as do the prediction, the cascode study,
the pulse train and the latch edges, so an operating point is changed in
`conditions.toml` alone. The project's own runners read a deck through
`jalstimsizer.benches.deck_text`, which gives the include its absolute path,
because they run the deck in a folder of their own. Sign-off's configuration
takes no references, so `tests/test_config.py` holds each row that copies
another row's limits, or a point of the conditions, to its source.

`jalstimsizer predict` sets the headroom equations beside one ngspice run of
the committed netlist at tt, 5.04 V and 133 kOhm: the node voltages, the
electrode, diode-branch and cascode-bias currents, the VCC current with VST
high and, from a second operating point, with VST low, the output resistance
from an `.ac` run at 10 Hz, and gm/ID of each group of the output branch and
the mirrors. It also reads the tables at ngspice's own nodes, which tells a miss of
the equations from a miss of the tables. `tests/test_prediction.py` holds each
figure within 25 % of ngspice.

## 4. gm/ID tables

The tables are built from the tool's own ngspice sweeps, with sky130A loaded
through `libs.tech/combined/sky130.lib.spice`. The grid is set in
`jalstimsizer/gmid.toml`. Each device family is one ngspice run a corner, in
which every length and body bias of its devices sits in parallel under one
nested DC sweep, VGS inner and VDS outer. The runs are spread over the cores,
one thread and one run folder (`build/gmid/runs/`) each.

The corners are given in the table below.

| Corner | Process | Temperature (C) |
|---|---|---|
| `tt` | tt | 27 |
| `slow_cold` | ss | -25 |
| `fast_hot` | ff | 125 |
| `tt_cold` | tt | -25 |
| `tt_hot` | tt | 125 |
| `slow_hot` | ss | 125 |
| `fast_cold` | ff | -25 |
| `fs_cold` | fs | -25 |
| `sf_cold` | sf | -25 |

The devices and their axes are given in the table below. Every device of a
family shares its voltage axes, and W is the width of the swept device.

| Device | W (um) | L (um) | VGS, VDS (V) | VSB (V) |
|---|---|---|---|---|
| `nfet_g5v0d10v5`, `pfet_g5v0d10v5` | 10 | 0.5 to 16, 11 values | 0 to 5 in 25 mV, 0 to 5 in 0.1 V | 0, 0.25, 0.5, 1, 2 |
| `nfet_g5v0d10v5_w1`, `pfet_g5v0d10v5_w1` | 1 | 0.5, 1 | as above | as above |
| `pfet_g5v0d10v5_w0p42` | 0.42 | 2, 4 | as above | as above |
| `nfet_01v8`, `pfet_01v8` | 5 | 0.15 to 4, 10 values | 0 to 1.8 in 25 mV, 0 to 1.8 in 50 mV | 0, 0.3, 0.6 |
| `pfet_01v8_lvt` | 5 | 0.35 to 8, 8 values | as above | as above |

The three narrow tables sweep the same kit transistors (the grid's
`transistor` key) at the level shifter's own widths. Near threshold the kit's
narrow devices carry two to nine times the current per width of a 10 um one,
and the shifter's latch fights there, so its four groups read these tables
(`Tables.at_width`). Every other group reads the 10 um tables, and the prediction misses of the
narrow ones among them (MBA and the output cascodes) are strict expected
failures of `tests/test_prediction.py` with their rows in `signoff/pending`.

Every voltage is a magnitude, so a p-channel device is swept with its gate,
drain and body mirrored, and ID is positive while the device conducts. Each row
holds ID, gm, gds, gmb, VTH, VDSAT and the gate capacitances cgg, cgs, cgd and
cgb. ngspice reports the intrinsic transcapacitances of BSIM4, so the
capacitances in the table are positive and include the overlap capacitances
(cgg is the intrinsic cgg plus cgso, cgdo and cgbo).

Each device is one pandas table, pickled, and `index.json` is written last with
the grid's checksum. With the narrow tables, the build of commit 9d505c9 with
three jobs on the shared developers' machine wrote 14,958,216 rows in 311 s.
In the clean-clone CI run of commit 281b37c held to two
cores (`taskset -c 0,1`), the sweeps took 68 s and wrote 9,481,458 rows in
692 MB, of which each 5 V device holds 3,946,635 rows in 288 MB. A build first deletes the old tables, so a failed ngspice
run leaves none behind. The plan names parquet files, which need pyarrow, and
pyarrow is not among the project's packages.

`jalstimsizer.lookup.Tables` reads the tables. A lookup names every axis
(`device`, `corner`, `l`, `vgs`, `vds`, `vsb`) and interpolates linearly in
log L and in the voltages, except that ID and gm go geometrically along VSB.
Near threshold one step of body bias divides the current by several times, and
a straight line between the steps read the output cascode's current 46 % high
at the region 1 trough, against 2 % low now. The derived quantities `gm_id`, `id_w` (A/um),
`gm_gds` and `ft` are formed from the interpolated base quantities, so in weak
inversion gm/ID stays exact between VGS points where ID and gm grow together.
`Table.vgs_for` gives the VGS at which gm/ID falls to a target above its
weak-inversion peak. A point outside the grid, an unknown device or corner,
and tables built from another grid are errors.

`jalstimsizer plot` draws gm/ID against ID/W and gm/gds against gm/ID for the
two 5 V devices at `tt`, `slow_cold` and `fast_hot`, with L of 0.5, 1 and 4 um,
VDS of 2.5 V and VSB of 0 V.

## 5. Headroom equations

The headroom equations set the ladder of the driver from the gm/ID tables, the
block conditions in `blocks/stim_driver/conditions.toml`, the specification
table and the ratings of the kit's device documentation (`RATINGS` in
`jalstimsizer/kit.py`): the ladder's depth, its taps as fractions of VCC and
the capacitor sides. The sizes step runs the search and writes the result into
the `[ladder]` table of `sizes.toml`, and `jalstimsizer headroom` prints it for
the committed sizes. A test checks that the committed table is the search's
result. The driver's design code, with these equations, its device groups, the
template's context and the optimiser's variables and constraints, is the one
module `jalstimsizer/designs/stim_driver.py`; a later block adds a module
there and a folder under `blocks/`.

The on-state branch is solved from the tables at each region's trough, value
and crest with the region's top load, and at the highest VCC of 9.63 V, with
IREF raised by 13 %. The solve follows the reference through the self-cascode
NMOS mirrors, the cascode bias pair, the PMOS diode with its cascode and the
output stack of mirror device, cascode and protect device down to the load.
Every other node is bounded by a lowest and a highest voltage in each state:
open electrode (dropout up to VCC), shorted electrode, VST low, and VDD absent.
A node under an off protect device is bounded by the tap less the gate voltage
at which that device passes 1 nA, and a sink leg's drain by the tap plus the
clamp diode at 100 pA. The protect tap swings on an electrode edge by a
bound on the charge it takes when an open electrode falls from VCC, over the
ladder capacitance on both sides of the tap. The output protect device couples
its whole gate capacitance while its source and drain fall together, until its
source sits one threshold above the tap, and then its drain overlap; the
pull-down protect device and the wiring from the tap to the electrode nets
(`tap_wiring` in the conditions, taken from an extraction) couple the whole
fall. The bound leaves out the charge that the ladder diodes give back during
the edge, and reads 0.50 V against a simulated 0.345 V at fast_hot. Every pair
is taken at the tap plus and minus that swing.
Each terminal pair that the stress checker rates (Sect. 6) is taken at its
widest, over the four corners at -25 and 125 C. The search keeps the smallest
depth, then the smallest capacitor, for which every pair holds, with the lowest
PMOS tap at 0.4 VCC or more, an output branch that still delivers 30 uA at the
region 1 top with its protect device's gate on the tap, and a ladder that
draws no more at 9.63 V than the `vcc_idle_current` row leaves beside the
cascode bias at IREF plus 13 % (Sect. 13); among its taps it keeps the one
with the most margin.
The search stops a candidate at its first pair over the rating, so the chosen
ladder is evaluated once more in full at all seven table corners. That
evaluation gives the worst pair, the worst of each kind of pair and the gates
that need a clamp while VST is low, which the command prints.

The tables stop at a body bias of 2 V, and the equations take the body effect
as flat above it. A higher body voltage then gives a lower threshold than in
silicon, so a node under an off device is predicted higher, not lower.

The command also gives the current window at the region 1 top at each of the
seven table corners: the delivered current at 5.04 V and 133 kOhm, the
specification's 30 uA floor, and the current at which the output current falls
by the ripple row's 2 uA from the 5.25 V crest to the 4.83 V trough. It prints
the saturation margin of the output device and its cascode at the trough.

## 6. Stress bench

Row `rated_voltage` is measured by a command bench,
`python -m jalstimsizer.stress blocks/stim_driver/benches/stress.sp`, which
`signoff run` starts once for each corner and temperature with the netlist that
it simulates (the extraction, or the schematic under `signoff sim --schematic`).
The command puts the kit header and that netlist ahead of the conditions in
`stress.sp`, adds the well leakage sources, runs ngspice with one thread in the
run folder, and reads one raw file for each condition. The conditions are
given in the table below.

| Condition | Stimulus |
|---|---|
| `regions` | both VST states at each region's VCC and both ends of its load (op) |
| `ripple` | trough and crest of each region with VST high, RL 100 and 250 kOhm (op) |
| `open_electrode`, `shorted_electrode` | 9.63 V, RL 1 GOhm or 1 Ohm, both VST states (op) and a VST pulse (tran) |
| `iref_raised` | IREF raised by three sigmas of the spread row over the 30 uA floor, to 2.2667 uA, RL 250 kOhm and open (op), and the open-electrode pulse |
| `vcc_steps` | steps between adjacent regions and between regions 1 and 4, 1 us edges, VST high and low |
| `vcc_ramp` | VCC from 0 to 9.63 V in 10 us, VST high and low |
| `vcc_droop` | 9.63 to 4.83 V in 1 us while VST is low |
| `vdd_absent` | VDD and VST at 0 V, op at 4.83 and 9.63 V and the ramp |

IREF comes from a source whose current fades to zero over the last 0.3 V below
VDD, because the bias generator runs from VDD. At 125 C and above, the command
adds 100 pA of junction leakage from the deep n-well into every NMOS body that
is not on the substrate, and from every PMOS well that is on neither supply
into the substrate.

The checker maps each device to its ratings by model name (`jalstimsizer/kit.py`)
and checks every gate pair, drain-source, drain-body and body-source, every
MiM capacitor and poly resistor across its terminals, every NMOS body against
the deep n-well on `vcc`, and every PMOS well and the deep n-well against
`vss`. Magic writes drain and source in either order, so the source is taken
at each sample as the channel end nearer the body's rail. It prints
`rated_fraction`, the largest pair voltage over its rating, with the worst
pairs as plain text, and writes `stress_worst.csv` into the run folder. A
missing vector, an unreadable netlist line, a device without a rating, an
ideal element in the cell and a failed ngspice run each end it with an error.

## 7. Ripple and mismatch benches

The ripple row is measured by `blocks/stim_driver/benches/ripple.sp` with VST
high. VCC is each region's value plus a 0.42 V peak-to-peak sine, and RL takes
both ends of each region, with 5 pF on the electrode. Two waveforms are run at
each of the 8 points, 100 kHz for the generator's regulation and 25 MHz for the
charge pump's clock. Each run starts from the operating point at the region's
VCC and keeps nothing for the first period or three electrode time constants,
whichever is longer. The deck then writes the current through RL over a
further 2 periods at 100 kHz, or 4 at 25 MHz, into one raw file a point.
The bench's `post` command, `python -m jalstimsizer.ripple --points 16`, reads
the 16 files of the run folder in the deck's order. It prints `iout_pp_ua`, the
peak-to-peak current over the whole periods that end at the last point, once a
point. A missing or unreadable file, a missing vector, a trace shorter than
one period and a time axis that does not rise each end it with an error.

The ripple row runs at the three corners, at 20 mismatch samples at tt, and,
as the project row `vcc_ripple_temperature`, at -25 and 125 C at each process
corner, so that ss at 125 C and ff at -25 C are run as well.

The current spread row is measured by `blocks/stim_driver/benches/mismatch.sp`,
an operating point with VST high that prints `iout_ua` once a sample. Its
default point is the region 2 top (6.48 V, 168 kOhm). The project row
`current_spread_region4` sets the deck's `vcc_v` and `rl` parameters for the
region 4 top (9.36 V, 250 kOhm) and holds the same sigma there. On the
optimised sizes, the 40 samples of the sign-off give 0.43 uA at tt after
extraction (clean-clone CI run of commit 1749a3a). With 200 samples of the
project's own seeds at tt, run by the verify step's sample function on the
same sizes, the sigma is 0.390 uA after extraction and 0.366 uA on the
schematic, against 0.371 uA from the equations (Sect. 12), so the 40-sample
figure reads about a tenth high by chance.

The test of the bench compares the 100 kHz and 25 MHz figures at the region 1
top with the supply-to-electrode transfer of an `.ac` run times 0.42 V, within
5 %. The 100 kHz case reads 9.0 % high on the present sizes (0.3005 against
0.2757 uA) and is kept as an expected failure. The same test file holds the
100 kHz figure within 25 % of 0.42 V over the driver's output impedance at
100 kHz, reduced by the electrode's RC. On the sizes of commit d5a7742 that
case failed, 0.1069 against 0.0842 uA, 1.27 times as much. On the present
sizes it reads 0.3005 against 0.2870 uA, 1.05 times, and passes.

## 8. Idle and settle benches

The idle row is measured by `blocks/stim_driver/benches/idle.sp`. VST runs
three pulses of the paper's train (800 Hz, 40 % duty, 1 ns edges), the first
starting 20 us after an operating point with VST low. The deck takes each
region's VCC with RL at 250 kOhm and with an open electrode (1 GOhm), with
5 pF on the electrode in both cases, and writes VST and the electrode voltage
into one raw file a point. Its `post` command,
`python -m jalstimsizer.idle --points 8`, prints `electrode_mv` once a point:
the largest electrode voltage magnitude from 2 us after each VST falling edge
(the middle of its swing) to the start of the next rising edge, or to the end
of the run after the last pulse. The start of a rise is where the line through
its 10 % and 50 % crossings meets the low level, because a sample inside the
edge already sees the edge couple into the electrode. In a `jalstimsizer train` run
of 2026-12-21 with the window ending at the 10 % crossing, a sample inside the
edge of one gap of 400 read 0.057 mV at the region 4 top, against 0.0073 mV
with the window ending where the rise starts. The figure is a
fraction of a millivolt against the row's 50 mV, so the bench lists it in
`as_printed`.

Both the idle and the supply bench also run the driver with VCC present and
VDD absent, where the input buffer holds VSTB low, so the pull-down is off and
nothing drives the latch. A MiM capacitor (CLA, 5 x 5 um) from the latch's A
node to VCC pulls that node up with VCC at power-up, so that the B node and
the pull-up's gate start low. Without it the latch's state follows the drawn
wiring, and on the extraction of the sizes that the study wrote before it
existed, the B node came up high, the pull-up stayed off and the mirror
conducted for about a microsecond when VDD returned, 231 mV on 100 kOhm at tt
and 0.81 V at ff, -25 C in a scratch deck of the power-up point; a 30 fF
capacitor in that deck held every point under 0.14 mV at tt, ss and ff, at
-25, 27 and 125 C, and 15 fF did not. The power-up brings VCC up in 10 us with
VDD held at 0 V until 260 us and then ramped in 10 us, with VST low. The
electrode is held at power-up when VDD reaches 1.60 V before VCC rises, or
when VCC is at its region's value before VDD rises from 0 V, with VST low in
both cases. With VCC and VDD rising together, the output can conduct while VDD
is below its range. The input inverters then give no logic levels, and VSTI
stands above VSTB and turns on the A-side switch and the output mirror's
switch while VCC is still too low for the latch to hold its off state. At
9.36 V and 250 kOhm the electrode is not held within 50 mV, so that sequence
fails the idle row. The figures that follow come from a scratch deck of
2026-12-22 on the extraction of the committed sizes, with VST at 0 V, IREF
from the fading source and 250 kOhm with 5 pF. Both supplies ramped together
from 0 V to 9.36 V and the corner's VDD left 153.5 mV on the electrode at tt,
354.9 mV at slow_cold and 38.9 mV at fast_hot over 1 ms, and 703, 1120 and
272 mV over 0.1 ms. At tt the electrode rose above 5 mV while VDD was between
0.68 and 0.83 V, and with VDD at 0.80 V VSTI read 0.76 V against 0.62 V on
VSTB. The same 1 ms ramp to 5.04 V with 133 kOhm left at most 0.21 mV at the
three corners. At 9.36 V with 250 kOhm and at 5.04 V with 133 kOhm, VDD ramped
over 1 ms and then VCC over the next 1 ms left at most 0.35 mV at the three
corners, and VDD ramped over 1 ms with VCC already up left at most 9.4 mV
(slow_cold at 5.04 V). The brown-out raises VST at 5 us and lets VDD and VST
fall from 30 to 40 us. Both run at 9.36 V with 100 and 250 kOhm, the supply
bench at 9.63 V with 250 kOhm as well, and each is read 250 us after VDD has
gone, where the tail of the pulse has slowed to a few per cent in 10 us. IREF
comes from the bias generator on VDD, so these decks and the stress deck take
one IREF source that fades to zero over the last 0.3 V below VDD
(`blocks/stim_driver/benches/iref_source.spice`). An ideal source would put
the IREF pin at 91.5 V without VDD. The rows `idle_electrode`, `off_current`
and `vcc_idle_current` hold these points, and the idle bench prints the open
electrode's voltage beside them as `open_electrode_v`, which no row names: it
reads 9.08 V after a brown-out at tt on the extraction, because the latch
stays on, and no load of the specification's range is open. The post command
takes the counts as `--points 8 --absent 6`.

The settling row is measured by `blocks/stim_driver/benches/settle.sp`. VST
rises in 1 ns, 1 us after an operating point with VST low, at each region's
VCC and both ends of its load. Each run lasts 60 us after the edge, five times
the row's limit and more. The `post` command,
`python -m jalstimsizer.settle --points 8`, prints `t90_us` once a point: the
time from the VST edge until the electrode current stays within a tenth of
the step from its final value, which is read at the end of the run. The current
is taken at the edge as the start of the step, so overshoot and ringing past
the band count against the figure.

Both reductions end with an error on a missing, extra or unreadable file, a
missing vector, a time axis that does not rise and a VST that never switches.
The idle reduction also fails on a trace with no falling edge and on a gap
shorter than 2 us. The settle reduction fails on a trace with no rising edge,
on a current that moves by less than half its larger end, and on a run shorter
than five times the figure, because its last point is then no final value.

The worst figures after extraction, from the `signoff run` of the clean-clone CI
run of commit 1749a3a (the optimised sizes), are given in the table below. The idle voltage is largest in region 1 with
250 kOhm, where the tail of the pull-down's discharge is still in the window,
and t90 is longest in region 4 with 250 kOhm, where RL and the electrode
capacitance set a time constant of 1.25 us before the extracted wiring is
counted.

| Corner | Idle electrode (mV) | t90 (us) |
|---|---|---|
| tt | 0.016 | 3.19 |
| slow_cold | 0.017 | 3.19 |
| fast_hot | 0.022 | 3.18 |

The tests hold each reduction against synthetic traces (a first-order step
gives 2.303 time constants, upward and downward) and run each deck on a
stand-in cell of ideal elements in `tests/cases/`. On the stand-in the settle
bench gives RL times 5 pF times 2.303 at every point within 1 %, and the idle
bench gives the stand-in's leakage over its pull-down and loads within 0.2 %.

## 9. Output cascode study

`jalstimsizer cascode blocks/stim_driver` renders the netlist with the
VCC-referenced cascode (MP2 and MPD2) at six lengths from the kit's least length
to the sized one. At each length it runs the ripple deck at tt, at ss with
125 C and at ff with -25 C on the schematic netlist, and writes
`doc/cascode_study.md`. Beside the ripple at the region 1 top, it gives the
output resistance, the ripple that it alone would give, the part of the
100 kHz ripple that comes from the output devices' gate-source voltage, and the
cascode's saturation margin at the 4.83 V trough.

On the sizes of commit d5a7742 at tt, the 100 kHz ripple bench reads
0.1069 uA, and 0.42 V over the driver's output admittance at 100 kHz gives
0.0842 uA (`tests/test_ripple.py`). The output resistance therefore set four
fifths of the ripple there, and the mirror gate's lag behind VCC, which the
output devices' gm turns into current, set the remaining fifth, 1.27 times the
resistive share in all. On the present sizes, whose output resistance is
1.37 MOhm against 5.57 MOhm, the lag adds 5 % (0.3005 against 0.2870 uA). The lag comes through the sink's protect devices (MNS
and MNB), whose gates sit on the protect tap, which carries half the ripple.
The sink nodes under them follow it, and their charge passes through the
protect devices into the PMOS diode and the cascode bias. In a scratch run at
tt of the sizes of commit 8c315ec that was not kept, the same netlist with
those two gates on a quiet 2.52 V source gave 45 times less gate lag. The
study's `ripple` constraint holds the sag from crest to trough to twice the
bare need (Sect. 12), that share of 1.27 times the half by which extraction
raises the ripple (the table below). The cascode has no part in the lag. Its
length changes the output resistance. The kit's PMOS model is binned in
length at 0.6, 0.8 and 1.0 um, so the output resistance steps rather than
rises smoothly with the length.

`doc/cascode_study.md` comes from the run on the sizes of commit 8c315ec,
with the cascode sized at 1.0 um. The present sizes put the cascode at
the kit's least length of 0.5 um, and on those sizes the command ends with an
error, because there is no shorter length to try.

The `short_cascode` fault (`tests/faults/short_cascode.patch`) drew the
cascode at 0.5 um and had to fail the ripple row. It did not, and it stays open
in `signoff/pending`. With the cascode sized at 0.5 um that patch would change
nothing, so it now takes MP2 and MPD2 out (`doc/design_review.rst`, after
R28). The worst ripple of each waveform after extraction on the sizes of
commit 1749a3a is given in the table below, from the `signoff run` of the
clean-clone CI run of that commit and its `short_cascode` fault run.

| Corner | 100 kHz, 1.0 um | 100 kHz, 0.5 um | 25 MHz, 1.0 um | 25 MHz, 0.5 um |
|---|---|---|---|---|
| tt | 0.159 | 0.163 | 0.148 | 0.155 |
| slow_cold | 0.149 | 0.153 | 0.149 | 0.156 |
| fast_hot | 0.172 | 0.178 | 0.149 | 0.159 |

After extraction the ripple is about twice the schematic's, from the junction
capacitance of the drawn devices, and it stays below 0.18 uA against the row's
2 uA at every corner, temperature and mismatch sample that the sign-off runs.

## 10. Crossings

`jalstimsizer crossings` runs the `load`, `ripple` and `settle` benches on the
extracted netlist at ten crossings of the ranges that the three sign-off
corners do not cover, and the level shifter's latch edges at two of them
(Sect. 13). They are given in the table below.

| Case | Process | Temperature (C) | VDD (V) | Resistors and capacitors |
|---|---|---|---|---|
| `ss_cold_vdd_low` | ss | -25 | 1.60 | nominal |
| `ff_hot_vdd_low` | ff | 125 | 1.60 | nominal |
| `sf_cold`, `sf_hot` | sf | -25, 125 | 1.60 | nominal |
| `fs_cold`, `fs_hot` | fs | -25, 125 | 1.60 | nominal |
| `ff_rc_high_cold`, `ff_rc_high_hot` | ff | -25, 125 | 1.95 | high |
| `ss_rc_low_cold`, `ss_rc_low_hot` | ss | -25, 125 | 1.60 | low |

The combined model library has a section for each process at nominal
resistors and capacitors only, so `corner_header` in `jalstimsizer/kit.py`
builds a case's header from the library's parameter and model files in the
order of its sections, as the sign-off command does. The limits are read from
the specification rows of the three benches, other than the mismatch rows, and
every value is judged. The test of the header holds RO's one-resistor deck at
resistors high and low against the ratio of the kit's sheet resistances
within 3 %.

The load bench also runs at every case in `signoff run`, through the command
bench `crossing` (`python -m jalstimsizer.crossings`), which takes the netlist
that sign-off simulates and prints the load figures of all ten cases. Its rows
`crossing_output_current`, `crossing_iref_headroom` and
`crossing_sense_resistance` hold the output current row and the two project
rows of the load bench at each crossing. At `sf_cold` and `fs_cold` the
command also runs `blocks/stim_driver/benches/trough.sp`, the settle bench at
the region 1 trough (4.83 V) with 133 kOhm, where the latch flips slowest, and
the row `crossing_settling` holds its t90 to the settling row's 10 us. The
rows run once, at tt, because each case sets its own corner.

In the run of 2026-12-21 (`doc/crossings.md`) every case meets every row
except `sense_resistance`. RO reads 2.428 kOhm at ff, 125 C with resistors
high, and 1.645 kOhm at ss, -25 C with resistors low, against the band of 1.70
to 2.30 kOhm. The band covers the sheet-resistance spread of `res_high_po`.
The poly width corner moves RO up by 3 % at ff and down by 3 % at ss, and the
body's temperature coefficient moves it by 5 % from -25 to 125 C. The sign-off
corners pair resistors high with ss and -25 C, and resistors low with ff and
125 C, so these effects partly cancel there. The row
`crossing_sense_resistance` stays open in `signoff/pending`, and
`doc/design_review.rst` gives the analysis.

## 11. Pulse train

`jalstimsizer train` runs `blocks/stim_driver/benches/train.sp`, the paper's
whole train of 400 pulses (0.5 s at 800 Hz and 40 % duty), on the extracted
netlist at tt, at the region 1 top (5.04 V, 133 kOhm) and the region 4 top
(9.36 V, 250 kOhm). It reports the current of the first, middle and last pulse,
the charge of every pulse and the largest idle voltage between pulses, and
writes `doc/pulse_train.md` with the per-pulse figures in `doc/pulse_train.csv`.
The time step is capped at 2 us, as in the `idle` bench, so that both read the
electrode from the same samples after a falling edge. The test runs three
pulses on the schematic and holds the first pulse's current against an
operating point of the same stand within 1 %, each pulse's charge against that
current times 0.5 ms within 5 %, and the idle voltage at the region 4 top
against the `idle` bench at the same point within 25 %.


## 12. Sizes step

`jalstimsizer size blocks/stim_driver` writes `blocks/stim_driver/sizes.toml`
from the hand sizing in `blocks/stim_driver/start.toml`. It first searches the
ladder for the hand sizing (Sect. 5), then runs an Optuna study with a TPE
sampler of fixed seed and trial count (the design module's `SEED` and
`TRIALS`), whose first trial is the hand sizing. Each trial is judged from the
tables and the headroom equations alone, and its objective is the bounding box
that the layout generator draws for its netlist, without Magic. The sampler is
asked for four trials at a time (`BATCH` in `jalstimsizer/size.py`), which
forked workers judge side by side, one a core up to `--jobs`. The batch is
fixed whatever the number of workers, so a seed gives the same trials on any
machine, and a test holds one process against two workers.

The variables are a length from the tables' grid and a gm/ID in 0.5 /V steps
for each of eight groups, the mirror ratio and the bias leg's copies of IREF.
A group's width is the one at which it carries its unit current at that gm/ID
at tt, on a 0.05 um grid and no narrower than 0.42 um. The table below gives
the groups.

| Group | Devices | Lengths (um) | gm/ID (1/V) |
|---|---|---|---|
| `pmos_mirror` | MP1, MPD1 | 2, 3, 4, 6 | 6 to 12 |
| `pmos_cascode` | MP2, MPD2 | 0.5 to 2, six values | 10 to 18 |
| `mirror_top` | MRT, MOT, MCT | 1 to 4, five values | 12 to 17.5 |
| `mirror_bottom` | MRB, MOB, MCB | 4, 6, 10 | 4 to 9 |
| `bias_top` | MBA | 1 to 4, five values | 2 to 6 |
| `bias_bottom` | MBB | 0.5 to 2, six values | 8 to 16 |
| `sink` | MNS | 0.5, 0.6, 0.8, 1 | 6 to 14 |
| `bias_sink` | MNB | 0.5, 0.6, 0.8, 1 | 6 to 14 |

The mirror ratios offered are read from the conditions and the specification
table, not written in code. A ratio `CxU` is C copies of IREF in the reference
mirror's output leg and U PMOS output units over the four diode units. Every
ratio with C from 2 to 6 is offered whose nominal current, IREF times C times
U over 4, lies from the output row's floor plus three allowed sigmas up to two
ripple limits above that, and below the row's maximum less three allowed
sigmas. At IREF 2 uA that is 32.4 to 36.4 uA, thirteen ratios from `2x33` to
`6x12`, with the hand sizing's `4x16` offered as well. The cascode bias leg
copies IREF once or half of it, in one device of half the reference leg's
width on the 10 nm grid. The switches, the shifter, the pull-up, the clamps,
the pull-down, the ladder diodes and the sense resistor keep their hand sizes.

A trial meets every constraint in the table below. Each is taken at the worst
of the nine corners that the tables hold (Sect. 4, with fs and sf at -25 C),
except where the table says otherwise. A trial is judged in stages, each only
when every constraint held at the one before: tt, then the screen (tt,
slow_cold, fast_hot, slow_hot and fast_cold), then all nine corners, then the
terminal pairs. A constraint that a stage cannot judge yet reads zero, and the
constraints of a trial that misses are those of the corners judged, each at or
below its value over every corner. Once five trials meet every constraint, a
trial whose box is larger than all five is not judged at all, because it
cannot become a candidate.

| Constraint | Held |
|---|---|
| `floor` | the delivered current at the region 1 top at least 30 uA plus three sigma of mismatch |
| `window` | the largest delivered current of any corner below the least current of any corner at which the ripple sag reaches 2 uA, and below the output row's 50 uA less three sigma |
| `middle` | the delivered current at tt within 1 uA of the middle of that window, both ends taken at the screen |
| `spread` | one sigma of mismatch at most 0.6 of the spread row's 1.3333 uA |
| `ripple` | the resistance that the sag from crest to trough gives at least twice 0.42 V over 2 uA |
| `settling` | t90 at the region 4 top at most half the settling row's 10 us |
| `iref` | the IREF pin at least 0.35 V below VDD at 1.60 V |
| `pairs` | every terminal pair and capacitor within its rating, at the six corners other than the tt ones |
| `cascode` | the output device and its cascode no more than 20 mV into triode at the region 1 top |
| `overhead` | the VCC current beyond the electrode current, over it, within the `vcc_overhead` row's 0.35 at three sigmas of the spread that the `spread` constraint allows, at each region's VCC and at 9.63 V |
| `idle` | the cascode bias and the ladder within the `vcc_idle_current` row's 5 uA at the same points |
| `latch` | VCC less the latch's lowest level within the 5.5 V gate rating at 9.63 V |
| `flip` | the level shifter's switch side at VDD 1.60 V carrying at least twice the current of the latch PMOS that holds its node at 9.63 V, and the latch's flip time within 0.3 of the settling row at the region 1 trough and at 9.63 V, each at the five table corners at -25 C |
| `pullup` | the pull-up, its gate at the latch level read after a flip, carrying at 0.1 V the current that slews the mirror gate to VCC within half the settling row, at the region 1 trough |

Each margin that the constraints keep inside the specification's limit is
given in the table below with its reason.

| Margin | Value | Reason |
|---|---|---|
| `SPREAD_SHARE` | 0.6 of the spread row | a sigma from 40 samples has a standard error of 11 %, and the prediction is held to the samples within 25 %, so 1 / (1.25 x 1.34) |
| `GATE_LAG` | twice the bare resistance | the ripple is 1.27 times what the output admittance lets through (Sect. 9), and extraction raises it by up to a half |
| `CASCODE_MARGIN` | -20 mV | the equations read the cascode's saturation margin 23 to 49 mV below ngspice (`tests/test_headroom.py`), and the sag that `ripple` holds covers what triode costs |
| `SETTLING_SHARE` | half the settling row | t90 is held to the settle bench within 25 %, and the latch's flip is not in the equation |
| `FLIP_SHARE` | 0.3 of the settling row | the flip takes up to 2.2 us at sf and -25 C at the region 1 trough on the extraction, beside the 0.5 that t90 takes |
| `LATCH_LEAK` | 3.5 pA | the leakage that holds a low latch node up at rest in ngspice, its gmin of 1 pS across the node's junctions; the tables hold none of it |
| `IREF_MARGIN` | 50 mV | the equations read the pin 5 mV from the crossings run at fs and -25 C, where it is lowest |
| `OVERHEAD_SIGMAS` | 3 | mismatch lowers the electrode current but not the branches beside it |
| `FLIP_RATIO` | 2 | architecture Sect. 2.5 |

The spread is summed over the kit's threshold mismatch (`sw_mm_vth0` of each
5 V device, over the root of its gate area), each device of the NMOS mirror's
two legs weighted by the sensitivity of the output leg's current that the
equations give for a shift of its threshold, and the PMOS diode and output
devices by their gm/ID. t90 is the time that the diode current takes to slew
the mirror gate from VCC, plus 2.3 times the electrode's time constant at
250 kOhm and 5 pF.

The five smallest trials that meet every constraint then go through the verify
step in that order. Each gets its own ladder search, and then the `load`,
`ripple` and `stress` benches at the three sign-off corners, each at its own
temperature, and 40 mismatch samples of the `mismatch` bench at each corner of
the spread row, in ngspice, on its netlist rendered into `build/size/`. The
`supply` bench at -25, 27 and 125 C and the `idle` bench at each corner's own
temperature run on the candidate's extraction, which the layout generator and
`signoff extract` write into the same folder, because their VDD-absent points
turn on the state in which the level shifter's latch powers up, and the drawn
shifter's parasitic capacitance decides that. The stress bench is there for
what the equations leave out: the charge that a closing switch draws from a
node between two off devices, and the coupling between the level shifter's
nodes (`doc/design_review.rst`, R27 and R28). The first that holds every row
of those benches is written, with the generator named in its first line, and the prediction
table of `jalstimsizer predict` for it is printed and written to
`build/size/prediction/`. When no trial meets every constraint, or no
candidate holds every row, the command ends with an error and writes nothing.

The study is followed by a descent from its smallest trial that meets every
constraint (`polish` in `jalstimsizer/size.py`). Each step judges every
neighbour of the present sizing that the design offers, each sized group at
the next gm/ID up or the next length down, and moves to the smallest that
meets every constraint in a smaller box, until none does or 96 trials are
spent (`POLISH`). Its trials join the study's before the candidates are
chosen.

In the run of the committed sizes (`jalstimsizer size --jobs 4` on the
developers' machine, shared with other runs, 300 s for the study and 487 s in
all), trial 1, the hand sizing, missed the `overhead` constraint with a box
of 24,275 um2, and the smallest of the 96 trials that met every constraint had
a box of 17,583 um2. The descent took it to 15,122 um2 in 65 trials, and the
first candidate held every row of the verify step. The box is that of the
matched arrays (Sect. 14) with the latch capacitor of Sect. 8; the sizes of
commit 9d505c9, on the column layout, came to 15,512 um2. Every change of the
layout generator or of a constraint's value moves the sampler's path, so the
study chose other sizes. The mirror ratio is 3 to 22 and the bias leg carries
one IREF. The reference mirror's lower device is 2.75 x 4 um and its upper
device 2.95 x 1.5 um, the PMOS mirror units 7.25 x 3 um and the cascode units
3.0 x 0.6 um. The prediction table for it is given below (the same run, at
tt, 5.04 V and 133 kOhm).

| Figure | Predicted | ngspice | Ratio |
|---|---|---|---|
| VCC less pc (V) | 1.496 | 1.456 | 1.03 |
| VCC less pg (V) | 1.189 | 1.188 | 1.00 |
| VCC less n1 (V) | 0.339 | 0.327 | 1.04 |
| VCC less n2 (V) | 0.539 | 0.567 | 0.95 |
| vro2 (V) | 4.422 | 4.395 | 1.01 |
| Electrode current (uA) | 33.25 | 33.05 | 1.01 |
| VCC current, VST high (uA) | 41.29 | 41.12 | 1.00 |
| VCC current, VST low (uA) | 2.030 | 2.056 | 0.99 |
| Output resistance (MOhm) | 5.433 | 8.648 | 0.63 |
| MP1 gm/ID (1/V) | 9.98 | 10.04 | 0.99 |
| MP2 gm/ID (1/V) | 13.59 | 13.74 | 0.99 |
| MBA gm/ID (1/V) | 3.24 | 3.18 | 1.02 |

The equations read the output resistance 0.63 times ngspice's, low and so on
the `ripple` constraint's safe side, and at ngspice's own nodes the tables
read it 0.80 times and the gm/ID of MBB (1.4 um by 0.5 um) 1.36 times the
simulation. The first and the last stay strict expected failures
(`test_output_resistance` and `test_gm_id_at_simulated_nodes[mbb]`).

`jalstimsizer speed blocks/stim_driver` (`make benchmark-study`, pinned to one
core) runs the study alone in one process, without the descent and the verify
step, and writes its trials a second by processor time to
`doc/study_speed.md`. Its committed table, from a run on the sizes before
those of commit 9d505c9, gives 248 s for the 96 trials, 0.387 trials a second,
judging nine corners. The same 96 trials of the study
of commit d5a7742, judged at four corners and timed by a scratch script on
the next core at the same time, took 699 s, 0.137 trials a second.

`jalstimsizer benchmark` runs the same study twice, once on the tables and once
with every trial judged by the verify step's ngspice runs, and writes the
ngspice runs, the wall time and the best area that holds every row of each to
`doc/size_benchmark.md`. In its run on commit 274fad2, before the level
shifter of Sect. 13, with 96 trials, the
study on the tables took 200 s and 126 ngspice runs, and the study with ngspice
in the loop 2,367 s and 12,096 runs, 12 times the wall time. The second found
a box of 13,552 um2 against 16,447 um2. It was not run again since. It judges only the rows of the verify
step, and not the ratings, the settling, the cascode margin or the margins on
the spread and the IREF pin that the equations add, so its smallest box is not
one that the sizes step would write.

## 13. Supply current and the level shifter

The driver's draw from VCC is paid by the implant's charge pump, so three
project rows in `signoff/stim_driver.toml` hold it after extraction at every
sign-off corner, each at -25, 27 and 125 C (architecture Sect. 2.5):

| Row | Figure | Limit |
|---|---|---|
| `vcc_idle_current` | VCC current with VST low, at each region's VCC with both ends of its load and at 9.63 V | 5 uA |
| `vcc_overhead` | VCC current with VST high less the electrode current, over the electrode current, at the same points | 0.35 |
| `vcc_overhead_mismatch` | the overhead over 40 fixed-seed samples at each corner, at 9.63 V and 250 kOhm | 0.35 |
| `off_current` | current through RO with VST low, at the same points | 0.1 uA |

`blocks/stim_driver/benches/supply.sp` starts each point with VST low, raises
it at 1 us and drops it at 21 us, because a DC operating point can land a latch
in either state. It writes VST, the VCC current, the electrode current and the
drop across RO into one raw file a point, with the number of points. Its `post`
command, `python -m jalstimsizer.supply`, reads each state as the mean over the
4 us that end 0.1 us before the state does, at least 10 us (the settling row)
after its edge, and prints `idle_ua`, `overhead` and `off_current_ua` once a
point. The off current is the drop across RO with VST low over RO itself, taken
with VST high. A row's `at` can set `sweep = 0` with `vcc_v` and `rl` to run
one point, as the mismatch row does. The reduction ends with an error on a
missing or garbled raw file, a missing trace, a VST that does not rise once and
then fall once, a state shorter than the window, and a zero electrode current.

The tests hold the reduction against traces with known branch currents, a
transient after each edge and both window ends just past their limits, and run
the deck on a stand-in cell of ideal elements (`tests/cases/stand_in_supply.spice`),
which it reads back within 0.1 %. On the committed schematic at tt the bench's
overhead and idle current at 9.36 V and 250 kOhm lie within 2 % of the sum of
every VCC branch current of an operating point, and 1 uA more from VCC to
ground reads back as 1 uA more idle current within 2 %. The off current from
the drop across RO matches a 0 V ammeter in RO in the same bench within 25 %;
against the ammeter of an operating point it reads 0.57 against 0.100 nA,
because the bench reads the state 15 us after the edge, and that case stays a
strict expected failure.

The level shifter is a cross-coupled PMOS latch from VCC with PMOS protect
devices on the VCC/2 tap under it, NMOS protect devices on the tap under those,
and the switches on VSTI and VSTB at the bottom (architecture Sect. 1.1). No
branch carries current once it has flipped. The A side's switch takes VST
itself as well, and the input buffer's devices are 0.42 x 8 um, so that each
side's switch lets go only after the other side's has pulled its middle node
down, and VSTB rises slowly enough for the latch PMOS to hold its node up
against the falling nodes beside it (`doc/design_review.rst`, R27). The equations hold the latch by three
constraints of the sizes step (Sect. 12): `latch`, `flip` and `pullup`. The
tests in `tests/test_latch.py` hold the switch side's and the holding PMOS's
currents against an ngspice operating point of the same devices at fs, -25 C,
9.63 V and VDD 1.60 V within 25 %, the pull-up's gate drive at the region 1
trough at ss, -25 C within 25 % and its current as a lower bound, and the
lowest latch level as a bound under an operating point of the driver at
fast_hot and 9.63 V. The `flip`, `overhead`, `idle` and `pullup` constraints
are each tested with their limit 2 % either side of the one that puts them at
zero. `jalstimsizer crossings` runs the latch edges at sf and
fs, -25 C (`doc/crossings.md`, Sect. 1.5).

At the region 1 trough the latch flips in another way than at 9.63 V. The
PMOS protect device stops the pulled node about a threshold above the tap, so
the switch side never wins the static fight there. Once the other side's
switch lets go, the holding PMOS has its gate on a floating node, the switch
side pulls its own node down to where it draws what that PMOS still passes
(the release), and the other latch PMOS, with a gate drive near its threshold,
charges the floating node. The flip time sums the charge per volt of the
floating node (`latch_node` in `blocks/stim_driver/conditions.toml`, 175 fF,
plus CLA at the kit's low capacitor density) over that PMOS's current as the node rises from its level at rest to the
middle of its swing, the release being solved again at each step. The level
at rest is where the node's protect device passes 3.5 pA, the leakage that
ngspice's gmin gives. At sf, -25 C and 4.83 V the release current is held to
an ngspice operating point of the same devices within 25 % (0.0147 against
0.0154 uA), and the flip time to a transient of the driver with 300 fF on
the floating node at sf and fs (3.75 against 3.92 us, 0.387 against
0.391 us). The flip time rises steeply as the level at rest falls: with 1 fA
in place of 3.5 pA it reads 6.29 us at sf, -25 C on the committed sizes, a strict expected
failure with its row in `signoff/pending`.

The sink leg's leaker and the leakers under the shifter's protect devices are
cut: the sink protect device and its clamp hold `nm`, and the NMOS protect
devices hold the switches' drains as followers. The idle floor is the cascode
bias leg, at half of IREF in the committed sizes, and the ladder. The table
below gives the figures of the `supply` bench from single runs on the
schematic of commit 8c315ec (the diode-loaded shifter), from the `signoff run`
of the clean-clone CI run of commit 573a165 (the latch, on the sizes before
the review's repairs) and from the `signoff run` of this revision in the
developers' checkout, on the extraction. The worst corner of commit 8c315ec
was ff at -25 C of the four tried.

| Figure | 8c315ec, tt | 8c315ec, ff -25 C | 573a165, worst | This revision, worst |
|---|---|---|---|---|
| Idle current at 9.63 V (uA) | 20.3 | 30.8 | 3.01 (fast_hot, -25 C) | 3.018 (fast_hot, -25 C) |
| Overhead at 9.63 V | 0.82 | 1.10 | 0.272 (fast_hot, -25 C) | 0.2719 (fast_hot, -25 C) |
| Overhead over 40 samples | | | 0.276 (slow_cold, sample 24) | 0.2740 (slow_cold, sample 14) |
| Off current (uA) | 0.00062 | 0.00054 | 0.0015 (slow_cold, 125 C) | 0.0067 (slow_cold, 125 C) |

The idle current of this revision is higher than that of the previous sizes
(1.959 uA), because the study chose a cascode bias leg of one IREF in place
of a half. The off current now includes the VDD-absent points (Sect. 8). In
the run of this revision `rated_voltage` reads 0.9373 at fast_hot, 125 C
(0.9363 in the run of commit 573a165), `settling` 3.40 us at slow_cold (3.53
us), `crossing_settling` 2.39 us at sf, -25 C, the ripple 0.246 uA at
fast_hot and 0.547 uA over the samples at tt, and the box 15,609 um2
(17,171 um2), which meets the stretch row's 16,000 um2.

## 14. Layout

`jalstimsizer layout` draws the block from its netlist as a Magic Tcl script,
each transistor, capacitor and resistor by the kit's device generator, and
writes the GDS. The placement and routing pitches are data in
`blocks/stim_driver/floorplan.toml`. Every NMOS, and every PMOS whose body is
VCC, sits inside one deep n-well on VCC, whose n-well ring is the n-well of
those PMOS. The other PMOS (each ladder diode in its own n-well, the input
buffer's PMOS on VDD), the capacitors and the sense resistor sit below it.
Devices of one well and body form a segment, segments fill a row up to the
row width before a new row starts, and the tallest groups outside the deep
n-well go first, so that the capacitors share rows. Each row has a channel of
metal3 tracks above it, one a net, reached by metal2 columns from the pins,
and nets on more than one row meet on metal4 spines at the left edge. The
generator tries every row width from 40 to 80 um in 1 um steps and keeps the
smallest box, which is also the study's objective (Sect. 12).

The two mirrors are drawn as matched arrays (`[[array]]` in the floorplan).
Each array row holds the units of the devices it lists, of one size, with no
guard ring of their own, placed in pairs symmetric about the row's centre so
that every device's centroid lies on the array's centre line, the fewer units
spread among the more. The units of a device listed by several rows are split
so that the rows pair off from the outside in with equal counts, which puts
each device's centroid on the array's middle row. Every row ends in a dummy of
the same size at both ends, with its gate, drain, source and body on the ring
net, which LVS drops as a shorted dummy. Every unit of a device reaches its
tracks by the same metal2 columns. A tap ring on the body net closes around
each array, and a tap bar above each of its inner rows keeps every diffusion
within the latch-up distance of a tap. A device that the study sizes unlike
the units beside it (a cascode bias leg at half of IREF, in one device of half
the width) is drawn in the ordinary rows, and the command says so.

| Array | Rows, bottom to top | Ring |
|---|---|---|
| `nmos_reference` | MOT with MRT and MCT, MOB with MRB and MCB, MOS with MRS and MCS | p taps on VSS in its own p-well |
| `pmos_mirror` | MP1 with MPD1 in three rows, then MP2 with MPD2 | n taps on VCC |

For the committed sizes the PMOS mirror rows hold 8 MP1 and 1 MPD1, 6 and 2,
and 8 and 1 units, and the cascode row 22 MP2 and 4 MPD2, so MPD1 and MP1 share
one centroid in both axes and MPD2 and MP2 in x. Each row of the NMOS array
reads output, reference, output, bias, output (MOT, MRT, MOT, MCT, MOT), so the
three output units share the row's centre and the two single devices sit
2.38 um either side of it. `make arrays-drawing` draws the arrays from the GDS
into `doc/stim_driver_arrays.svg` with the klayout module of `$PYTHON_EXE`,
and prints each device's unit count and centroid offset from its array's
centroid, which is how those figures were read.

The layout command prints the generator's box against the `area` row and
earlier layouts. On the committed sizes it reads 77.38 by 195.43 um,
15,122 um2, 0.945 of the row's 16,000 um2 and 0.827 of the 18,289 um2 of the
column of rows in netlist order. In the clean-clone CI run of commit
c035d22, sign-off measured 15,223 um2 on the GDS, Magic's full rules and the
kit's KLayout deck found no violation, and LVS passed; the `signoff run` of
the same sizes in the developers' checkout matched 103 devices, the 14
dummies dropped. `jalstimsizer wiring` reads the wiring from the protect tap
to the electrode nets on sign-off's extraction (`signoff extract` and
`signoff run` in the developers' checkout): 8.555 fF on the column layout of
commit 828cd84, 7.209 fF on the matched arrays of the same sizes, and
7.206 fF on the committed sizes, all under the 8 fF of
`tap_wiring` in `blocks/stim_driver/conditions.toml`, which the headroom step
reads. The headroom step with that value keeps the committed ladder of four
steps, the protect tap at half of VCC and 18 um capacitors. The MiM
capacitors sit in their own rows below the deep n-well, and none sits over a
transistor row.

## 15. Deep n-well check

Every NMOS sits in an isolated p-well inside the deep n-well (architecture
Sect. 1.2), and signoff does not check that. `jalstimsizer/checks/deep_nwell.py`
is a KLayout Python script, run with the `klayout` module of `$PYTHON_EXE`
(`make check-deep-nwell` on `build/stim_driver/stim_driver.gds`). It takes an
NMOS gate as poly over diffusion outside n-well, and a deep n-well's ring as
n-well over the whole of its edge, 0.4 um either side of it. It prints each
NMOS gate outside deep n-well and each deep n-well without its ring with its
box, then the counts, and exits 1 when either count is not zero or the file
has no deep n-well layer (every NMOS gate then counts as outside), and 2 when
it cannot read the file, finds no one top cell or lacks the n-well, diffusion
or poly layer.

`tests/test_deep_nwell.py` draws its cases with the same module: a device in a
ringed deep n-well passes, one device outside it fails with a count of 1 and
its box, a deep n-well without its ring fails, a ring of 0.35 um fails and one
of 0.45 um passes, a file without a deep n-well layer fails with or without an
NMOS, and a file without poly, a missing and a garbled file fail. The drawn
driver passes with all 34 of its NMOS gates counted, the 6 dummies of the NMOS
array among them. The `removed_deep_nwell` fault
(`tests/faults/removed_deep_nwell.patch`) makes the layout generator leave the
deep n-well out; its entry runs the check, which must print
`NMOS gates outside deep n-well: 34`.

