# ------------------------------------------------------------------------------
# test_waves.py    failures shared by the transient bench reductions
# ------------------------------------------------------------------------------

import pytest

from jalstimsizer import idle, ripple, settle

REDUCTIONS = [
    (ripple, "ripple", ripple.ripple_ua, ripple.RippleError),
    (idle, "idle", idle.electrode_mv, idle.IdleError),
    (settle, "settle", settle.t90_us, settle.SettleError),
]
NAMES = [prefix for _, prefix, _, _ in REDUCTIONS]

# The idle reduction reads the VDD-absent traces after the pulse train's
COUNTS = {"idle": ["--absent", "6"]}


@pytest.mark.parametrize("module, prefix, reduce, error", REDUCTIONS, ids=NAMES)
def test_garbled_raw_fails(tmp_path, module, prefix, reduce, error):
    (tmp_path / f"{prefix}_0.raw").write_bytes(b"Title: nothing\nNo. Variables: x\n\x00\x01")
    with pytest.raises(error):
        reduce(tmp_path, 1)


@pytest.mark.parametrize("module, prefix, reduce, error", REDUCTIONS, ids=NAMES)
def test_missing_trace_exits_nonzero(tmp_path, capsys, module, prefix, reduce, error):
    (tmp_path / f"{prefix}_1.raw").write_bytes(b"")
    assert module.main(["--points", "2", *COUNTS.get(prefix, []), "--folder", str(tmp_path)]) == 1
    assert "not 0 to 1" in capsys.readouterr().err


@pytest.mark.parametrize("module, prefix, reduce, error", REDUCTIONS, ids=NAMES)
def test_missing_run_folder_exits_nonzero(tmp_path, capsys, module, prefix, reduce, error):
    assert module.main(["--points", "2", *COUNTS.get(prefix, []), "--folder", str(tmp_path / "absent")]) == 1
    assert "is missing" in capsys.readouterr().err


@pytest.mark.parametrize("module, prefix, reduce, error", REDUCTIONS, ids=NAMES)
def test_no_run_folder_exits_nonzero(monkeypatch, module, prefix, reduce, error):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert module.main(["--points", "8", *COUNTS.get(prefix, [])]) == 2
