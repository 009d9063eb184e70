import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mc  # noqa: E402

RING = {"f_lo_mhz": 118.0, "f_hi_mhz": 83.0, "phase_delay_ps": 700.0, "phase_spread_ps": 10.0,
        "rise_interval_spread_ps": 80.0, "fall_interval_spread_ps": 40.0, "monotonic": 1}


def ring_log(span, **changes):
    figures = dict(RING, span_ratio=span, **changes)
    lines = ["Doing analysis at TEMP = 27.000000", "tb                  =  3.444900e-08"]
    lines += [f"{name} = {value:.10e}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def make_run(tmp_path, logs, bench="ring"):
    for number, text in logs.items():
        folder = tmp_path / "spec" / bench / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "run.log").write_text(text)
    # The nominal run sits beside the samples and must not be counted.
    nominal = tmp_path / "spec" / bench / "tt"
    nominal.mkdir(parents=True, exist_ok=True)
    (nominal / "run.log").write_text(ring_log(0.1))
    return tmp_path / "spec"


def test_known_statistics(tmp_path):
    spec = make_run(tmp_path, {1: ring_log(0.70), 2: ring_log(0.72), 3: ring_log(0.71)})
    finished, failed = mc.collect(spec, "ring")
    assert sorted(finished) == [1, 2, 3] and not failed
    (low_sample, low), (high_sample, high), mean, sigma = mc.statistics(
        [(n, f["span_ratio"]) for n, f in finished.items()])
    assert (low_sample, low) == (1, 0.70)
    assert (high_sample, high) == (2, 0.72)
    assert mean == pytest.approx(0.71)
    assert sigma == pytest.approx(0.01)


@pytest.mark.parametrize("spans", [(0.70, 0.90), (0.90, 0.70)])
def test_worst_picked_in_both_orders(tmp_path, spans):
    spec = make_run(tmp_path, {1: ring_log(spans[0]), 2: ring_log(spans[1])})
    text = mc.table(spec, "ring")
    row = next(line for line in text.splitlines() if line.startswith("| span_ratio"))
    over = 1 if spans[0] == 0.90 else 2
    assert f"0.9 ({over})" in row
    assert row.rstrip(" |").endswith(str(over))


def test_non_monotonic_sample_is_listed(tmp_path):
    spec = make_run(tmp_path, {1: ring_log(0.70), 2: ring_log(0.70, monotonic=0)})
    row = next(line for line in mc.table(spec, "ring").splitlines() if line.startswith("| monotonic"))
    assert row.rstrip(" |").endswith("| 2")


def test_stopped_and_garbled_samples_are_failures(tmp_path):
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 5.7e-07\ntimestep too small\n"
    garbled = "span_ratio = 0.7O5\n\x00\x01 monotonic = one\n"
    spec = make_run(tmp_path, {1: ring_log(0.70), 2: stopped, 3: garbled, 4: None})
    finished, failed = mc.collect(spec, "ring")
    assert list(finished) == [1]
    assert failed[2] == "ngspice: timestep too small"
    assert failed[3] == "figures missing from the log"
    assert failed[4] == "no run log"
    text = mc.table(spec, "ring")
    assert "1 of 4 samples finished." in text
    assert "- sample 2: ngspice: timestep too small" in text


def test_missing_run_fails(tmp_path):
    assert mc.main([str(tmp_path / "spec"), "ring"]) == 1


def test_run_without_samples_fails(tmp_path):
    (tmp_path / "spec" / "ring" / "tt").mkdir(parents=True)
    assert mc.main([str(tmp_path / "spec"), "ring"]) == 1


def converter_logs(tmp_path, errors):
    """Converter samples as signoff leaves them: ngspice's figures in run.log, the post script's in post.log."""
    for number, error in enumerate(errors, start=1):
        folder = tmp_path / "converter" / "spec" / "converter" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("supply_ua = 2.95e+01\nvring_ripple_mv = 1.0e+00\n")
        (folder / "post.log").write_text(f"ring_mhz = 88.7\ncount_error_pct = 0.01\nphase_error_max = {error}\n")
    return tmp_path / "converter" / "spec"


@pytest.mark.parametrize("errors", [(1, 4), (4, 1)])
def test_converter_phase_tracking_miss_is_listed(tmp_path, capsys, errors):
    ring = make_run(tmp_path / "ring", {1: ring_log(0.70)})
    converter = converter_logs(tmp_path, errors)
    assert mc.main([str(ring), "ring", "--converter", str(converter)]) == 0
    text = capsys.readouterr().out
    assert "### converter" in text
    row = next(line for line in text.splitlines() if line.startswith("| phase_error_max"))
    miss = 2 if errors[1] == 4 else 1
    assert row.rstrip(" |").endswith(f"| {miss}")
    assert "2 of 2 samples finished." in text


def test_converter_folder_missing_fails(tmp_path):
    make_run(tmp_path / "ring", {1: ring_log(0.70)})
    assert mc.main([str(tmp_path / "ring" / "spec"), "ring", "--converter", str(tmp_path / "none")]) == 1
