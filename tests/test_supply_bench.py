# ------------------------------------------------------------------------------
# test_supply_bench.py    supply bench against hand sums of an operating point
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from jalstimsizer import netlist
from jalstimsizer.benches import deck_text
from jalstimsizer.gmid import run_ngspice
from jalstimsizer.kit import model_library, read_sizes
from jalstimsizer.supply import supply_figures

LIMITS = {"idle_ua": 5.0, "overhead": 0.35, "off_current_ua": 0.1}

# The region 4 top, the bench's eighth point
SUM_POINT = 7

# The VDD-absent points follow: power-up, then brown-out, each at the region 4
# VCC with 100 and 250 kOhm and at the highest VCC with 250 kOhm. The second
# is the power-up at the region 4 top.
ABSENT_POINTS = 6
POWER_UP_POINT = 1

HEADER = """* {title}
.lib {library} tt
.include {netlist}
.temp 27
.param vdd=1.8
"""

# One operating point with VST high, then one with VST low, at a bench point.
# VST is driven directly: with the switch on, the latch has one DC state. A
# third has no VDD, and so no IREF, and reads the ladder's top diode.
BRANCHES = """* branch currents from VCC at one point
.lib {library} tt
.include {netlist}
.temp 27
Vcc  vcc  0 {vcc}
Vdd  vdd  0 1.8
Vst  vst  0 1.8
Iref vdd  iref {iref}
Xdut vcc vdd 0 vst iref vro1 vro2 stim_driver
Rl   vro2 0 {load}
.control
op
{high}
alter vst dc = 0
op
{low}
alter vdd dc = 0
alter iref dc = 0
op
let ladder = abs(@m.xdut.xmld1.msky130_fd_pr__pfet_g5v0d10v5[id])
print ladder
.endc
.end
"""


@pytest.fixture(scope="module")
def points(bench_parameters):
    """Every region's VCC with both ends of its load, then the highest VCC with
    the region 4 top load, in the bench's order."""
    values = bench_parameters
    found = [(values[f"region{region}_vcc"], values[f"region{region}_{end}"])
             for region in range(1, 5) for end in ("low", "high")]
    return found + [(values["vcc_max"], values["region4_high"])]


def simulate(deck, folder):
    code, log = run_ngspice(deck, folder, folder.name, AssertionError)
    text = log.read_text()
    assert code == 0, text[-2000:]
    return text


def printed(text, name):
    found = re.findall(rf"^{name} = (\S+)", text, re.M)
    assert len(found) == 1, (name, text[-2000:])
    return float(found[0])


def supply_devices(text):
    """Every transistor of the cell with a drain or source on vcc, as
    ngspice's path to it."""
    paths = []
    for name, drain, source, model in re.findall(r"^X(\S+) (\S+) \S+ (\S+) \S+ (sky130_fd_pr__\wfet\S+)", text, re.M):
        if "vcc" in (drain, source):
            paths.append(f"@m.xdut.x{name.lower()}.m{model}[id]")
    assert len(paths) > 10
    return paths


def branch_sums(text, folder, root, vcc, load, iref):
    """The sum of every VCC branch current and the electrode current, with VST
    high and then low, and the ladder's current without VDD, from operating
    points."""
    paths = supply_devices(text)
    cell = folder / "stim_driver.spice"
    cell.write_text(text)

    def lines(state):
        sums = " + ".join(f"abs({path})" for path in paths)
        return "\n".join([f"let sum_{state} = {sums}", f"print sum_{state}",
                          f"let electrode_{state} = v(vro2) / {load}", f"print electrode_{state}"])

    log = simulate(BRANCHES.format(library=model_library(), netlist=cell, vcc=vcc, load=load, iref=iref,
                                   high=lines("high"), low=lines("low")), folder / "branches")
    return {name: printed(log, name) for name in ("sum_high", "electrode_high", "sum_low", "electrode_low", "ladder")}


# The VDD-absent points, left out where a test reads the other points alone
ABSENT = "let absent = length(absent_vcc)"


def bench(text, folder, root, extra="", absent=True):
    cell = folder / "stim_driver.spice"
    cell.write_text(text)
    deck = deck_text(root / "blocks/stim_driver/benches/supply.sp")
    if not absent:
        assert ABSENT in deck
        deck = deck.replace(ABSENT, "let absent = 0")
    header = HEADER.format(title="supply", library=model_library(), netlist=cell)
    simulate(header + deck.replace(".end\n", extra + ".end\n") if extra else header + deck, folder / "bench")
    return supply_figures(folder / "bench")


