import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

VDD = 1.2
VREF = 0.75
EDGE = 50e-12
STEP = 10e-12


# SYNTHETIC RECORDS

def square(time, toggles, start_high, swing):
    """Waveform with linear edges of EDGE seconds at the given toggle instants."""
    level = np.full(time.shape, swing if start_high else 0.0)
    state = start_high
    for instant in toggles:
        ramp = np.clip((time - instant) / EDGE, 0, 1)
        level = level + (ramp if not state else -ramp) * swing
        state = not state
    return level


def ring_record(freq, duration, start=0.0):
    """Five ring phases with ten equally spaced transitions per period."""
    time = np.arange(0, duration, STEP)
    transitions = start + np.arange(0, int((duration - start) * freq * 10)) / (10 * freq)
    phases = []
    for index in range(5):
        toggles = transitions[index::5]
        phases.append(square(time, toggles, start_high=index % 2 == 1, swing=VREF))
    return time, phases, transitions


def converter_record(freq=123.4e6, words=20, stuck=None, latency=2):
    """What the converter deck writes, with an ideal sampler and logic."""
    period = 100e-9
    first_edge = 150e-9
    nedges = words + 8
    duration = first_edge + nedges * period
    time, phases, transitions = ring_record(freq, duration, start=20e-9)
    edges = first_edge + np.arange(nedges) * period
    clock = square(time, np.sort(np.concatenate([edges, edges - period / 2])), True, VDD)

    sampled = np.searchsorted(transitions, edges)
    if stuck is not None:
        # a dead sampler on one phase: every sample reads its first state
        sampled = sampled - (sampled % 10) + np.where(sampled % 10 > 0, 5, 0)
    phase_words = np.zeros(nedges, dtype=int)
    count_words = np.zeros(nedges, dtype=int)
    valid_bits = np.zeros(nedges, dtype=int)
    for k in range(nedges):
        if k >= latency:
            phase_words[k] = sampled[k - latency] % measure.PHASE_MODULUS
            count_words[k] = (phase_words[k] - phase_words[k - 1]) % measure.PHASE_MODULUS
            valid_bits[k] = k >= latency + 2

    def held(words_at_edges):
        index = np.searchsorted(edges + 20e-12, time) - 1
        return np.where(index >= 0, words_at_edges[np.clip(index, 0, None)], 0)

    return {
        "time": time,
        "clock": clock,
        **{f"p{index}": wave for index, wave in enumerate(phases)},
        "vring": np.minimum(time / 2e-9, 1.0) * VREF,
        "vbn": np.minimum(time / 4e-9, 1.0) * 0.5,
        "valid": held(valid_bits) * VDD,
        "count": held(count_words) * VDD / 4096,
        "phase": held(phase_words) * VDD / 4096,
    }


def write_wrdata(path, data):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


# EDGES

def test_rising_and_falling_crossings_are_not_swapped():
    time = np.arange(0, 100e-9, STEP)
    wave = square(time, [10e-9, 30e-9, 50e-9, 70e-9], False, 1.0)
    rises = measure.crossings(time, wave, 0.5, "rise")
    falls = measure.crossings(time, wave, 0.5, "fall")
    assert rises == pytest.approx([10e-9 + EDGE / 2, 50e-9 + EDGE / 2], abs=1e-13)
    assert falls == pytest.approx([30e-9 + EDGE / 2, 70e-9 + EDGE / 2], abs=1e-13)


def test_frequency_of_a_pulse_train():
    time, phases, _ = ring_record(123.4e6, 400e-9)
    rises = measure.crossings(time, phases[0], VREF / 2, "rise")
    assert measure.frequency(rises, 0, 400e-9) == pytest.approx(123.4e6, rel=1e-6)
    both = measure.crossings(time, phases[0], VREF / 2, "both")
    assert measure.frequency(both, 0, 400e-9) == pytest.approx(2 * 123.4e6, rel=1e-3)


def test_frequency_needs_two_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency(np.array([1e-9]), 0, 1e-6)


def test_unknown_edge_is_refused():
    with pytest.raises(ValueError):
        measure.crossings(np.arange(3.0), np.arange(3.0), 1.0, "up")


# START-UP

def test_settle_time_is_the_last_exit_from_the_band():
    time = np.arange(10) * 1.0
    large_first = np.array([0, 0.5, 1.3, 1.0, 1.0, 1.0, 0.97, 1.0, 1.0, 1.0])
    small_first = np.array([0, 0.5, 0.97, 1.0, 1.0, 1.0, 1.3, 1.0, 1.0, 1.0])
    assert measure.settle_time(time, large_first, 1.0, 0.02) == 7.0
    assert measure.settle_time(time, small_first, 1.0, 0.02) == 7.0


def test_settle_time_fails_when_never_settled():
    time = np.arange(5) * 1.0
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.array([1.0, 1.0, 1.0, 1.0, 2.0]), 1.0, 0.02)


def test_oscillation_onset():
    time, phases, transitions = ring_record(100e6, 300e-9, start=50e-9)
    onset = measure.oscillation_onset(time, phases[0], VREF)
    assert 50e-9 < onset < 80e-9


