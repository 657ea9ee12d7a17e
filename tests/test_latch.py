# ------------------------------------------------------------------------------
# test_latch.py    Level shifter equations against ngspice operating points
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from jalstimsizer.designs.stim_driver import (COLD_CORNERS, FLIP_RATIO, LATCH_LEAK, LATCH_SETTLING, PULLUP_VSD,
                                              flip, flip_time, groups, latch_lowest, pullup_current,
                                              read_conditions, release)
from jalstimsizer.latch import crossing
from jalstimsizer.gmid import read_grid, run_ngspice
from jalstimsizer.kit import corner_header, read_sizes

BLOCK = "blocks/stim_driver"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"


def device(name, d, g, s, b, model, size):
    return f"X{name} {d} {g} {s} {b} {model} W={size['w']} L={size['l']}"


def operating_point(folder, corner, body, names):
    """One ngspice operating point of the devices given at a table corner;
    each named figure, printed once."""
    folder.mkdir(parents=True, exist_ok=True)
    empty = folder / "empty.spice"
    empty.write_text("* no cell\n")
    process, temp = read_grid().corner(corner).process, read_grid().corner(corner).temp
    deck = corner_header(process, temp, 1.8, empty) + body + "\n.control\nop\n" \
        + "\n".join(f"print {name}" for name in names) + "\n.endc\n.end\n"
    code, log = run_ngspice(deck, folder, "point", AssertionError)
    text = log.read_text()
    assert code == 0, text[-2000:]
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)", text, re.M)
        assert len(found) == 1, (name, text[-2000:])
        values[name] = float(found[0])
    return values


@pytest.fixture(scope="module")
def sizes(root):
    return read_sizes(root / BLOCK / "sizes.toml")


@pytest.fixture(scope="module")
def g(sizes, tables):
    return groups(sizes, tables)


@pytest.fixture(scope="module")
def conditions(root):
    return read_conditions(root / BLOCK)


@pytest.fixture(scope="module")
def limits(root):
    from jalstimsizer.designs.stim_driver import study_limits
    return study_limits(root / BLOCK)


# ---- The fight at fs, -25 C, 9.63 V and VDD 1.60 V --------------------------
@pytest.fixture(scope="module")
def fight(sizes, g, conditions, tmp_path_factory):
    """The switch side and the holding PMOS at the equations' own node and
    gate: the held node forced to where the other latch PMOS starts to turn,
    the holding PMOS's gate at the lowest latch level."""
    vcc, vdd = conditions.vcc_high, conditions.vdd[0]
    tap = sizes["ladder"]["protect_tap"] * vcc
    predicted = flip(g, "fs_cold", vcc, tap, vdd)
    d = sizes["device"]
    body = "\n".join([
        f"Vcc vcc 0 {vcc}", f"Vtap tap 0 {tap}", f"Vsw sw 0 {vdd}",
        f"Vnode node 0 {predicted.node}", f"Vgate gate 0 {predicted.lowest}",
        "Vdown node lsa 0", "Vhold vcc hs 0",
        device("MLA1", "la1", "sw", "0", "0", NMOS, d["shifter_switch"]),
        device("MLA2", "ma", "tap", "la1", "0", NMOS, d["shifter_protect"]),
        device("MLA3", "ma", "tap", "lsa", "vcc", PMOS, d["shifter_protect_p"]),
        device("MLA4", "node", "gate", "hs", "hs", PMOS, d["shifter_latch"]),
    ])
    simulated = operating_point(tmp_path_factory.mktemp("fight"), "fs_cold", body, ("i(vdown)", "i(vhold)"))
    return predicted, simulated["i(vdown)"], simulated["i(vhold)"]


def test_pull_down_current(fight):
    predicted, down, _ = fight
    assert down > 0
    assert predicted.down == pytest.approx(down, rel=0.25)


def test_holding_current(fight):
    predicted, _, hold = fight
    assert hold > 0
    assert predicted.hold == pytest.approx(hold, rel=0.25)


def test_flip_ratio(fight):
    predicted, down, hold = fight
    assert down / hold >= FLIP_RATIO
    assert predicted.ratio == pytest.approx(down / hold, rel=0.25)


def test_fs_is_the_worst_cold_corner(g, conditions, sizes):
    vcc = conditions.vcc_high
    ratios = {corner: flip(g, corner, vcc, sizes["ladder"]["protect_tap"] * vcc, conditions.vdd[0]).ratio
              for corner in COLD_CORNERS}
    assert min(ratios, key=ratios.get) == "fs_cold", ratios


