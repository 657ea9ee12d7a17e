# ------------------------------------------------------------------------------
# cascode.py    Ripple against the length of the output cascode
# ------------------------------------------------------------------------------

import copy
import datetime
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .benches import CHECKOUT, bench_values, deck_text
from .gmid import run_ngspice
from .kit import TRANSISTORS, SizesError, model_library, read_sizes
from .netlist import render, template
from .ripple import ripple_ua

STEPS = 5
LIMITS = "signoff/stim_driver.limits.toml"

# The driver's conditions, read at import from the checkout that holds the
# package wherever the caller starts
VALUES = bench_values(CHECKOUT / "blocks" / "stim_driver")

# name, process, temperature, VDD
CORNERS = (
    ("tt", "tt", 27, 1.80),
    ("slow_hot", "ss", 125, 1.60),
    ("fast_cold", "ff", -25, 1.95),
)

# Region 1 top in the ripple bench's order: 8 points at 100 kHz, then 8 at 25 MHz
SLOW_POINT, FAST_POINT = 1, 9
POINTS = 16
RIPPLE_PP = VALUES["ripple_pp"]

HEADER = """* cascode study at {corner}
.lib {library} {process}
.include {netlist}
.temp {temp}
.param vdd={vdd}
"""

# The driver at the region 1 top, with an ammeter in series with RL. The
# conditions go in as numbers, because callers format the stand again inside
# decks of their own.
STAND = """Vcc  vcc  0 dc {region1_vcc:g} {{vcc_wave}}
Vdd  vdd  0 {{vdd}}
Vst  vst  0 {{vdd}}
Iref vdd  iref {iref_a:g}
Xdut vcc vdd 0 vst iref vro1 vro2 stim_driver
Vsense vro2 sense dc 0
Rl   sense 0 {region1_high:g}
Cl   vro2 0 5p
""".format(**VALUES)

# Output admittance: VCC quiet and the electrode held at its operating point
# by the ammeter, which drives 1 V AC. The operating point is kept in a
# variable, because once an AC plot is current ngspice no longer finds the op
# plot's vectors and $& expands to nothing.
ADMITTANCE = """alter vcc ac = 0
alter rl = 1e-3
alter cl = 1e-18
alter vsense dc = $electrode_v
alter vsense ac = 1
ac lin 1 {frequency} {frequency}
"""

# The gate lag term is the output devices' current for the ripple at 100 kHz
# from their gate-source voltage alone.
SMALL_SIGNAL = STAND + """.control
save all @m.xdut.xmp1_1.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xdut.xmp2_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
+ @m.xdut.xmp2_1.msky130_fd_pr__pfet_g5v0d10v5[vth]
op
let electrode_v = v(vro2)
set electrode_v = "$&electrode_v"
let gm_output = {units} * @m.xdut.xmp1_1.msky130_fd_pr__pfet_g5v0d10v5[gm]
set gm_output = "$&gm_output"

* Gate lag at 100 kHz
alter vcc ac = 1
ac lin 1 100e3 100e3
let lag_ua = $gm_output * mag(v(vcc) - v(xdut.pg)) * {ripple_pp:g} * 1e6
print lag_ua

* Output resistance
""" + ADMITTANCE.format(frequency=1) + """let rout_mohm = 1 / mag(i(vsense)) / 1e6
print rout_mohm

* Cascode margin at the region 1 trough
alter vsense ac = 0
alter vsense dc = 0
alter rl = {region1_high:g}
alter vcc dc = {region1_trough:g}
op
let margin_mv = (v(xdut.n1) - v(xdut.n2) - abs(@m.xdut.xmp2_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1e3
let threshold_v = abs(@m.xdut.xmp2_1.msky130_fd_pr__pfet_g5v0d10v5[vth])
print margin_mv threshold_v
.endc
.end
"""


class StudyError(SizesError):
    pass


@dataclass
class Row:
    length: float
    corner: str
    slow_ua: float
    fast_ua: float
    lag_ua: float
    rout_mohm: float
    margin_mv: float
    threshold_v: float

    @property
    def rout_ripple_ua(self):
        return RIPPLE_PP / self.rout_mohm


