# ------------------------------------------------------------------------------
# test_crossings.py    Crossing limits and the corner header
# ------------------------------------------------------------------------------

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jalstimsizer.crossings import (CASES, FIGURES, RIPPLE_POINTS, CrossingError, Result, closest, judge, main,
                                   printed, read_limits, simulate)
from jalstimsizer.kit import COMBINED, SizesError, corner_header

ROOT = Path(__file__).resolve().parent.parent
STEP = 1e-6


# ---- Limits ------------------------------------------------------------------

def write_limits(folder, rows, name="limits.toml"):
    text = ""
    for row in rows:
        text += "[[spec]]\n" + "".join(f"{key} = {value!r}\n".replace("'", '"') for key, value in row.items())
    path = folder / name
    path.write_text(text)
    return path


def inside(limit):
    """A value well within a figure's bounds."""
    if limit.low is not None and limit.high is not None:
        return (limit.low + limit.high) / 2
    if limit.low is not None:
        return limit.low + 1
    return limit.high - 1


def project_limits():
    return read_limits([ROOT / "signoff/stim_driver.limits.toml", ROOT / "signoff/stim_driver.toml"])


def bounds():
    return [(figure, side) for figure, limit in project_limits().items()
            for side in ("low", "high") if getattr(limit, side) is not None]


def test_project_rows_read():
    limits = project_limits()
    assert set(limits) <= set(FIGURES)
    names = [row.name for limit in limits.values() for row in limit.rows]
    assert "output_current" in names
    assert "output_current_mismatch" not in names and "vcc_ripple_mismatch" not in names


@pytest.mark.parametrize("figure, side", bounds())
def test_each_bound_of_the_project(figure, side):
    limits = project_limits()
    edge = getattr(limits[figure], side)
    values = {name: [inside(limit)] for name, limit in limits.items()}
    outward = -1 if side == "low" else 1

    values[figure] = [edge - outward * STEP * max(abs(edge), 1)]
    assert judge(limits, values) == []

    values[figure] = [edge + outward * STEP * max(abs(edge), 1)]
    misses = judge(limits, values)
    assert misses and {miss.row.figure for miss in misses} == {figure}


@pytest.mark.parametrize("value, missed", [(29.99, True), (30.01, False), (49.99, False), (50.01, True)])
def test_window(tmp_path, value, missed):
    path = write_limits(tmp_path, [{"name": "current", "figure": "load.iout_ua", "min": 30, "max": 50, "unit": "uA"}])
    limits = read_limits([path])
    misses = judge(limits, {"load.iout_ua": [40.0, value, 41.0]})
    assert [str(miss) for miss in misses] == ([f"current ({value:.4g} uA)"] if missed else [])


WIDE = {"name": "wide", "figure": "ripple.iout_pp_ua", "min": 0.1, "max": 2.0}
TIGHT = {"name": "tight", "figure": "ripple.iout_pp_ua", "min": 0.2, "max": 1.5}


@pytest.mark.parametrize("rows", [[WIDE, TIGHT], [TIGHT, WIDE]], ids=["wide_first", "tight_first"])
def test_tighter_row_wins(tmp_path, rows):
    limits = read_limits([write_limits(tmp_path, rows)])
    limit = limits["ripple.iout_pp_ua"]
    assert (limit.low, limit.high) == (0.2, 1.5)
    for value in (0.15, 1.6):
        misses = judge(limits, {"ripple.iout_pp_ua": [1.0, value]})
        assert [(miss.row.name, miss.value) for miss in misses] == [("tight", value)]
    assert judge(limits, {"ripple.iout_pp_ua": [0.25, 1.4]}) == []


def test_rows_in_two_files_combine(tmp_path):
    first = write_limits(tmp_path, [WIDE], "first.toml")
    second = write_limits(tmp_path, [TIGHT], "second.toml")
    limit = read_limits([first, second])["ripple.iout_pp_ua"]
    assert (limit.low, limit.high) == (0.2, 1.5)


