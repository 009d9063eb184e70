"""Ring frequency and phase transitions per sample from the core's simulated phases."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError, column, crossings, read_wrdata  # noqa: E402

PHASES = [f"v(xcore.p{index})" for index in range(5)]


def transitions(time, phases, level):
    """Sorted times of every transition of the five phases through level."""
    if len(phases) != 5:
        raise MeasureError(f"the ring has five phases, not {len(phases)}")
    edges = np.concatenate([crossings(time, wave, level, "both") for wave in phases])
    return np.sort(edges)


def ring_frequency(edges, start, stop):
    """Ring frequency over the whole periods between start and stop, ten transitions each.

    Rising and falling transitions are unevenly spaced, so the span starts and ends on the same
    transition of a period.
    """
    inside = edges[(edges >= start) & (edges <= stop)]
    periods = (inside.size - 1) // 10
    if periods < 1:
        raise MeasureError(f"fewer than one ring period between {start:.4g} s and {stop:.4g} s")
    return periods / (inside[10 * periods] - inside[0])


def counts_per_sample(edges, sample_edges):
    """Whole transitions in each window between successive sample edges."""
    sample_edges = np.asarray(sample_edges)
    if sample_edges.size < 2:
        raise MeasureError("fewer than two sample edges, so no whole window")
    if np.any(np.diff(sample_edges) <= 0):
        raise MeasureError("sample edges are not in time order")
    if edges.size == 0 or edges[-1] < sample_edges[-1]:
        raise MeasureError("the ring stopped before the last sample edge")
    return np.diff(np.searchsorted(edges, sample_edges))


def read_phases(path):
    print(f"reads {path}")
    data = read_wrdata(path)
    return data, data[next(iter(data))], [column(data, name) for name in PHASES]
