"""Summary table of a fixed-seed mismatch run, from the run logs that signoff sim leaves."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SAMPLE = re.compile(r"^tt_sample_(\d+)$")

# bench: (figure, unit, least allowed, greatest allowed)
FIGURES = {
    "ring": [
        ("span_ratio", "", None, 0.88),
        ("monotonic", "", 1, None),
        ("f_lo_mhz", "MHz", None, None),
        ("f_hi_mhz", "MHz", None, None),
        ("phase_delay_ps", "ps", None, None),
        ("phase_spread_ps", "ps", None, None),
        ("rise_interval_spread_ps", "ps", None, None),
        ("fall_interval_spread_ps", "ps", None, None),
    ],
    "sampler": [
        ("offset_mv", "mV", -50, 50),
        ("offset_ps", "ps", None, None),
        ("vcm_v", "V", None, None),
        ("hysteresis_mv", "mV", None, None),
        ("decision_ns", "ns", None, 2),
    ],
    "converter": [
        ("phase_error_max", "transitions", None, 2),
        ("count_error_pct", "%", None, 1),
        ("ring_mhz", "MHz", None, None),
        ("supply_ua", "uA", None, None),
        ("vring_ripple_mv", "mV", None, 5),
    ],
}


class SummaryError(Exception):
    pass


def read_figures(log):
    """Every 'name = number' line of a run log; a later value replaces an earlier one."""
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def why_failed(log):
    text = log.read_text(errors="replace")
    if "timestep too small" in text:
        return "ngspice: timestep too small"
    for line in text.splitlines():
        if "stopped" in line or "did not" in line:
            return line.strip()
    return "figures missing from the log"


def collect(spec, bench):
    """Figures per sample, and the samples that gave none, from spec/BENCH/tt_sample_N/run.log."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise SummaryError(f"no runs of {bench} under {spec}")
    samples = sorted((int(m.group(1)), path) for path in folder.iterdir()
                     if (m := SAMPLE.match(path.name)))
    if not samples:
        raise SummaryError(f"no mismatch samples of {bench} under {folder}")
    wanted = [name for name, *_ in FIGURES[bench]]
    finished, failed = {}, {}
    for number, path in samples:
        log = path / "run.log"
        if not log.is_file():
            failed[number] = "no run log"
            continue
        figures = read_figures(log)
        # A bench's post script prints its figures to post.log beside the run log.
        if (path / "post.log").is_file():
            figures.update(read_figures(path / "post.log"))
        if all(name in figures for name in wanted):
            finished[number] = figures
        else:
            failed[number] = why_failed(log)
    return finished, failed


def statistics(values):
    """(sample, value) pairs: least and greatest with their samples, mean and sigma."""
    ordered = sorted(values, key=lambda pair: (pair[1], pair[0]))
    numbers = [value for _, value in values]
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (len(numbers) - 1)) if len(numbers) > 1 else 0.0
    return ordered[0], ordered[-1], mean, sigma


def outside(value, least, greatest):
    return (least is not None and value < least) or (greatest is not None and value > greatest)


def limit_text(least, greatest, unit):
    parts = []
    if least is not None:
        parts.append(f"at least {least:g}")
    if greatest is not None:
        parts.append(f"at most {greatest:g}")
    return (" and ".join(parts) + (f" {unit}" if unit else "")) if parts else ""


def table(spec, bench):
    finished, failed = collect(spec, bench)
    total = len(finished) + len(failed)
    lines = [f"### {bench}", "",
             f"{len(finished)} of {total} samples finished.", "",
             "| figure | unit | least (sample) | mean | sigma | greatest (sample) | limit | samples outside |",
             "|---|---|---|---|---|---|---|---|"]
    for name, unit, least, greatest in FIGURES[bench]:
        values = [(number, figures[name]) for number, figures in finished.items()]
        if not values:
            lines.append(f"| {name} | {unit} | | | | | {limit_text(least, greatest, unit)} | |")
            continue
        (low_sample, low), (high_sample, high), mean, sigma = statistics(values)
        misses = sorted(number for number, value in values if outside(value, least, greatest))
        missed = ", ".join(str(number) for number in misses) if misses else "none"
        if least is None and greatest is None:
            missed = ""
        lines.append(f"| {name} | {unit} | {low:.4g} ({low_sample}) | {mean:.4g} | {sigma:.3g} "
                     f"| {high:.4g} ({high_sample}) | {limit_text(least, greatest, unit)} | {missed} |")
    if failed:
        lines += ["", "Samples without figures:", ""]
        lines += [f"- sample {number}: {reason}" for number, reason in sorted(failed.items())]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of the run, such as build/mc/spec")
    parser.add_argument("benches", nargs="+", choices=sorted(FIGURES))
    parser.add_argument("--converter", help="the spec folder of a converter run, added last")
    parser.add_argument("--run", help="one line naming the run, printed above the tables")
    args = parser.parse_args(argv)
    try:
        parts = [table(args.spec, bench) for bench in args.benches]
        if args.converter:
            parts.append(table(args.converter, "converter"))
    except SummaryError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.run:
        parts.insert(0, "# Mismatch run\n\n"
                        "This page is written by `make mc` (benches/mc.py); edit neither by hand.\n\n"
                        f"{args.run}\n")
    print("\n".join(parts), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