def test_mismatch_rows_left_out(tmp_path):
    rows = [dict(WIDE), dict(TIGHT, samples=20)]
    limit = read_limits([write_limits(tmp_path, rows)])["ripple.iout_pp_ua"]
    assert (limit.low, limit.high) == (0.1, 2.0)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CrossingError, match="is missing"):
        read_limits([tmp_path / "stim_driver.limits.toml"])


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]\nname = "output_current"\n')
    with pytest.raises(CrossingError, match="not valid TOML"):
        read_limits([path])


@pytest.mark.parametrize("row, message", [
    ({"name": "current", "figure": "load.iout_ua", "min": "30"}, "not a number"),
    ({"name": "current", "figure": "load.iout_ua", "unit": "uA"}, "neither min nor max"),
    ({"name": "current", "figure": "load.iout_na", "min": 30}, "do not measure"),
])
def test_unusable_row_fails(tmp_path, row, message):
    with pytest.raises(CrossingError, match=message):
        read_limits([write_limits(tmp_path, [row])])


def test_figure_without_values_fails(tmp_path):
    limits = read_limits([write_limits(tmp_path, [WIDE])])
    with pytest.raises(CrossingError, match="no value"):
        judge(limits, {"load.iout_ua": [31.0]})
    with pytest.raises(CrossingError, match="cannot be judged"):
        judge(limits, {"ripple.iout_pp_ua": [1.0, float("nan")]})


def test_closest_met_value(tmp_path):
    limits = read_limits([write_limits(tmp_path, [TIGHT])])
    results = [Result(case, {"ripple.iout_pp_ua": values}) for case, values in
               zip(CASES, ([0.3, 1.4], [0.25, 1.45], [1.7]))]
    for result in results:
        result.misses = judge(limits, result.values)
    margin, name, row, value, edge = closest(results, limits)
    assert (name, row.name, value, edge) == (CASES[1].name, "tight", 1.45, 1.5)


