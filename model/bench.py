"""Model bench: tables from the extracted core, the fit, the model run and its comparison."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from count import (MeasureError, column, counts_per_sample, crossings, read_phases,  # noqa: E402
                   ring_frequency, transitions)
import fit  # noqa: E402

TABLE_INPUTS = np.linspace(0.55, 1.1, 7)  # 0.8 V falls between points
AGREEMENT_INPUTS = (0.55, 0.8, 1.1)
WINDOW = 50e-9
SETTLE = 12e-9
RAIL_STEP = 0.01
RAIL_INPUT = 0.825
SAMPLE_PERIOD = 100e-9
KICK_START = 25e-9  # clear of both clock edges, so one period holds one of each
FIRST_SAMPLE = 5e-9
AGREEMENT_SAMPLES = 4
EDGE = 0.1e-9
DECIMATION = 1000
INPUT_RANGE = (0.55, 1.1)
GAIN_INPUTS = np.linspace(0.55, 1.1, 45)  # 12.5 mV apart, trim points among them
TRIM_INPUTS = (0.6, 1.05)
NOISE_INPUTS = (0.55, 0.825, 1.1)
NOISE_WORDS = 40
RAMP_WORDS = 200
AGREEMENT_MODEL_SAMPLES = 2000
NOISE_FIT_ERROR = 0.7  # largest log misfit of white plus flicker, a factor of two
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
KIT_NGSPICE = KIT / "libs.tech" / "ngspice"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the bench runs under signoff")
    return value


# DECKS

def run_deck(template, name, tokens):
    """Fill the deck's tokens, run ngspice in the run folder and check its log."""
    folder = Path(environment("SIGNOFF_DIR"))
    text = (ROOT / "model" / template).read_text()
    tokens = dict(tokens, SIGNOFF_HEADER=environment("SIGNOFF_HEADER"),
                  SIGNOFF_NETLIST=environment("SIGNOFF_NETLIST"), SIGNOFF_DIR=str(folder), NAME=name,
                  STDCELLS=KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")
    for key in sorted(tokens, key=len, reverse=True):
        text = text.replace("$" + key, str(tokens[key]))
    if "$" in text.replace("$&", ""):
        raise MeasureError(f"{template} keeps an unfilled token")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    init = folder / ".spiceinit"
    if not init.is_file():
        init.write_text((KIT_NGSPICE / ".spiceinit").read_text())
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    words = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0 or "error" in words.lower() or "timestep too small" in words:
        raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode}); see {log}")
    return folder


def steps(levels, start, window):
    """PWL points holding each level for one window, with 100 ps steps between."""
    points = [f"0 {levels[0]:.6g}"]
    for index, level in enumerate(levels):
        begin = start + index * window
        if index:
            points.append(f"{begin + EDGE:.6g} {level:.6g}")
        points.append(f"{begin + window:.6g} {level:.6g}")
    return " ".join(points)


# TABLE
# The input steps through the table points with the rail at the reference, and the rail steps
# down and up by 10 mV at mid-scale input for the ring's rail sensitivity. Then the sample clock
# starts, and the ring's mean frequency over one clock period, against the mean of the two rail
# windows, gives the delay that each sample clock costs the ring.

def table(vref, vdd):
    inputs = list(TABLE_INPUTS) + [RAIL_INPUT, RAIL_INPUT, RAIL_INPUT]
    rails = [vref] * len(TABLE_INPUTS) + [vref - RAIL_STEP, vref + RAIL_STEP, vref]
    clock_start = (len(inputs) - 1) * WINDOW
    stop = clock_start + KICK_START + SAMPLE_PERIOD + 5e-9
    folder = run_deck("table.sp", "table", {
        "INPUT_PWL": steps(inputs, 0, WINDOW), "RAIL_PWL": steps(rails, 0, WINDOW),
        "CLOCK_START": f"{clock_start:.6g}", "STOP": f"{stop:.6g}"})
    data, time, phases = read_phases(folder / "table.txt")
    edges = transitions(time, phases, vref / 2)
    frequencies = [ring_frequency(edges, index * WINDOW + SETTLE, (index + 1) * WINDOW)
                   for index in range(len(inputs) - 1)]
    count = len(TABLE_INPUTS)
    sensitivity = (frequencies[count + 1] - frequencies[count]) / (2 * RAIL_STEP)

    # Kickback of the samplers
    clock = crossings(time, column(data, "v(clk)"), vdd / 2, "rise")
    clock = clock[clock > clock_start]
    if clock.size < 2:
        raise MeasureError("the sample clock did not start in the table run")
    start = clock[0] + KICK_START
    clocked = ring_frequency(edges, start, start + SAMPLE_PERIOD)
    free = (frequencies[count] + frequencies[count + 1]) / 2
    kick_delay = SAMPLE_PERIOD * (1 - clocked / free)
    return np.array(frequencies[:count]), sensitivity, kick_delay


# AGREEMENT
# Each input is its own run, apart from the table. The ring's transitions are counted over whole
# windows between sample clock edges, as the logic counts them.

