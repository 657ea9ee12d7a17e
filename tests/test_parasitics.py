# ------------------------------------------------------------------------------
# test_parasitics.py    Wiring capacitance read from small extracted netlists
# ------------------------------------------------------------------------------

import pytest

from jalstimsizer.cli import main
from jalstimsizer.parasitics import ParasiticsError, coupling

NETLIST = """\
* small, extracted by hand
.subckt small tap vro1 vro2 vss
X0 vro1 tap vss vss sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=0.5
X1 tap vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw0 tap vro1 1.2e-15
Cw1 vro1 tap 0.3e-15
Cw2 tap vro2 2.5f
cw3 TAP vro2
+ 4e-16
Cw4 tap vss 9e-15
Cw5 vro1 vro2 7e-15
.ends small
"""

# vro1: 1.2 + 0.3 fF, the second with its nodes the other way round; vro2:
# 2.5 + 0.4 fF. The 9 fF to vss and the 7 fF between vro1 and vro2 do not count.
VRO1, VRO2 = 1.5e-15, 2.9e-15


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "small.spice"
    path.write_text(NETLIST)
    return path


def test_sum_by_hand(netlist):
    result = coupling(netlist, "tap", ["vro1", "vro2"])
    assert result.pairs == pytest.approx({"vro1": VRO1, "vro2": VRO2}, rel=1e-12)
    assert result.total == pytest.approx(VRO1 + VRO2, rel=1e-12)


def test_command_prints_femtofarads(netlist, capsys):
    assert main(["wiring", str(netlist), "tap", "vro1", "vro2"]) == 0
    assert capsys.readouterr().out.splitlines() == ["tap to vro1: 1.500 fF", "tap to vro2: 2.900 fF",
                                                    "tap total: 4.400 fF"]


# ---- Failures ----------------------------------------------------------------
def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(ParasiticsError, match="cannot read"):
        coupling(tmp_path / "nowhere.spice", "tap", ["vro1"])
    assert main(["wiring", str(tmp_path / "nowhere.spice"), "tap", "vro1"]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(NETLIST.replace("2.5f", "2,5f"))
    with pytest.raises(ParasiticsError, match=r"garbled.spice:8: capacitor Cw2 has value '2,5f'"):
        coupling(path, "tap", ["vro1", "vro2"])


@pytest.mark.parametrize("net, others, absent", [("tap", ["vro1", "vr02"], "vr02"), ("tapp", ["vro1"], "tapp")])
def test_misspelt_net_fails(netlist, capsys, net, others, absent):
    with pytest.raises(ParasiticsError, match=f"no element on net {absent}$"):
        coupling(netlist, net, others)
    assert main(["wiring", str(netlist), net, *others]) == 2
    assert f"no element on net {absent}" in capsys.readouterr().err
