import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build/cosim/sar_cosim.so"


def test_logic_converts_in_ngspice_through_d_cosim():
    assert LIBRARY.is_file(), "build/cosim/sar_cosim.so is missing: run make first"
    done = subprocess.run(["ngspice", "-b", "tests/cases/sar_cosim_smoke.sp"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "PASS: sar_cosim_smoke" in done.stdout
    assert "code = 601 after the reset, then code = 601" in done.stdout


def test_every_transient_starts_from_the_reset_outputs():
    assert LIBRARY.is_file(), "build/cosim/sar_cosim.so is missing: run make first"
    done = subprocess.run(["ngspice", "-b", "tests/cases/sar_cosim_rerun.sp"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "PASS: sar_cosim_rerun" in done.stdout
    for run in (1, 2, 3):
        assert f"run {run}: in reset high word 12288, dac 0, code 0; first code 1023" in done.stdout
    assert "run 1 ends with high word 13888" in done.stdout
    assert "run 2 ends with high word 2624, dac 1023, code 1023" in done.stdout