def test_oscillation_that_stops_is_refused():
    time, phases, _ = ring_record(100e6, 300e-9, start=50e-9)
    dead = np.where(time > 150e-9, phases[0][np.searchsorted(time, 150e-9)], phases[0])
    with pytest.raises(measure.MeasureError):
        measure.oscillation_onset(time, dead, VREF)


# WORDS

def test_decode_word():
    assert list(measure.decode_word(np.array([0.0, VDD / 4096 * 1234]), VDD, 12)) == [0, 1234]
    with pytest.raises(measure.MeasureError):
        measure.decode_word(np.array([VDD / 4096 * 10.5]), VDD, 12)


def test_worst_phase_deviation_in_both_orders():
    edges = np.arange(5) * 100e-9
    rises = np.arange(0, 500e-9, 1e-8)
    analog = np.array([10, 20, 30, 40])
    for decoded in ([13, 20, 29, 40], [11, 20, 27, 40]):
        figures = measure.conversion(edges, np.array([10, 10, 10, 10]), np.array(decoded), analog, rises)
        assert figures["phase_error_max"] == 3


# WHOLE RECORD

def test_converter_figures_of_an_ideal_record(tmp_path):
    record = converter_record()
    path = tmp_path / "converter.dat"
    write_wrdata(path, record)
    figures = measure.converter_figures(measure.read_wrdata(path), VREF, VDD, 2, 20)
    assert figures["ring_mhz"] == pytest.approx(123.4, rel=1e-4)
    assert figures["count_expected"] == pytest.approx(123.4, rel=1e-4)
    assert figures["count_error_pct"] < 0.5
    assert figures["phase_error_max"] <= 1
    assert figures["phase_offset"] == 0
    assert figures["rail_settle_us"] < 0.01


def test_stuck_sampler_moves_the_phase_but_not_the_mean(tmp_path):
    figures = measure.converter_figures(converter_record(stuck=0), VREF, VDD, 2, 20)
    assert figures["count_error_pct"] < 1
    assert figures["phase_error_max"] > 2


def test_wrong_latency_is_seen():
    figures = measure.converter_figures(converter_record(latency=3), VREF, VDD, 2, 20)
    assert abs(figures["phase_offset"]) > 100


def test_transfer_ratio_in_both_orders():
    fast, slow = converter_record(freq=140e6, words=12), converter_record(freq=100e6, words=12)
    # six valid words from the fast ring, then the slow one
    split = np.searchsorted(fast["time"], 1.2e-6)
    for first, second, ratio in ((fast, slow, 100 / 140), (slow, fast, 140 / 100)):
        joined = dict(first)
        joined["count"] = np.concatenate([first["count"][:split], second["count"][split:]])
        figures = measure.transfer_figures(joined, VDD, steps=2, samples=6, skip=2)
        assert figures["count_ratio"] == pytest.approx(ratio, rel=1e-3)


# FILES

def test_missing_file_fails(tmp_path, capsys):
    assert measure.main(["converter", "--waveforms", str(tmp_path / "none.dat"),
                         "--vdd", "1.2", "--vref", "0.75"]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "converter.dat"
    path.write_text("time clock\n0 1\n1e-9 garbage\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "converter.dat"
    path.write_text("time clock\n0 1\n1e-9 1\n")
    with pytest.raises(measure.MeasureError, match="p0 missing"):
        measure.converter_figures(measure.read_wrdata(path), VREF, VDD, 2, 20)


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "converter.dat"
    write_wrdata(path, converter_record())
    assert measure.main(["converter", "--waveforms", str(path), "--vdd", "1.2", "--vref", "0.75",
                         "--samples", "20"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("count_error_pct = ") for line in lines)


# START-UP WITH A LATE REFERENCE

def startup_vref_record(arrival):
    """The reference settles at arrival, the rail 300 ns later, the ring runs from 500 ns later."""
    duration = arrival + 1.5e-6
    time, phases, _ = ring_record(100e6, duration, start=arrival + 500e-9)
    return {
        "time": time,
        "reference": np.clip((time - arrival + 100e-9) / 100e-9, 0, 1) * VREF,
        "vring": np.clip((time - arrival) / 300e-9, 0, 1) * VREF,
        "vbn": np.minimum(time / 100e-9, 1.0) * 0.5,
        "p0": phases[0],
    }


@pytest.mark.parametrize("arrival", [0.2e-6, 1.0e-6])
def test_rail_is_counted_from_the_reference(arrival):
    figures = measure.startup_vref_figures(startup_vref_record(arrival), VREF)
    assert figures["vref_settle_us"] == pytest.approx(arrival * 1e6 - 0.002, abs=0.003)
    assert figures["rail_settle_us"] == pytest.approx(arrival * 1e6 + 0.294, abs=0.003)
    assert figures["rail_after_vref_us"] == pytest.approx(0.296, abs=0.005)
    # the first rise has no fall before it, so the onset is the second, one period on
    assert figures["osc_start_us"] == pytest.approx(arrival * 1e6 + 0.51, abs=0.002)


def test_startup_vref_without_reference_column_fails(tmp_path):
    record = startup_vref_record(0.2e-6)
    del record["reference"]
    path = tmp_path / "startup_vref.dat"
    write_wrdata(path, record)
    assert measure.main(["startup_vref", "--waveforms", str(path), "--vdd", "1.2", "--vref", "0.75"]) == 1