def core_counts(vin, vref, vdd):
    # The run goes on past the last sample edge until the ring's next transition, which comes up
    # to 2.4 ns later at ss with 1.1 V on the well; 30 ns is a whole period of the slowest ring.
    stop = FIRST_SAMPLE + AGREEMENT_SAMPLES * SAMPLE_PERIOD + 30e-9
    name = f"agreement_{round(vin * 1000)}mv"
    folder = run_deck("agreement.sp", name, {"INPUT": vin, "STOP": f"{stop:.6g}"})
    data, time, phases = read_phases(folder / f"{name}.txt")
    edges = transitions(time, phases, vref / 2)
    clock = crossings(time, column(data, "v(clk)"), vdd / 2, "rise")
    sample_edges = clock[clock >= FIRST_SAMPLE - 1e-9][:AGREEMENT_SAMPLES + 1]
    if sample_edges.size != AGREEMENT_SAMPLES + 1:
        raise MeasureError(f"{name}: {sample_edges.size} sample edges, not {AGREEMENT_SAMPLES + 1}")
    return counts_per_sample(edges, sample_edges)


# NOISE
# Both spectra are taken at mid-scale with the ring at its operating point, because ngspice has
# no periodic noise analysis. The model carries them as an estimate of the ring's frequency noise.

def noise():
    """Fitted noise of input and rail, or None where the law misses a spectrum."""
    fits = []
    for name in ("noise_ring", "noise_rail"):
        folder = run_deck(f"{name}.sp", name, {})
        white, flicker, error = fit.fit_noise(*fit.read_spectrum(folder / f"{name}.txt"))
        if error > NOISE_FIT_ERROR:
            print(f"model bench: the noise law misses {name} by {error:.2f} in log, so the code "
                  "noise is not estimated", file=sys.stderr)
            return None
        fits.append((white, flicker))
    return fits


# MODEL RUNS

def build_model(folder):
    """Verilator build of the model and its plan testbench."""
    sources = [ROOT / "model" / "viswell_model.sv", ROOT / "model" / "model_tb.sv"]
    result = subprocess.run(
        ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "--top-module", "model_tb",
         "-Mdir", str(folder / "model_obj"), "-o", "model_tb", *map(str, sources)],
        capture_output=True, text=True)
    binary = folder / "model_obj" / "model_tb"
    if result.returncode != 0 or not binary.is_file():
        raise MeasureError(f"verilator failed to build the model:\n{result.stdout}{result.stderr}")
    return binary


class Record:
    """Segments, counts and words that the model testbench printed."""

    def __init__(self, text):
        self.segments, self.counts, self.words = [], {}, []
        finished = False
        for line in text.splitlines():
            fields = line.split()
            if not fields or line.startswith("- "):
                continue
            try:
                if fields[0] == "segment":
                    self.segments.append((int(fields[2]), int(fields[6]), float(fields[4]), float(fields[5])))
                elif fields[0] == "counts":
                    self.counts[int(fields[1])] = (int(fields[2]), int(fields[3]))
                elif fields[0] == "word":
                    self.words.append((int(fields[1]), int(fields[2]), float(fields[3])))
                elif fields[0] == "end":
                    finished = True
                else:
                    raise ValueError(fields[0])
            except (ValueError, IndexError) as error:
                raise MeasureError(f"unparsed model line: {line!r}") from error
        if not finished:
            raise MeasureError("the model run ended without its end line")

    def mean_count(self, segment):
        number, total = self.counts[segment]
        if number == 0:
            raise MeasureError(f"segment {segment} holds no counts")
        return total / number

    def words_inside(self, segment):
        """Words whose whole sinc2 window lies in the segment, with the input at their centre."""
        start, length = self.segments[segment][:2]
        return [(word, centre) for edge, word, centre in self.words
                if edge - 2 * DECIMATION >= start and edge - 2 <= start + length - 1]


def run_model(binary, parameters, plan, folder, name, seed):
    print(f"reads {parameters}")
    plan_file = folder / f"{name}_plan.txt"
    plan_file.write_text("".join(line + "\n" for line in plan))
    result = subprocess.run([str(binary), f"+model={parameters}", f"+plan={plan_file}", f"+seed={seed}"],
                            capture_output=True, text=True)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the model run {name} failed; see {folder / (name + '.out')}")
    return Record(result.stdout)


# FIGURES

def grid_plan():
    return [f"hold {vin:.4f} {2 * DECIMATION + DECIMATION}" for vin in GAIN_INPUTS]


def grid_words(record, first_segment):
    words = []
    for index in range(len(GAIN_INPUTS)):
        inside = record.words_inside(first_segment + index)
        if not inside:
            raise MeasureError(f"no whole word at {GAIN_INPUTS[index]:.4f} V")
        words.append(inside[-1][0])
    return np.array(words, dtype=float)


