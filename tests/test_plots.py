# ------------------------------------------------------------------------------
# test_plots.py    gm/ID plots of the 5 V transistors
# ------------------------------------------------------------------------------

import pytest

from jalstimsizer.plots import PlotError, draw_gmid

PNG = b"\x89PNG\r\n\x1a\n"


def test_plots_written(root, tmp_path):
    written = draw_gmid(root / "build/gmid", tmp_path)
    assert sorted(path.name for path in written) == [
        "nfet_g5v0d10v5_gmgds_gmid.png", "nfet_g5v0d10v5_gmid_idw.png",
        "pfet_g5v0d10v5_gmgds_gmid.png", "pfet_g5v0d10v5_gmid_idw.png"]
    for path in written:
        assert path.read_bytes()[:8] == PNG
    script = (tmp_path / "pfet_g5v0d10v5_gmid_idw.gp").read_text()
    assert script.count("with lines") == 9


def test_plots_without_gnuplot_fail(root, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PlotError, match="gnuplot is not on PATH"):
        draw_gmid(root / "build/gmid", tmp_path)