# ---- The release at the region 1 trough, sf, -25 C -------------------------
# Once the B side's switch lets go, the A side pulls lsa down against MLA4,
# whose gate sits on the floating lsb, and MLB4 charges lsb. Near threshold
# the narrow devices' own tables decide this within a few per cent.
def trough(conditions):
    return conditions.regions[0][0] - conditions.ripple_pp / 2


@pytest.fixture(scope="module")
def released(sizes, g, conditions, tmp_path_factory):
    vcc, vdd = trough(conditions), conditions.vdd[0]
    tap = sizes["ladder"]["protect_tap"] * vcc
    gate = latch_lowest(g, "sf_cold", vcc, tap, LATCH_LEAK)
    predicted = release(g, "sf_cold", vcc, tap, vdd, gate)
    d = sizes["device"]
    body = "\n".join([
        f"Vcc vcc 0 {vcc}", f"Vtap tap 0 {tap}", f"Vsw sw 0 {vdd}", f"Vgate gate 0 {gate}", "Vup gate lsbn 0",
        device("MLA1", "la1", "sw", "0", "0", NMOS, d["shifter_switch"]),
        device("MLA6", "la1", "sw", "0", "0", NMOS, d["shifter_switch"]),
        device("MLA2", "ma", "tap", "la1", "0", NMOS, d["shifter_protect"]),
        device("MLA3", "ma", "tap", "lsa", "vcc", PMOS, d["shifter_protect_p"]),
        device("MLA4", "lsa", "gate", "vcc", "vcc", PMOS, d["shifter_latch"]),
        device("MLB4", "lsbn", "lsa", "vcc", "vcc", PMOS, d["shifter_latch"]),
    ])
    simulated = operating_point(tmp_path_factory.mktemp("release"), "sf_cold", body, ("v(lsa)", "i(vup)"))
    return vcc, predicted, simulated["v(lsa)"], -simulated["i(vup)"]


def test_release_current_at_trough(released):
    """MLB4's current with lsa at its balance, where a factor of 2 shows."""
    _, predicted, _, current = released
    assert current > 0
    assert predicted.up == pytest.approx(current, rel=0.25)


def test_release_level_at_trough(released):
    """VCC less the balance of lsa, MLB4's gate drive."""
    vcc, predicted, node, _ = released
    assert vcc - node > 0
    assert vcc - predicted.node == pytest.approx(vcc - node, rel=0.25)


# ---- The flip time against the driver at the region 1 trough ---------------
# A capacitor of 300 fF on lsb, some fifteen times what its devices load it
# with on the schematic, sets the charge per volt that the flip time takes,
# so the transient holds the equations' current over the whole rise.
LOADED = 300e-15


@pytest.fixture(scope="module")
def loaded_netlist(root, tmp_path_factory):
    text = (root / BLOCK / "stim_driver.spice").read_text()
    text = text.replace(".ends stim_driver", f"Cflip lsb vss {LOADED}\n.ends stim_driver")
    path = tmp_path_factory.mktemp("loaded") / "stim_driver.spice"
    path.write_text(text)
    return path


def transient_flip(folder, corner, netlist, vcc, vdd):
    """Rise of VST at 5 us, and the time until lsa and lsb have each crossed
    the middle of their swing."""
    folder.mkdir(parents=True, exist_ok=True)
    process, temp = read_grid().corner(corner).process, read_grid().corner(corner).temp
    body = "\n".join([
        f"Vcc vcc 0 {vcc}", f"Vdd vdd 0 {vdd}", f"Vst vst 0 pulse(0 {vdd} 5u 1n 1n 20u 40u)", "Iref vdd iref 2u",
        "Xdut vcc vdd 0 vst iref vro1 vro2 stim_driver", "Rl vro2 0 133k", "Cl vro2 0 5p",
    ])
    deck = corner_header(process, temp, vdd, netlist) + body + \
        "\n.control\ntran 2n 12u 0 5n\nwrdata flip.txt v(vst) v(xdut.lsa) v(xdut.lsb)\n.endc\n.end\n"
    code, log = run_ngspice(deck, folder, "flip", AssertionError)
    assert code == 0, log.read_text()[-2000:]
    data = np.loadtxt(folder / "flip.txt")
    time, lsa, lsb = data[:, 0], data[:, 3], data[:, 5]
    start = lsb[time < 5e-6][-1]
    flips = [crossing(time, lsa, 5e-6, (vcc + lsa.min()) / 2, False),
             crossing(time, lsb, 5e-6, (start + vcc) / 2, True)]
    assert None not in flips, "the latch does not flip"
    return max(flips) - 5e-6, start