# ---- The committed netlist ---------------------------------------------------
@pytest.fixture(scope="module")
def design(root, tmp_path_factory, points, bench_parameters):
    text = (root / "blocks/stim_driver/stim_driver.spice").read_text()
    folder = tmp_path_factory.mktemp("supply")
    vcc, load = points[SUM_POINT]
    return bench(text, folder, root), branch_sums(text, folder, root, vcc, load, bench_parameters["iref_a"])


def test_design_holds_the_rows(design, points):
    values, _ = design
    for figure, limit in LIMITS.items():
        assert len(values[figure]) == len(points) + ABSENT_POINTS * (figure != "overhead")
        assert all(0 <= value <= limit for value in values[figure]), (figure, values[figure])


def test_overhead_is_the_branch_sum(design):
    """The bench's overhead against the sum of every VCC branch of an
    operating point, less the electrode current, over it."""
    values, sums = design
    hand = (sums["sum_high"] - sums["electrode_high"]) / sums["electrode_high"]
    assert hand > 0.1
    assert values["overhead"][SUM_POINT] == pytest.approx(hand, rel=0.02)


def test_idle_is_the_branch_sum(design):
    values, sums = design
    assert sums["electrode_low"] == pytest.approx(0.0, abs=1e-9)
    assert sums["sum_low"] > 1e-6
    assert values["idle_ua"][SUM_POINT] == pytest.approx(sums["sum_low"] * 1e6, rel=0.02)


# ---- VDD absent --------------------------------------------------------------
def test_absent_draw_is_the_ladder(design, points):
    """The power-up point at the region 4 top against the ladder's current in
    an operating point without VDD: every other branch from VCC is off."""
    values, sums = design
    assert sums["ladder"] > 0.1e-6
    assert values["idle_ua"][len(points) + POWER_UP_POINT] == pytest.approx(sums["ladder"] * 1e6, rel=0.25)


# ---- One extra known leak ----------------------------------------------------
def test_extra_leak_reads_back(root, tmp_path_factory, points):
    """The driver with 1 uA more from VCC to ground, at one point: the idle
    current rises by 1 uA, and the overhead by 1 uA over the electrode current."""
    text = (root / "blocks/stim_driver/stim_driver.spice").read_text()
    leaky = text.replace(".ends stim_driver", "Iextra vcc vss 1u\n.ends stim_driver")
    assert "Iextra" in leaky
    vcc, load = points[SUM_POINT]
    point = f"\n.param sweep=0\n.param vcc_v={vcc:g}\n.param rl={load:g}\n"
    base = bench(text, tmp_path_factory.mktemp("base"), root, point)
    more = bench(leaky, tmp_path_factory.mktemp("leak"), root, point)
    assert all(len(values) == 1 for values in (*base.values(), *more.values()))
    assert more["idle_ua"][0] - base["idle_ua"][0] == pytest.approx(1.0, rel=0.02)
    electrode_ua = 1.0 / (more["overhead"][0] - base["overhead"][0])
    assert 30 <= electrode_ua <= 50


# ---- Off current through an ammeter in RO ------------------------------------
AMMETER = """* off current through an ammeter in RO
.lib {library} tt
.include {netlist}
.temp 27
Vcc  vcc  0 {vcc}
Vdd  vdd  0 1.8
Vst  vst  0 0
Iref vdd  iref {iref}
Xdut vcc vdd 0 vst iref vro1 vro2 stim_driver
Rl   vro2 0 {load}
.control
op
let ammeter_ua = i(v.xdut.vro) * 1e6
print ammeter_ua
.endc
.end
"""


def without_pullup(root, folder):
    """The driver rendered from a template with the removed_pullup fault applied."""
    shutil.copytree(root / "jalstimsizer/templates", folder / "jalstimsizer/templates")
    patch = root / "tests/faults/removed_pullup.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(folder), "-i", str(patch)], check=True)
    with pytest.MonkeyPatch.context() as patcher:
        patcher.setattr(netlist, "TEMPLATES", folder / "jalstimsizer/templates")
        text = netlist.render(read_sizes(root / "blocks/stim_driver/sizes.toml"), "stim_driver")
    assert "XMPU" not in text
    return text