def netlist_with(sizes, length):
    changed = copy.deepcopy(sizes)
    changed["device"]["pmos_cascode"]["l"] = length
    return render(changed, "stim_driver")


def run(folder, deck):
    code, log = run_ngspice(deck, folder, "deck", StudyError)
    if code != 0:
        raise StudyError(f"ngspice failed in {folder}, see deck.log")
    return log.read_text(errors="replace")


def figure(text, name, where):
    found = re.findall(rf"^{name} = (\S+)", text, re.M)
    if len(found) != 1:
        raise StudyError(f"{where}: {name} printed {len(found)} times")
    return float(found[0])


def small_signal(folder, header, vdd, units):
    """Gate lag, output resistance, cascode margin and threshold at one corner."""
    deck = SMALL_SIGNAL.format(vdd=vdd, vcc_wave="ac 0", units=units, **VALUES)
    text = run(Path(folder), header + deck)
    return {name: figure(text, name, folder) for name in ("lag_ua", "rout_mohm", "margin_mv", "threshold_v")}


def study_point(build, bench, sizes, length, corner):
    name, process, temp, vdd = corner
    folder = build / f"l{length:.2f}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "stim_driver.spice"
    netlist.write_text(netlist_with(sizes, length))
    header = HEADER.format(corner=name, library=model_library(), process=process,
                           netlist=netlist.resolve(), temp=temp, vdd=vdd)

    run(folder / "ripple", header + bench)
    values = ripple_ua(folder / "ripple", POINTS)
    figures = small_signal(folder / "small_signal", header, vdd, sizes["output"]["output_m"])
    return Row(length, name, values[SLOW_POINT], values[FAST_POINT], **figures)


def lengths(sized):
    least = TRANSISTORS["pfet_g5v0d10v5"][1]
    if sized <= least:
        raise StudyError(f"the cascode is already at the least length of {least} um")
    return [round(float(length), 3) for length in np.linspace(least, sized, STEPS + 1)]


def ripple_limit(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"limits file {path} is missing")
    rows = [row for row in tomllib.loads(path.read_text()).get("spec", []) if row.get("name") == "vcc_ripple"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise StudyError(f"{path} has no vcc_ripple row with a max")
    return rows[0]["max"]


def study(block="blocks/stim_driver", build="build/cascode", jobs=2, echo=print):
    block = Path(block)
    sizes = read_sizes(block / "sizes.toml")
    bench = deck_text(block / "benches" / "ripple.sp")
    build = Path(build)
    sized = sizes["device"]["pmos_cascode"]["l"]
    work = [(length, corner) for corner in CORNERS for length in lengths(sized)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(study_point, build, bench, sizes, length, corner) for length, corner in work]
        rows = []
        for future in futures:
            row = future.result()
            echo(f"L {row.length:.2f} um at {row.corner}: {row.slow_ua:.4f} uA at 100 kHz, "
                 f"{row.fast_ua:.4f} uA at 25 MHz")
            rows.append(row)
    return rows, sized


def summary(rows, sized):
    """Per corner: ripple change from the sized length to the least one, and the gate lag's share."""
    result = {}
    for corner in dict.fromkeys(row.corner for row in rows):
        mine = sorted((row for row in rows if row.corner == corner), key=lambda row: row.length)
        at_sized = [row for row in mine if row.length == sized]
        if not at_sized:
            raise StudyError(f"{corner}: no row at the sized length {sized} um")
        shares = [row.lag_ua / row.slow_ua for row in mine]
        result[corner] = {
            "change": mine[0].slow_ua / at_sized[0].slow_ua - 1,
            "share_low": min(shares),
            "share_high": max(shares),
        }
    return result


def write_report(rows, sized, out, command):
    text = template("cascode_study.md.j2").render(
        rows=rows, corners=[corner[0] for corner in CORNERS], sized=sized, summary=summary(rows, sized),
        limit=ripple_limit(), values=VALUES,
        command=command, date=datetime.date.today().isoformat())
    Path(out).write_text(text)
    return Path(out)