def figures(quiet, noisy, layout):
    """The bench's figures from the model runs without and with noise, laid out as in model_plan.

    Gain and INL are static figures and come from the quiet run, the code noise from the other.
    """
    values = {}

    # Gain over the grid
    words = grid_words(quiet, layout["grid"])
    slopes = np.abs(np.diff(words)) / (np.diff(GAIN_INPUTS) * 1000)
    values["gain_min_codes_per_mv"] = slopes.min()

    # Code noise at DC
    lsb12 = abs(words[0] - words[-1]) / 4096
    spread = []
    for index, vin in enumerate(NOISE_INPUTS):
        inside = np.array([word for word, _ in noisy.words_inside(layout["noise"] + index)], dtype=float)
        if inside.size < NOISE_WORDS // 2:
            raise MeasureError(f"only {inside.size} whole words at {vin} V for the code noise")
        spread.append(inside.std(ddof=1))
    values["code_noise_lsb12"] = max(spread) / lsb12

    # INL after two-point trim
    low, high = (words[list(np.round(GAIN_INPUTS, 4)).index(vin)] for vin in TRIM_INPUTS)
    ramp = quiet.words_inside(layout["ramp"])
    if len(ramp) < RAMP_WORDS // 2:
        raise MeasureError(f"only {len(ramp)} whole words on the ramp")
    word = np.array([item[0] for item in ramp], dtype=float)
    centre = np.array([item[1] for item in ramp])
    estimate = TRIM_INPUTS[0] + (word - low) * (TRIM_INPUTS[1] - TRIM_INPUTS[0]) / (high - low)
    error = (estimate - centre) / (INPUT_RANGE[1] - INPUT_RANGE[0]) * 100
    values["inl_pct_fs"] = np.abs(error).max()
    return values, (centre, error)


def model_plan(ramp_words):
    plan, layout = [], {}
    layout["agreement"] = len(plan)
    plan += [f"hold {vin} {AGREEMENT_MODEL_SAMPLES}" for vin in AGREEMENT_INPUTS]
    layout["grid"] = len(plan)
    plan += grid_plan()
    layout["noise"] = len(plan)
    plan += [f"hold {vin} {(NOISE_WORDS + 2) * DECIMATION}" for vin in NOISE_INPUTS]
    plan.append(f"hold {INPUT_RANGE[0]} {2 * DECIMATION}")
    layout["ramp"] = len(plan)
    plan.append(f"ramp {INPUT_RANGE[0]} {INPUT_RANGE[1]} {(ramp_words + 2) * DECIMATION}")
    return plan, layout


def fit_corner(folder, vref, vdd):
    frequencies, sensitivity, kick_delay = table(vref, vdd)
    with (folder / "table.csv").open("w") as handle:
        handle.write("vin_v,freq_mhz\n")
        for vin, frequency in zip(TABLE_INPUTS, frequencies):
            handle.write(f"{vin:.4f},{frequency / 1e6:.4f}\n")
    fits = noise()
    input_noise, rail_noise = fits or ((0.0, 0.0), (0.0, 0.0))
    parameters = fit.Parameters(TABLE_INPUTS, frequencies, sensitivity, kick_delay, input_noise,
                                rail_noise)
    corner = environment("SIGNOFF_CORNER")
    parameters.write(folder / "params.txt", f"the extracted core's tables at {corner}")
    parameters.quiet().write(folder / "params_quiet.txt",
                             f"the extracted core's tables at {corner}, without noise")
    return parameters, fits is not None


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vref = float(environment("SIGNOFF_VREF"))
    vdd = float(environment("SIGNOFF_VDD"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    parameters, noise_estimated = fit_corner(folder, vref, vdd)
    binary = build_model(folder)
    plan, layout = model_plan(RAMP_WORDS)
    quiet = run_model(binary, folder / "params_quiet.txt", plan, folder, "model_quiet", seed)
    record = run_model(binary, folder / "params.txt", plan, folder, "model", seed)
    values, _ = figures(quiet, record, layout)

    # Agreement with the core
    worst = 0.0
    for index, vin in enumerate(AGREEMENT_INPUTS):
        core = core_counts(vin, vref, vdd).mean()
        model = record.mean_count(layout["agreement"] + index)
        tag = f"{round(vin * 1000)}mv"
        print(f"core_count_{tag} = {core:.3f}")
        print(f"model_count_{tag} = {model:.3f}")
        worst = max(worst, abs(model - core) / core * 100)
    values["agreement_pct"] = worst

    print(f"rail_sensitivity_mhz_per_v = {parameters.rail_sensitivity / 1e6:.2f}")
    print(f"kick_delay_ps = {parameters.kick_delay * 1e12:.2f}")
    for name in ("gain_min_codes_per_mv", "agreement_pct", "inl_pct_fs"):
        print(f"{name} = {values[name]:.4g}")

    # Without a noise fit the model ran quiet, and none of its noise figures is printed.
    if noise_estimated:
        print(f"input_noise_white_nv = {np.sqrt(parameters.input_noise[0]) * 1e9:.3f}")
        print(f"input_noise_1hz_nv = {np.sqrt(parameters.input_noise[1]) * 1e9:.3f}")
        print(f"rail_noise_white_nv = {np.sqrt(parameters.rail_noise[0]) * 1e9:.3f}")
        print(f"rail_noise_1hz_nv = {np.sqrt(parameters.rail_noise[1]) * 1e9:.3f}")
        print(f"code_noise_lsb12 = {values['code_noise_lsb12']:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
