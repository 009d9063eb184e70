import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from count import (MeasureError, counts_per_sample, read_phases, ring_frequency,  # noqa: E402
                   transitions)

RAIL = 0.75
FREQUENCY = 97.3e6


def ring_phases(frequency, stop, step=5e-12, duty=0.4):
    """Five square phases of a ring, rising and falling transitions unevenly spaced."""
    time = np.arange(0, stop, step)
    period = 1 / frequency
    phases = []
    for index in range(5):
        # p0 rises at 0, p1 falls a tenth of a period later, and so on
        offset = index * period / 10 + (duty - 0.5) * period / 10 * (index % 2)
        position = ((time - offset) / period) % 1.0
        high = position < 0.5
        if index % 2:
            high = ~high
        phases.append(np.where(high, RAIL, 0.0))
    return time, phases


def write_wrdata(path, time, phases):
    names = ["time"] + [f"v(xcore.p{index})" for index in range(5)]
    with path.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(time, *phases):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_frequency_of_a_synthetic_ring():
    time, phases = ring_phases(FREQUENCY, 200e-9)
    edges = transitions(time, phases, RAIL / 2)
    assert ring_frequency(edges, 10e-9, 190e-9) == pytest.approx(FREQUENCY, rel=1e-3)


def test_frequency_does_not_depend_on_the_first_transition():
    time, phases = ring_phases(FREQUENCY, 200e-9, duty=0.3)
    edges = transitions(time, phases, RAIL / 2)
    first = ring_frequency(edges, edges[20] - 1e-12, 150e-9)
    second = ring_frequency(edges, edges[21] - 1e-12, 150e-9)
    assert first == pytest.approx(FREQUENCY, rel=1e-3)
    assert second == pytest.approx(FREQUENCY, rel=1e-3)


def test_counts_per_sample_of_a_synthetic_ring():
    time, phases = ring_phases(FREQUENCY, 450e-9)
    edges = transitions(time, phases, RAIL / 2)
    sample_edges = 20.05e-9 + 100e-9 * np.arange(5)
    counts = counts_per_sample(edges, sample_edges)
    assert counts.size == 4
    assert np.all(np.abs(counts - 10 * FREQUENCY * 100e-9) <= 1)
    assert counts.sum() == pytest.approx(10 * FREQUENCY * 400e-9, abs=1)


def test_half_rate_ring_is_seen():
    time, phases = ring_phases(FREQUENCY / 2, 450e-9)
    edges = transitions(time, phases, RAIL / 2)
    counts = counts_per_sample(edges, 20.05e-9 + 100e-9 * np.arange(5))
    assert counts.mean() == pytest.approx(10 * FREQUENCY / 2 * 100e-9, abs=0.5)


def test_reversed_sample_edges_fail():
    time, phases = ring_phases(FREQUENCY, 450e-9)
    edges = transitions(time, phases, RAIL / 2)
    with pytest.raises(MeasureError):
        counts_per_sample(edges, (20e-9 + 100e-9 * np.arange(5))[::-1])


def test_ring_that_stops_early_fails():
    time, phases = ring_phases(FREQUENCY, 250e-9)
    edges = transitions(time, phases, RAIL / 2)
    with pytest.raises(MeasureError):
        counts_per_sample(edges, 20e-9 + 100e-9 * np.arange(5))


def test_window_without_a_period_fails():
    time, phases = ring_phases(FREQUENCY, 200e-9)
    edges = transitions(time, phases, RAIL / 2)
    with pytest.raises(MeasureError):
        ring_frequency(edges, 50e-9, 55e-9)


def test_four_phases_are_refused():
    time, phases = ring_phases(FREQUENCY, 100e-9)
    with pytest.raises(MeasureError):
        transitions(time, phases[:4], RAIL / 2)


def test_waveform_file_round_trip(tmp_path):
    time, phases = ring_phases(FREQUENCY, 100e-9, step=20e-12)
    path = tmp_path / "table.txt"
    write_wrdata(path, time, phases)
    _, read_time, read = read_phases(path)
    edges = transitions(read_time, read, RAIL / 2)
    assert ring_frequency(edges, 5e-9, 95e-9) == pytest.approx(FREQUENCY, rel=2e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_phases(tmp_path / "absent.txt")


def test_missing_phase_fails(tmp_path):
    time, phases = ring_phases(FREQUENCY, 50e-9, step=50e-12)
    path = tmp_path / "table.txt"
    write_wrdata(path, time, phases)
    text = path.read_text().replace("v(xcore.p3)", "v(xcore.q3)", 1)
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_phases(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("time v(xcore.p0)\n0 0.1\n1e-9 nonsense\n")
    with pytest.raises(MeasureError):
        read_phases(path)
