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
