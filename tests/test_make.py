import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make_sim(*arguments):
    return subprocess.run(["make", "-s", "sim", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_unknown_corner_names_the_corners():
    result = make_sim("CORNER=xx")
    assert result.returncode != 0
    assert "tt ss ff" in result.stderr


@pytest.mark.parametrize("vin", ["1.4", "-0.1", "half"])
def test_input_outside_the_range_is_refused(vin):
    result = make_sim(f"VIN={vin}")
    assert result.returncode != 0
    assert "0 to 1.32 V" in result.stderr
