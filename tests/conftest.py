# ------------------------------------------------------------------------------
# conftest.py    Shared paths for the tests
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from jalstimsizer.benches import bench_values, deck_text
from jalstimsizer.gmid import run_ngspice

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def bench_parameters():
    """The named numbers that the driver's decks read."""
    return bench_values(ROOT / "blocks" / "stim_driver")


@pytest.fixture(scope="session")
def tables():
    from jalstimsizer.lookup import Tables
    return Tables(ROOT / "build" / "gmid")


@pytest.fixture(scope="session")
def headroom(tables):
    """The headroom step on the committed sizes, without writing them."""
    from jalstimsizer.designs.stim_driver import run
    return run(ROOT / "blocks" / "stim_driver", tables)


def run_on_stand_in(bench, netlist, folder):
    """A bench deck of the driver run on a stand-in cell of ideal elements at VDD 1.8 V."""
    header = f"* {bench} bench on a stand-in\n.include {netlist}\n.param vdd=1.8\n"
    deck = deck_text(ROOT / "blocks" / "stim_driver" / "benches" / f"{bench}.sp")
    code, log = run_ngspice(header + deck, folder, bench, AssertionError)
    assert code == 0, log.read_text()[-2000:]
