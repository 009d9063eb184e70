import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_logic_cases_in_icarus():
    result = subprocess.run([str(ROOT / "tests/cases/logic/run.sh")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_reset_leaves_no_unknown_outputs(tmp_path):
    result = subprocess.run([str(ROOT / "sim/logic/reset.sh"), str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["unknown_outputs = 0"], result.stdout