@pytest.mark.parametrize("corner", ["sf_cold", "fs_cold"])
def test_flip_time_at_trough(sizes, g, conditions, loaded_netlist, tmp_path_factory, corner):
    """sf is the slowest cold corner at the trough and fs among the fastest,
    some ten times apart."""
    vcc, vdd = trough(conditions), conditions.vdd[0]
    simulated, start = transient_flip(tmp_path_factory.mktemp(corner), corner, loaded_netlist, vcc, vdd)
    tap = sizes["ladder"]["protect_tap"] * vcc
    assert latch_lowest(g, corner, vcc, tap, LATCH_LEAK) == pytest.approx(start, abs=0.02)
    predicted = flip_time(g, corner, vcc, tap, vdd, LOADED, start=start)
    assert simulated > 0
    assert predicted == pytest.approx(simulated, rel=0.25)


def test_sf_is_the_slowest_flip_at_trough(g, conditions, sizes):
    vcc = trough(conditions)
    tap = sizes["ladder"]["protect_tap"] * vcc
    times = {corner: flip_time(g, corner, vcc, tap, conditions.vdd[0], conditions.latch_node)
             for corner in COLD_CORNERS}
    assert max(times, key=times.get) == "sf_cold", times


# ngspice's gmin holds the resting lsb some 0.2 V above where a junction
# leakage of 1 fA would, and the flip at the trough then takes about three
# times as long: 6.29 us at sf, -25 C with the extraction's latch_node, over
# the flip's share of the settling row.
@pytest.mark.xfail(strict=True, reason="the flip at the region 1 trough relies on ngspice's gmin to hold the "
                                       "resting latch node up (tests:misses row in signoff/pending)")
def test_flip_within_share_at_femtoampere_leakage(g, conditions, sizes, limits):
    from jalstimsizer.designs.stim_driver import FLIP_SHARE
    vcc = trough(conditions)
    tap = sizes["ladder"]["protect_tap"] * vcc
    start = latch_lowest(g, "sf_cold", vcc, tap, 1e-15)
    seconds = flip_time(g, "sf_cold", vcc, tap, conditions.vdd[0], conditions.latch_node, start=start)
    assert seconds <= FLIP_SHARE * limits["settling"] * 1e-6, seconds


# ---- The flip constraint at its limit ----------------------------------------
# The holding current scales with the latch PMOS's width, so a width that puts
# the ratio 5 % either side of the limit tests the constraint's sense.
@pytest.mark.parametrize("share, holds", [(0.95, True), (1.05, False)])
def test_flip_constraint_sense(sizes, tables, conditions, share, holds):
    vcc, vdd = conditions.vcc_high, conditions.vdd[0]
    tap = sizes["ladder"]["protect_tap"] * vcc
    base = flip(groups(sizes, tables), "fs_cold", vcc, tap, vdd)
    latch = dict(sizes["device"]["shifter_latch"])
    latch["w"] = latch["w"] * base.ratio / FLIP_RATIO * share
    wider = {**sizes, "device": {**sizes["device"], "shifter_latch": latch}}
    result = flip(groups(wider, tables), "fs_cold", vcc, tap, vdd)
    assert (result.ratio >= FLIP_RATIO) == holds, result.ratio


def test_first_shifter_never_flips(sizes, tables, conditions):
    """The shifter's switch and NMOS protect device of the diode-loaded
    shifter, 0.5 um wide and 4 um long, against the committed latch: the
    design review's R24."""
    vcc = conditions.vcc_high
    narrow = {"w": 0.5, "l": 4.0}
    first = {**sizes, "device": {**sizes["device"], "shifter_switch": narrow, "shifter_protect": narrow}}
    result = flip(groups(first, tables), "fs_cold", vcc, sizes["ladder"]["protect_tap"] * vcc, conditions.vdd[0])
    assert result.ratio < FLIP_RATIO


