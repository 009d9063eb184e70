"""Figures of the whole-converter benches, from the waveforms that the decks write."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

PHASE_MODULUS = 2560  # 8-bit coarse count times ten transitions
RAIL_BAND = 0.02
FULL_SWING = 0.9
ONSET_CYCLES = 5
REFERENCE_BAND = 2.5e-3  # vbn band for 5% of bias current at gm/I of 20 per volt
READ_AHEAD = 1e-9  # words are read this long before the next sample edge
LATENCY = 2  # a word latched at sample edge k belongs to the ring at edge k - 2


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    with path.open() as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path} is empty")
        try:
            values = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path} has an unparsed line: {error}") from error
    if values.shape[0] < 2 or values.shape[1] != len(header):
        raise MeasureError(f"{path} holds {values.shape[1]} columns under {len(header)} names")
    if np.any(np.diff(values[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: values[:, index] for index, name in enumerate(header)}


def column(data, name):
    try:
        return data[name]
    except KeyError:
        raise MeasureError(f"waveform {name} missing; have {', '.join(sorted(data))}") from None


# EDGES

def crossings(time, signal, level, edge):
    """Interpolated times at which signal crosses level, rising or falling."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge}")
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, start, stop):
    """Mean frequency of the rising edges that fall between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two edges between {start:.4g} s and {stop:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def sample_at(time, signal, instants):
    return np.interp(instants, time, signal)


def decode_word(level, full_scale, bits):
    """Integer held by a weighted-sum DAC node (v = full_scale * word / 2**bits)."""
    word = level / full_scale * (1 << bits)
    rounded = np.rint(word)
    if np.any(np.abs(word - rounded) > 0.25):
        worst = float(np.max(np.abs(word - rounded)))
        raise MeasureError(f"DAC level off the code grid by {worst:.2f} LSB")
    return rounded.astype(int)


# START-UP

def settle_time(time, signal, target, band):
    """First time after which signal stays within target plus or minus band."""
    outside = np.nonzero(np.abs(signal - target) > band)[0]
    if outside.size == 0:
        return time[0]
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("never settles within the band")
    return time[last + 1]


def oscillation_onset(time, signal, rail):
    """First rise of the run of full-swing cycles that lasts to the end of the record."""
    high, low = FULL_SWING * rail, (1 - FULL_SWING) * rail
    rises = crossings(time, signal, high, "rise")
    falls = crossings(time, signal, low, "fall")
    previous = np.concatenate(([-np.inf], rises[:-1]))
    full = np.array([np.any((falls > before) & (falls < rise)) for before, rise in zip(previous, rises)])
    broken = np.nonzero(~full)[0]
    begin = broken[-1] + 1 if broken.size else 0
    if rises.size - begin < ONSET_CYCLES:
        raise MeasureError("the ring never swings full rail for five cycles")
    period = float(np.median(np.diff(rises[begin:])))
    if time[-1] - rises[-1] > 3 * period:
        raise MeasureError("the ring stops before the end of the record")
    return rises[begin]


# CONVERSION

def analog_phase(time, phases, level, instants):
    """Transitions of the ring up to each instant, counted over every phase."""
    edges = np.sort(np.concatenate([crossings(time, wave, level, "both") for wave in phases]))
    return np.searchsorted(edges, instants)


def wrap(difference, modulus=PHASE_MODULUS):
    return (np.asarray(difference) + modulus // 2) % modulus - modulus // 2


def conversion(edges, counts, phases_decoded, phases_analog, ring_rises):
    """Count error against the ring and the worst per-sample phase deviation.

    edges holds the sample instants that the words belong to, with one more instant in front
    for the first count's start. counts and phases_decoded are the logic's words, and
    phases_analog the ring's transition count at the same instants (edges[1:]).
    """
    if not (len(edges) - 1 == len(counts) == len(phases_decoded) == len(phases_analog)):
        raise MeasureError("sample records differ in length")
    if len(counts) < 2:
        raise MeasureError("fewer than two samples")
    sample_period = (edges[-1] - edges[0]) / (len(edges) - 1)
    ring = frequency(ring_rises, edges[0], edges[-1])
    expected = 10 * ring * sample_period
    mean_count = float(np.mean(counts))
    deviation = wrap(np.asarray(phases_decoded) - np.asarray(phases_analog))
    offset = np.median(deviation)
    return {
        "ring_mhz": ring / 1e6,
        "count_mean": mean_count,
        "count_expected": expected,
        "count_error_pct": 100 * abs(mean_count - expected) / expected,
        "phase_offset": float(offset),
        "phase_error_max": float(np.max(np.abs(deviation - offset))),
    }


# BENCHES

def valid_words(time, data, edges, vdd):
    """Indices k of the sample edges whose latched word is valid, read just before edge k+1."""
    valid = sample_at(time, column(data, "valid"), edges[1:] - READ_AHEAD) > vdd / 2
    return np.nonzero(valid)[0]


def read_word(time, data, name, edges, picks, vdd):
    return decode_word(sample_at(time, column(data, name), edges[picks + 1] - READ_AHEAD), vdd, 12)


def startup_figures(time, data, vref):
    """Rail, ring and reference start-up times from the start of the supply ramp."""
    bias = column(data, "vbn")
    final = float(np.mean(bias[time > time[-1] - 1e-6]))
    return {
        "rail_settle_us": settle_time(time, column(data, "vring"), vref, RAIL_BAND * vref) * 1e6,
        "osc_start_us": oscillation_onset(time, column(data, "p0"), vref) * 1e6,
        "ref_settle_us": settle_time(time, bias, final, REFERENCE_BAND) * 1e6,
    }


def startup_vref_figures(data, vref):
    """Start-up figures, and the rail's settling counted from the moment vref itself settles."""
    time = column(data, "time")
    figures = startup_figures(time, data, vref)
    arrival = settle_time(time, column(data, "reference"), vref, RAIL_BAND * vref) * 1e6
    figures["vref_settle_us"] = arrival
    figures["rail_after_vref_us"] = figures["rail_settle_us"] - arrival
    return figures