@pytest.mark.parametrize("slow_at", [0, RIPPLE_POINTS // 2, RIPPLE_POINTS - 1])
@pytest.mark.parametrize("fast_at", [RIPPLE_POINTS, RIPPLE_POINTS + RIPPLE_POINTS // 2, 2 * RIPPLE_POINTS - 1])
@pytest.mark.parametrize("slow_peak, fast_peak", [(0.9, 0.6), (0.6, 0.9)], ids=["slow_larger", "fast_larger"])
def test_worst_ripple_of_each_waveform(slow_at, fast_at, slow_peak, fast_peak):
    values = [0.1 + 0.01 * index for index in range(2 * RIPPLE_POINTS)]
    values[slow_at] = slow_peak
    values[fast_at] = fast_peak
    result = Result(CASES[0], {"ripple.iout_pp_ua": values})
    assert (result.slow_ripple, result.fast_ripple) == (slow_peak, fast_peak)


# ---- Bench output ------------------------------------------------------------

def test_wrong_print_count_fails():
    text = "".join(f"iout_ua = {31 + index}\n" for index in range(7))
    assert printed(text + "iout_ua = 38\n", "iout_ua", 8, "load") == [31, 32, 33, 34, 35, 36, 37, 38]
    with pytest.raises(CrossingError, match="printed 7 times, not 8"):
        printed(text, "iout_ua", 8, "load")


def test_failed_run_fails(tmp_path):
    deck = "* unknown cell\nXdut a b nocell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(CrossingError, match="ngspice failed"):
        simulate(deck, tmp_path / "run", "deck")


# ---- Command bench -----------------------------------------------------------

def test_command_prints_every_load_figure(tmp_path, capsys):
    netlist = ROOT / "blocks/stim_driver/stim_driver.spice"
    assert main(["--netlist", str(netlist), "--folder", str(tmp_path), "--cases", "sf_cold,fs_hot"]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["iout_ua"] * 16 + ["ro_kohm"] * 16 + ["iref_headroom_v"] * 2 + ["t90_us"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["fs_hot", "sf_cold"]
    # only sf_cold of the two is a trough case
    assert sorted(path.name for path in (tmp_path / "sf_cold").iterdir()) == ["load", "trough"]
    assert sorted(path.name for path in (tmp_path / "fs_hot").iterdir()) == ["load"]


@pytest.mark.parametrize("arguments, code, message", [
    (["--netlist", "absent.spice", "--cases", "sf_cold"], 1, "is missing"),
    (["--netlist", "blocks/stim_driver/stim_driver.spice", "--cases", "sf_nokit"], 2, "unknown cases sf_nokit"),
])
def test_command_failures(tmp_path, capsys, arguments, code, message):
    assert main(arguments + ["--folder", str(tmp_path)]) == code
    assert message in capsys.readouterr().err


def test_command_needs_its_inputs(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2


# ---- Corner header -----------------------------------------------------------
# The sheet resistance of res_high_po in the kit's parameter files: 325 Ohm/sq,
# 45 Ohm/sq more at res high and 48 less at res low.
SHEET = 325.0
SHIFT = {"high": 45.0, "nom": 0.0, "low": -48.0}

RESISTOR = "XRO top 0 0 sky130_fd_pr__res_high_po_0p35 L=1.04\n"
MEASURE = """Vr top 0 1
.control
op
let r_ohm = 1 / abs(i(vr))
print r_ohm
.endc
.end
"""


def resistance(folder, netlist, corner):
    header = corner_header("tt", 27, 1.8, netlist, res=corner, cap=corner)
    text = simulate(header + MEASURE, folder / corner, "resistor")
    return printed(text, "r_ohm", 1, corner)[0]


@pytest.fixture(scope="module")
def resistances(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistor")
    netlist = folder / "resistor.spice"
    netlist.write_text(RESISTOR)
    with ThreadPoolExecutor(max_workers=3) as pool:
        found = {corner: pool.submit(resistance, folder, netlist, corner) for corner in SHIFT}
        return {corner: future.result() for corner, future in found.items()}


@pytest.mark.parametrize("corner", ["high", "low"])
def test_resistor_follows_sheet_resistance(resistances, corner):
    ratio = resistances[corner] / resistances["nom"]
    assert ratio == pytest.approx((SHEET + SHIFT[corner]) / SHEET, rel=0.03)


def test_header_lines(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(RESISTOR)
    header = corner_header("ss", -25, 1.60, netlist, "high", "high").splitlines()
    assert header[0] == "* run at ss, 1.6 V, -25 C, res high, cap high"
    includes = [line.split("/")[-1] for line in header if line.startswith(".include")]
    assert includes[:3] == ["parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice"]
    assert includes[-3:] == ["res_high__cap_high.spice", "res_high__cap_high__lin.spice", "cell.spice"]
    assert header[-4:-1] == [".option reltol=1e-4", ".temp -25", ".param vdd=1.6"]


def fake_kit(folder, netlist):
    """The file names of the real header as empty files under another PDK root."""
    real = corner_header("ff", 125, 1.95, netlist, "low", "low")
    combined = re.search(r"\.include (\S+?/sky130A/)", real).group(1)
    for line in real.splitlines():
        if line.startswith(".include") and COMBINED in line:
            path = folder / "sky130A" / line.split(" ", 1)[1][len(combined):]
            path.parent.mkdir(parents=True, exist_ok=True)
            path.touch()
    return folder


def test_missing_model_file_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(RESISTOR)
    kit = fake_kit(tmp_path / "pdk", netlist)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    assert corner_header("ff", 125, 1.95, netlist, "low", "low")

    missing = kit / "sky130A" / COMBINED / "rescap" / "res_low__cap_low__lin.spice"
    missing.unlink()
    with pytest.raises(SizesError, match="res_low__cap_low__lin.spice"):
        corner_header("ff", 125, 1.95, netlist, "low", "low")


def test_unknown_kit_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(RESISTOR)
    with pytest.raises(SizesError, match="model files missing"):
        corner_header("tt", 27, 1.8, netlist, kit="nokit")
