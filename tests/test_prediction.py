# ------------------------------------------------------------------------------
# test_prediction.py    Headroom equations against ngspice at one point
# ------------------------------------------------------------------------------

import pytest

from jalstimsizer.lookup import TableError
from jalstimsizer.predict import (CURRENTS, GROUPS, NODES, ORDER, Comparison, PredictionError, figures,
                                  predict, rows, run_deck, setup, simulate, tabled, write_report)

BLOCK = "blocks/stim_driver"


@pytest.fixture(scope="module")
def point(root, tables):
    """The committed sizes at tt at the region 1 top."""
    return setup(root / BLOCK, tables)


@pytest.fixture(scope="module")
def simulated(point, tmp_path_factory):
    return simulate(point, tmp_path_factory.mktemp("prediction"))


@pytest.fixture(scope="module")
def predicted(point):
    return predict(point)


@pytest.fixture(scope="module")
def at_nodes(point, simulated):
    return tabled(point, simulated)


# ---- Predicted point against ngspice -----------------------------------------
def test_protect_tap(predicted, simulated):
    assert predicted.nodes["tap"] == pytest.approx(simulated.nodes["tap"], rel=0.25)


@pytest.mark.parametrize("node", NODES)
def test_node_drop(predicted, simulated, node):
    """Each node as its drop from VCC or its height above ground, where a
    window on the absolute voltage would hide a factor of 2."""
    assert simulated.drops()[node] > 0
    assert predicted.drops()[node] == pytest.approx(simulated.drops()[node], rel=0.25)


@pytest.mark.parametrize("branch", CURRENTS)
def test_branch_current(predicted, simulated, branch):
    assert simulated.currents[branch] > 0
    assert predicted.currents[branch] == pytest.approx(simulated.currents[branch], rel=0.25)


ROUT_LOW = ("on the sizes of the sizes step, with the cascodes 3.0 um by 0.6 um, the equations give 5.433 MOhm "
            "against ngspice's 8.648 MOhm at tt, 5.04 V and 133 kOhm (0.63 times), low and so on the ripple "
            "constraint's safe side")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=ROUT_LOW)
def test_output_resistance(predicted, simulated):
    """Into the electrode with RL left out: the cascode formula on the
    tables' gm, gds and gmb against one AC point."""
    assert simulated.rout > 1e6
    assert predicted.rout == pytest.approx(simulated.rout, rel=0.25)


@pytest.mark.parametrize("group", GROUPS)
def test_gm_id(predicted, simulated, group):
    assert predicted.gm_id[group] == pytest.approx(simulated.gm_id[group], rel=0.25)


@pytest.mark.parametrize("upper, lower", ORDER)
def test_stack_order(predicted, simulated, upper, lower):
    """Each step down the stack has ngspice's sign."""
    step, simulated_step = predicted.steps()[upper, lower], simulated.steps()[upper, lower]
    assert (step > 0) == (simulated_step > 0), (step, simulated_step)


# ---- Tables at ngspice's own nodes -------------------------------------------
# The tables are swept at 10 um, and MBB is 1.4 um by 0.5 um on the sizes of
# the sizes step.
WIDTH_MISSES = {
    "mbb":  "the tables give MBB's gm/ID at ngspice's nodes as 13.63 /V against ngspice's 10.06 /V (1.36 times)",
}


def test_output_resistance_at_simulated_nodes(at_nodes, simulated):
    assert at_nodes.rout == pytest.approx(simulated.rout, rel=0.25)


@pytest.mark.parametrize("group", [pytest.param(group, marks=pytest.mark.xfail(
    strict=True, raises=AssertionError, reason=WIDTH_MISSES[group])) if group in WIDTH_MISSES else group
    for group in GROUPS])
def test_gm_id_at_simulated_nodes(at_nodes, simulated, group):
    assert at_nodes.gm_id[group] == pytest.approx(simulated.gm_id[group], rel=0.25)


def test_report_holds_every_figure(point, predicted, simulated, at_nodes, tmp_path):
    comparison = Comparison(point, predicted, simulated, at_nodes)
    path = write_report(comparison, tmp_path)
    lines = [line for line in path.read_text().splitlines() if line.startswith("| ")]
    assert len(rows(comparison)) == 1 + len(NODES) + len(CURRENTS) + 1 + len(GROUPS)
    assert len(lines) == 2 + len(rows(comparison))


# ---- Inputs and ngspice output -----------------------------------------------
def test_missing_tables_fail(root, tmp_path):
    with pytest.raises(TableError, match="missing"):
        setup(root / BLOCK, tmp_path / "gmid")


@pytest.mark.parametrize("text, match", [
    ("", "printed 0 times"),
    ("rout = 2.6e+07\nrout = 2.6e+07\n", "printed 2 times"),
    ("rout = 2.6e+0x\n", "no number"),
    ("rout = nan\n", "not finite"),
])
def test_garbled_output_fails(text, match):
    with pytest.raises(PredictionError, match=match):
        figures(text, ["rout"], "point.log")


def test_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(PredictionError, match="exit code"):
        run_deck("* no such cell\nXdut a b nocell\n.control\nop\n.endc\n.end\n", tmp_path)
