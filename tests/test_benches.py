# ------------------------------------------------------------------------------
# test_benches.py    Bench conditions include and the deck reader
# ------------------------------------------------------------------------------

import re

import pytest

from jalstimsizer.benches import CONDITIONS, BenchError, deck_text, render_conditions, write_conditions
from jalstimsizer.gmid import run_ngspice
from jalstimsizer.kit import SizesError

BENCHES = "blocks/stim_driver/benches"


# ---- Writer ------------------------------------------------------------------
def test_every_parameter_written_once(root, bench_parameters):
    text = (root / BENCHES / CONDITIONS).read_text()
    for kind in (".param", ".csparam"):
        names = re.findall(rf"^{re.escape(kind)} (\w+) +=", text, re.M)
        assert names == list(bench_parameters), kind


def test_values_read_back_in_ngspice(tmp_path):
    """Each value as a source in the netlist and as a vector in .control."""
    values = {"iref_a": 2e-6, "region1_vcc": 5.04, "region1_high": 133e3}
    (tmp_path / CONDITIONS).write_text(render_conditions(values, ["conditions.toml"]))
    deck = f""".include {tmp_path / CONDITIONS}
Iref 0 a {{iref_a}}
Ra   a 0 1
Vcc  vcc 0 {{region1_vcc}}
Rcc  vcc 0 {{region1_high}}
.control
op
let netlist_iref = v(a)
let netlist_load = v(vcc) / abs(i(vcc))
print netlist_iref netlist_load
echo vectors $&iref_a $&region1_vcc $&region1_high
.endc
.end
"""
    code, log = run_ngspice("* read back\n" + deck, tmp_path / "run", "read_back", AssertionError)
    text = log.read_text()
    assert code == 0, text[-2000:]
    assert float(re.search(r"^netlist_iref = (\S+)", text, re.M)[1]) == pytest.approx(2e-6)
    assert float(re.search(r"^netlist_load = (\S+)", text, re.M)[1]) == pytest.approx(133e3)
    assert [float(value) for value in re.search(r"^vectors (.*)$", text, re.M)[1].split()] == [2e-6, 5.04, 133e3]


@pytest.mark.parametrize("values, match", [
    ({"iref_a": 2.266667e-6}, "six significant digits"),
    ({"iref_a": "2u"}, "not a number"),
    ({"iref_a": True}, "not a number"),
    ({"Region1": 5.04}, "no SPICE names"),
    ({}, "no bench parameters"),
])
def test_unwritable_values_fail(values, match):
    with pytest.raises(BenchError, match=match):
        render_conditions(values, ["conditions.toml"])


def test_six_digits_written():
    text = render_conditions({"iref_raised_a": 2.26666e-6}, ["conditions.toml"])
    assert ".param iref_raised_a = 2.26666e-06\n" in text


def test_missing_conditions_fail(tmp_path):
    block = tmp_path / "blocks" / "stim_driver"
    block.mkdir(parents=True)
    with pytest.raises(SizesError, match="conditions"):
        write_conditions(block, tmp_path / CONDITIONS)
    assert not (tmp_path / CONDITIONS).exists()


# ---- Deck reader -------------------------------------------------------------
# The decks that move VDD take the fading IREF source as well
FADING = ("idle.sp", "stress.sp", "supply.sp")


def test_every_deck_includes_the_conditions(root):
    decks = sorted((root / BENCHES).glob("*.sp"))
    assert len(decks) == 10
    for deck in decks:
        included = re.findall(r"^\.include (\S+)$", deck_text(deck), re.M)
        assert included[0] == str(root / BENCHES / CONDITIONS), deck.name
        expected = [str(root / BENCHES / "iref_source.spice")] if deck.name in FADING else []
        assert included[1:] == expected, deck.name


def test_relative_include_made_absolute(tmp_path):
    (tmp_path / "values.spice").write_text(".param a = 1\n")
    (tmp_path / "deck.sp").write_text("* deck\n.include values.spice\n.INC 'values.spice'\n.include /abs/kept.spice\n")
    assert deck_text(tmp_path / "deck.sp").splitlines() == [
        "* deck", f".include {tmp_path / 'values.spice'}", f".INC '{tmp_path / 'values.spice'}'",
        ".include /abs/kept.spice"]


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n.include values.spice\n")
    with pytest.raises(BenchError, match="values.spice, which is missing"):
        deck_text(tmp_path / "deck.sp")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        deck_text(tmp_path / "deck.sp")
