import shutil
import subprocess

import pytest

from celbench import cosim, dco, loop, spice

SMOKE = spice.ROOT / "benches" / "cosim" / "smoke.sp"


def test_gray_round_trip():
    for band in range(16):
        assert loop.gray_to_binary(dco.gray(band)) == band


def test_logic_smoke_run(tmp_path):
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    library = cosim.build(tmp_path, {"BAND": 5, "FINE": 100, "N": 16, "KP": 2, "KI": 255, "KF": 12,
                                     "LOCK_WINDOW": 16, "SHIFT": 144, "GATE_MODE": 0})
    folder = library.parent
    (folder / ".spiceinit").write_text("set num_threads=1\nset norefvalue\n")
    result = subprocess.run(["ngspice", "-b", str(SMOKE)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "smoke: pass" in result.stdout, result.stdout[-3000:]


def test_failed_logic_build_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim, "WRAPPER", tmp_path / "missing.sv")
    with pytest.raises(spice.SimulationError):
        cosim.build(tmp_path, {"N": 16})


def test_preset_start_from_reset_values(tmp_path):
    """The presets are out 25 ps into the run, and the loop closes on the third fb edge after rst_n."""
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    library = cosim.build(tmp_path, {"BAND": 11, "FINE": 160, "N": 16, "KP": 3, "ENABLE": 1})
    folder = library.parent
    (folder / ".spiceinit").write_text("set num_threads=1\nset norefvalue\n")
    deck = spice.ROOT / "tests" / "cases" / "preset_start.sp"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "preset start: pass" in result.stdout, result.stdout[-3000:]