# ---- The pull-up at the region 1 trough, ss, -25 C ----------------------------
@pytest.fixture(scope="module")
def pullup(sizes, g, conditions, tmp_path_factory):
    """A latch node drawn down through its PMOS protect device at the
    settling current, and the pull-up with its gate on that node."""
    vcc = conditions.regions[0][0] - conditions.ripple_pp / 2
    tap = sizes["ladder"]["protect_tap"] * vcc
    current, level = pullup_current(g, "slow_cold", vcc, tap)
    d = sizes["device"]
    body = "\n".join([
        f"Vcc vcc 0 {vcc}", f"Vtap tap 0 {tap}", f"Ilatch vcc lsb {LATCH_SETTLING}",
        device("MLB3", "0", "tap", "lsb", "vcc", PMOS, d["shifter_protect_p"]),
        f"Vpg vcc pgd {PULLUP_VSD}", "Vup pgd pg 0",
        device("MPU", "pg", "lsb", "vcc", "vcc", PMOS, d["pullup"]),
    ])
    simulated = operating_point(tmp_path_factory.mktemp("pullup"), "slow_cold", body, ("v(lsb)", "i(vup)"))
    return vcc, current, level, simulated["v(lsb)"], abs(simulated["i(vup)"])


def test_pullup_gate_drive(pullup):
    """VCC less the latch level, where a factor of 2 or a swapped sense shows."""
    vcc, _, level, simulated, _ = pullup
    assert vcc - simulated > 0
    assert vcc - level == pytest.approx(vcc - simulated, rel=0.25)


def test_pullup_current_is_a_bound(pullup):
    """The pull-up's current rises steeply with its gate drive near its
    threshold: the equations read the latch level about 90 mV high, which
    takes the current to less than half of ngspice's. The sizing holds it as
    a lower bound, so it is tested on that side alone, and a reading above
    ngspice's by any factor fails."""
    _, current, _, _, simulated = pullup
    assert simulated > 0
    assert 0 < current <= simulated


# ---- The lowest latch level in the driver at 9.63 V, ff, 125 C ----------------
def test_lowest_level_bounds_the_driver(root, g, conditions, sizes, tmp_path_factory):
    """An operating point of the committed netlist with VST low, where the
    switch holds lsb down: the equations' lowest level lies at or under it,
    and VCC less it lies within a quarter of ngspice's."""
    vcc = conditions.vcc_high
    lowest = latch_lowest(g, "fast_hot", vcc, sizes["ladder"]["protect_tap"] * vcc)
    body = "\n".join([
        f".include {root / BLOCK / 'stim_driver.spice'}",
        f"Vcc vcc 0 {vcc}", "Vdd vdd 0 1.95", "Vst vst 0 0", "Iref vdd iref 2u",
        "Xdut vcc vdd 0 vst iref vro1 vro2 stim_driver", "Rl vro2 0 250k",
    ])
    simulated = operating_point(tmp_path_factory.mktemp("lowest"), "fast_hot", body,
                                ("v(xdut.lsb)", "v(xdut.lsa)"))
    assert simulated["v(xdut.lsa)"] == pytest.approx(vcc, abs=0.01)
    assert lowest <= simulated["v(xdut.lsb)"]
    assert vcc - lowest == pytest.approx(vcc - simulated["v(xdut.lsb)"], rel=0.25)


# ---- The sizes step's supply and pull-up constraints at their limits ----------
@pytest.fixture(scope="module")
def measured(root, sizes, tables, conditions):
    from jalstimsizer.designs import stim_driver as design
    block = root / BLOCK
    limits = design.study_limits(block)
    plan = design.floorplan(block)
    return design, limits, plan, design.measure(sizes, tables, conditions, limits, plan)


# Each constraint is met at zero or below, and each is the ratio of a figure
# to its limit less one (the settling row's limit sets the current that the
# pull-up must carry, inversely). A limit 2 % either side of the one that puts
# the constraint at zero must flip its sign.
@pytest.mark.parametrize("name, limit", [("overhead", "overhead"), ("idle", "idle"), ("pullup", "settling")])
@pytest.mark.parametrize("share, holds", [(1.02, True), (0.98, False)])
def test_constraint_at_its_limit(measured, conditions, name, limit, share, holds):
    design, limits, plan, base = measured
    at_zero = limits[limit] * (base.constraints[name] + 1.0)
    moved = {**limits, limit: at_zero * share}
    value = design.constraints(base.raw, conditions, moved)[name]
    assert (value <= 0) == holds, value
