import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

LOOP_LOG = """Index   tone_mhz        gain            phase
--------------------------------------------------------------------------------
0	5.0e-01	4.0e+00	-9.0e+01
1	1.5e+00	1.4e+00	-9.9e+01
2	2.5e+00	8.0e-01	-1.06e+02
crossover_mhz_550 = 2.05
phase_margin_deg_550 = 76.5
"""


def model_run(tmp_path, rows=8):
    for corner in plots.CORNERS:
        folder = tmp_path / "run" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        lines = ["vin_v,freq_mhz"] + [f"{0.55 + 0.08 * k:.3f},{105 - 4.5 * k:.2f}" for k in range(rows)]
        (folder / "table.csv").write_text("\n".join(lines) + "\n")
    return tmp_path / "run"


def inl_tables(folder, text="vin_v,inl_pct_fs\n0.55,0.0\n0.825,3.1\n1.1,0.0\n"):
    folder.mkdir(parents=True, exist_ok=True)
    for corner in plots.CORNERS:
        (folder / f"inl_{corner}.csv").write_text(text)
    return folder


def test_plots_from_synthetic_outputs(tmp_path):
    inl = inl_tables(tmp_path / "linearity")
    regulator = tmp_path / "reg" / "spec" / "regulator" / "tt"
    regulator.mkdir(parents=True)
    (regulator / "run.log").write_text(LOOP_LOG)

    out = tmp_path / "img"
    status = plots.main(["--model", str(model_run(tmp_path)), "--inl", str(inl),
                         "--regulator", str(tmp_path / "reg"), "--out", str(out)])
    assert status == 0
    for name in ("freq_vs_input.png", "inl.png", "regulator_loop_gain.png"):
        assert (out / name).read_bytes()[:4] == b"\x89PNG"


def test_missing_input_fails(tmp_path, capsys):
    folder = inl_tables(tmp_path / "linearity")
    missing = folder / "inl_ss.csv"
    missing.unlink()
    assert plots.main(["--inl", str(folder), "--out", str(tmp_path / "img")]) != 0
    assert str(missing) in capsys.readouterr().err


@pytest.mark.parametrize("text", ["vin_v,inl_pct_fs\n0.55,0.0\n0.8,three\n1.1,0.0\n",
                                  "vin,inl\n0.55,0.0\n1.1,0.0\n",
                                  "vin_v,inl_pct_fs\n0.55,0.0,1\n1.1,0.0\n"])
def test_garbled_input_fails(tmp_path, capsys, text):
    folder = inl_tables(tmp_path / "linearity")
    inl = folder / "inl_tt.csv"
    inl.write_text(text)
    assert plots.main(["--inl", str(folder), "--out", str(tmp_path / "img")]) != 0
    assert str(inl) in capsys.readouterr().err
    assert not (tmp_path / "img" / "inl.png").exists()


def test_short_model_table_and_bare_log_fail(tmp_path, capsys):
    regulator = tmp_path / "reg" / "spec" / "regulator" / "tt"
    regulator.mkdir(parents=True)
    (regulator / "run.log").write_text("phase_margin_deg = 70.5\n")
    status = plots.main(["--model", str(model_run(tmp_path, rows=5)), "--regulator", str(tmp_path / "reg"),
                         "--out", str(tmp_path / "img")])
    error = capsys.readouterr().err
    assert status != 0
    assert "table.csv holds 5 rows" in error
    assert "no tone_mhz gain phase table" in error
