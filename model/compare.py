"""The model's mean count per sample beside the extracted core's, from the model bench's runs."""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
POINTS = ("550mv", "800mv", "1100mv")
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def figures(log):
    if not log.is_file():
        raise SystemExit(f"compare: no run log {log}")
    print(f"reads {log}")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise SystemExit(f"compare: {log}: unparsed figure {line!r}") from None
    return values


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: compare.py RUN_FOLDER (the model bench's folder of corners)")
    runs = Path(argv[0])
    logs = {corner: figures(runs / corner / "command.log") for corner in CORNERS}
    print("| corner | input | core count | model count | difference |")
    print("|---|---|---|---|---|")
    for corner, values in logs.items():
        for point in POINTS:
            try:
                core, model = values[f"core_count_{point}"], values[f"model_count_{point}"]
            except KeyError as error:
                raise SystemExit(f"compare: {corner} has no figure {error}") from None
            print(f"| {corner} | {int(point[:-2]) / 1000:g} V | {core:.3f} | {model:.3f} | "
                  f"{(model - core) / core * 100:+.3f}% |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
