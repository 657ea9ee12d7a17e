# jalstimsizer

jalstimsizer sizes analog blocks on the SKY130 open PDK (sky130A). It reads a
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

`make signoff` ends in `signoff run signoff/stim_driver.toml`. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that
failed is listed in `signoff/pending`, which holds what is still unmet or not
built.

## 2. Tools needed

The machine must provide the items in the table below. None of them is
installed by the project.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification benches |
| Magic 8.3 | layout drawing, GDS output, extraction |
| netgen, KLayout | LVS and DRC, run by `signoff` |
| ngspice 45 | simulation |
| sky130A under `$PDK_ROOT` | models through `libs.tech/combined/sky130.lib.spice`, Magic technology |
| Python 3.11 | the tool, with the pinned packages of `pyproject.toml` |

SciPy is pinned at 1.17.1, the newest release that still installs on Python
3.11.

## 3. Flow

| Step | Command | Writes |
|---|---|---|
| Netlist | `jalstimsizer netlist blocks/stim_driver` | `blocks/stim_driver/stim_driver.spice` (committed) |
| Layout | `jalstimsizer layout blocks/stim_driver` | `build/stim_driver/stim_driver.tcl`, `.mag` and `.gds` |
| Sign-off | `signoff run signoff/stim_driver.toml` | `build/signoff/stim_driver/report.json` |

The sizes in `blocks/stim_driver/sizes.toml` are a first hand sizing. The
netlist is generated from them and committed, and a test checks that the
command reproduces it exactly.
