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

`make test` first builds the gm/ID tables (Sect. 4) when they are missing or
older than their grid. `make signoff` ends in `signoff run signoff/stim_driver.toml`. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that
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
| Netlist | `jalstimsizer netlist blocks/stim_driver` | `blocks/stim_driver/stim_driver.spice` (committed) |
| Layout | `jalstimsizer layout blocks/stim_driver` | `build/stim_driver/stim_driver.tcl`, `.mag` and `.gds` |
| Sign-off | `signoff run signoff/stim_driver.toml` | `build/signoff/stim_driver/report.json` |

The sizes in `blocks/stim_driver/sizes.toml` are a first hand sizing. The
netlist is generated from them and committed, and a test checks that the
command reproduces it exactly.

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

The devices and their axes are given in the table below. Every device of a
family shares its voltage axes, and W is the width of the swept device.

| Device | W (um) | L (um) | VGS, VDS (V) | VSB (V) |
|---|---|---|---|---|
| `nfet_g5v0d10v5`, `pfet_g5v0d10v5` | 10 | 0.5 to 16, 11 values | 0 to 5 in 25 mV, 0 to 5 in 0.1 V | 0, 0.5, 1, 2 |
| `nfet_01v8`, `pfet_01v8` | 5 | 0.15 to 4, 10 values | 0 to 1.8 in 25 mV, 0 to 1.8 in 50 mV | 0, 0.3, 0.6 |
| `pfet_01v8_lvt` | 5 | 0.35 to 8, 8 values | as above | as above |

Every voltage is a magnitude, so a p-channel device is swept with its gate,
drain and body mirrored, and ID is positive while the device conducts. Each row
holds ID, gm, gds, gmb, VTH, VDSAT and the gate capacitances cgg, cgs, cgd and
cgb. ngspice reports the intrinsic transcapacitances of BSIM4, so the
capacitances in the table are positive and include the overlap capacitances
(cgg is the intrinsic cgg plus cgso, cgdo and cgbo).

Each device is one pandas table, pickled, and `index.json` is written last with
the grid's checksum. In the clean-clone CI run of commit 0ecb8ea held to two
cores (`taskset -c 0,1`), the sweeps took 221 s and wrote 7,902,804 rows in
552 MB, of which each 5 V device holds 3,157,308 rows in 220 MB. A build first deletes the old tables, so a failed ngspice
run leaves none behind. The plan names parquet files, which need pyarrow, and
pyarrow is not among the project's packages.

`jalstimsizer.lookup.Tables` reads the tables. A lookup names every axis
(`device`, `corner`, `l`, `vgs`, `vds`, `vsb`) and interpolates linearly in
log L and in the voltages. The derived quantities `gm_id`, `id_w` (A/um),
`gm_gds` and `ft` are formed from the interpolated base quantities, so in weak
inversion gm/ID stays exact between VGS points where ID and gm grow together.
`Table.vgs_for` gives the VGS at which gm/ID falls to a target above its
weak-inversion peak. A point outside the grid, an unknown device or corner,
and tables built from another grid are errors.

`jalstimsizer plot` draws gm/ID against ID/W and gm/gds against gm/ID for the
two 5 V devices at `tt`, `slow_cold` and `fast_hot`, with L of 0.5, 1 and 4 um,
VDS of 2.5 V and VSB of 0 V.