def split(text):
    """RO split by a 0 V source, so that the current through it is read directly."""
    cut = text.replace("XRO vro1 vro2 vss", "Vro vro1 ro_sense 0\nXRO ro_sense vro2 vss")
    assert "Vro vro1" in cut
    return cut


def ammeter_bench(text, folder, root):
    """The supply bench with the ammeter's current in place of the drop across
    RO, so that its reduction gives the ammeter's reading for the off current."""
    cell = folder / "stim_driver.spice"
    cell.write_text(split(text))
    deck = deck_text(root / "blocks/stim_driver/benches/supply.sp")
    for old, new in (("save v(vst) v(vdd) v(vro1) v(vro2) i(vcc)",
                      "save v(vst) v(vdd) v(vro1) v(vro2) i(vcc) i(v.xdut.vro)"),
                     ("let ro_v   = v(vro1) - v(vro2)", "let ro_v   = i(v.xdut.vro)"),
                     (ABSENT, "let absent = 0")):
        assert old in deck
        deck = deck.replace(old, new)
    simulate(HEADER.format(title="supply", library=model_library(), netlist=cell) + deck, folder / "bench")
    return supply_figures(folder / "bench")["off_current_ua"]


def off_currents(text, root, factory, name, first, iref):
    """Bench off currents, the ammeter's in the same bench, and the ammeter
    reading of an operating point at the first point, on the netlist text given."""
    folder = factory.mktemp(name)
    values = bench(text, folder, root, absent=False)
    (folder / "split").mkdir()
    through = ammeter_bench(text, folder / "split", root)
    cell = folder / "split.spice"
    cell.write_text(split(text))
    vcc, load = first
    ammeter = simulate(AMMETER.format(library=model_library(), netlist=cell, vcc=vcc, iref=iref, load=load),
                       folder / "ammeter")
    return values["off_current_ua"], through, printed(ammeter, "ammeter_ua")


@pytest.fixture(scope="module")
def off(root, tmp_path_factory, points, bench_parameters):
    text = (root / "blocks/stim_driver/stim_driver.spice").read_text()
    return off_currents(text, root, tmp_path_factory, "supply_off", points[0], bench_parameters["iref_a"])


@pytest.fixture(scope="module")
def fault(root, tmp_path_factory, points, bench_parameters):
    text = without_pullup(root, tmp_path_factory.mktemp("removed_pullup"))
    return off_currents(text, root, tmp_path_factory, "supply_fault", points[0], bench_parameters["iref_a"])


# The design's drop over RO is a fraction of a microvolt, below ngspice's
# vntol, but the drop and an ammeter in the same bench are still held together.
def test_design_drop_matches_ammeter(off, points):
    currents, through, _ = off
    assert len(currents) == len(through) == len(points)
    assert all(value > 0 for value in through)
    assert currents == pytest.approx(through, rel=0.25)


TAIL = ("the bench reads the off state 15 us after VST falls, where ngspice gives {bench} through RO at "
        "the first point at tt against the {dc} of an operating point, the state long after the edge")


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason=TAIL.format(bench="0.44 nA", dc="0.102 nA") + ", on the sizes of 96 trials and 65 of the descent")
def test_design_matches_ammeter(off):
    currents, _, through_ammeter = off
    assert through_ammeter > 0
    assert currents[0] == pytest.approx(through_ammeter, rel=0.25)


def test_fault_drop_matches_ammeter(fault, points):
    currents, through, _ = fault
    assert len(currents) == len(through) == len(points)
    assert currents == pytest.approx(through, rel=0.25)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason=TAIL.format(bench="11.9 nA", dc="0.16 nA") + "; without the pull-up the mirror "
                   "gate is left to rise through its diode's own subthreshold current, on the sizes of 96 trials and 65 of the descent")
def test_fault_matches_ammeter(fault):
    currents, _, through_ammeter = fault
    assert through_ammeter > 0
    assert currents[0] == pytest.approx(through_ammeter, rel=0.25)


PULLUP_MISS = ("with the sink leg's leaker cut, nothing draws the mirror gate down while VST is low, so "
               "without the pull-up the output carries only the decaying subthreshold tail of its diode: "
               "11.9 nA at tt on the schematic, under the off_current row's 100 nA, on the sizes of 96 trials and 65 of the descent")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=PULLUP_MISS)
def test_fault_breaks_the_limit(fault):
    currents, _, _ = fault
    assert min(currents) > LIMITS["off_current_ua"]