def converter_figures(data, vref, vdd, latency, samples):
    time = column(data, "time")
    rings = [column(data, f"p{index}") for index in range(5)]
    figures = startup_figures(time, data, vref)

    edges = crossings(time, column(data, "clock"), vdd / 2, "rise")
    usable = valid_words(time, data, edges, vdd)
    picks = usable[:samples]
    if picks.size < samples or np.any(np.diff(picks) != 1) or picks[0] - 1 - latency < 0:
        raise MeasureError(f"{usable.size} valid samples in a row, {samples} needed")
    counts = read_word(time, data, "count", edges, picks, vdd)
    decoded = read_word(time, data, "phase", edges, picks, vdd)
    belongs = edges[picks[0] - 1 - latency:picks[-1] + 1 - latency]
    ring_phase = analog_phase(time, rings, vref / 2, belongs[1:])
    ring_rises = crossings(time, rings[0], vref / 2, "rise")
    figures.update(conversion(belongs, counts, decoded, ring_phase, ring_rises))
    return figures


def transfer_figures(data, vdd, steps, samples, skip):
    """Mean count in each input step and the ratio of the last to the first.

    The first `skip` words of a step are dropped while the input and the first difference settle.
    """
    time = column(data, "time")
    edges = crossings(time, column(data, "clock"), vdd / 2, "rise")
    usable = valid_words(time, data, edges, vdd)
    if usable.size < steps * samples:
        raise MeasureError(f"{usable.size} valid samples, {steps * samples} needed")
    counts = read_word(time, data, "count", edges, usable, vdd)
    means = []
    for step in range(steps):
        chunk = counts[step * samples + skip:(step + 1) * samples]
        means.append(float(np.mean(chunk)))
    figures = {f"count_mean_{step}": value for step, value in enumerate(means)}
    figures["count_ratio"] = means[-1] / means[0]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["converter", "transfer", "startup_vref"])
    parser.add_argument("--waveforms", help="default: BENCH.dat in $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, default=_environment("SIGNOFF_VDD"))
    parser.add_argument("--vref", type=float, default=_environment("SIGNOFF_VREF"))
    parser.add_argument("--latency", type=int, default=LATENCY)
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--steps", type=int, default=3)
    parser.add_argument("--skip", type=int, default=2)
    args = parser.parse_args(argv)
    if args.vdd is None or args.vref is None:
        parser.error("--vdd and --vref are needed outside signoff")
    waveforms = args.waveforms
    if waveforms is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("--waveforms is needed outside signoff")
        waveforms = Path(os.environ["SIGNOFF_DIR"]) / f"{args.bench}.dat"
    try:
        data = read_wrdata(waveforms)
        if args.bench == "converter":
            figures = converter_figures(data, args.vref, args.vdd, args.latency, args.samples)
        elif args.bench == "startup_vref":
            figures = startup_vref_figures(data, args.vref)
        else:
            figures = transfer_figures(data, args.vdd, args.steps, args.samples, args.skip)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def _environment(name):
    value = os.environ.get(name)
    return float(value) if value else None


if __name__ == "__main__":
    sys.exit(main())
