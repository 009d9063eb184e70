"""Long input ramp on the fitted model of each corner, with two-point trim, and its INL."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
from count import MeasureError  # noqa: E402

RAMP_WORDS = 2200


def corner_inl(run, folder, seed):
    binary = bench.build_model(folder)
    plan, layout = bench.model_plan(RAMP_WORDS)
    records = [bench.run_model(binary, (run / name).resolve(), plan, folder, name[:-4], seed)
               for name in ("params_quiet.txt", "params.txt")]
    values, (centre, error) = bench.figures(*records, layout)
    return values, centre, error


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="the model bench's run folder, holding CORNER/params.txt")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--run", required=True, help="words naming the run, for the record")
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    rows, curves = [], {}
    for corner in args.corners.split(","):
        for name in ("params.txt", "params_quiet.txt"):
            if not (args.runs / corner / name).is_file():
                raise MeasureError(f"no fitted model {args.runs / corner / name}; run make model first")
        folder = args.out / corner
        folder.mkdir(exist_ok=True)
        values, centre, error = corner_inl(args.runs / corner, folder, seed=1)
        curves[corner] = (centre, error)
        rows.append((corner, len(centre), values["inl_pct_fs"], values["gain_min_codes_per_mv"],
                     values["code_noise_lsb12"]))

    for corner, (centre, error) in curves.items():
        with (args.out / f"inl_{corner}.csv").open("w") as handle:
            handle.write("vin_v,inl_pct_fs\n")
            for vin, value in zip(centre, error):
                handle.write(f"{vin:.6f},{value:.5f}\n")

    lines = [
        "# Linearity",
        "",
        f"Slow ramp from 0.55 to 1.1 V on the real-number model, {RAMP_WORDS} words at each corner, "
        "with the word trimmed to the input at 0.6 and 1.05 V from held inputs. "
        "INL and gain come from the model without its noise, and the code noise from the model "
        "with it. "
        "INL is the largest difference between the trimmed word and the input at the centre of "
        "each word's sinc2 window, in percent of the 0.55 V range. "
        "Each corner's model is fitted from its extracted-core tables, and the figures come from "
        f"the model. {args.run}",
        "",
        "| corner | words | INL (% FS) | smallest gain (codes/mV) | code noise (LSB12) |",
        "|---|---|---|---|---|",
    ]
    for corner, words, inl, gain, noise in rows:
        lines.append(f"| {corner} | {words} | {inl:.2f} | {gain:.1f} | {noise:.2f} |")
    (args.out / "linearity.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, subprocess.SubprocessError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
