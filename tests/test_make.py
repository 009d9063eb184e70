import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make_sim(*arguments):
    return subprocess.run(["make", "-s", "sim", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_unknown_corner_names_the_corners():
    result = make_sim("CORNER=xx")
    assert result.returncode != 0
    assert "tt ss ff" in result.stderr


@pytest.mark.parametrize("vin", ["1.4", "-0.1", "half"])
def test_input_outside_the_range_is_refused(vin):
    result = make_sim(f"VIN={vin}")
    assert result.returncode != 0
    assert "0 to 1.32 V" in result.stderr


# DOCUMENTED TARGETS FROM A CLEAN TREE
# Each command of the README's Commands block is dry-run in a copy of the sources without build/.
# Before its first simulation it must build every file that the benches read, and say how long the
# run will take.

def readme_commands():
    text = (ROOT / "README.md").read_text()
    block = text.split("## Commands", 1)[1].split("```")[1]
    commands = []
    for line in block.splitlines():
        words = line.split("#", 1)[0].split()
        if words[:1] == ["make"]:
            commands.append(words[1:])
    return commands


def built_inputs():
    """Files under build/ that the configurations and decks read, each with the recipe line that makes it."""
    config = tomllib.loads((ROOT / "signoff" / "viswell.toml").read_text())
    paths = {config["library"]["schematic"].format(cell=cell) for cell in config["library"]["cells"]}
    for cell in config.get("cell", []):
        paths.add(cell["layout"])
        schematic = cell.get("schematic", [])
        paths.update([schematic] if isinstance(schematic, str) else schematic)
    for deck in list((ROOT / "benches").glob("*.sp")) + list((ROOT / "benches").glob("*.inc")):
        paths.update(re.findall(r"\$ROOT/(build/\S+?)[\"\s]", deck.read_text()))
    needed = {}
    for path in sorted(p for p in paths if p.startswith("build/")):
        name = Path(path).name
        if path.startswith("build/netlist/"):
            needed[path] = f"-N {name}"
        elif path.startswith("build/layout/"):
            needed[path] = f"layout/{Path(path).stem}.tcl"
        elif path.startswith("build/cosim/"):
            needed[path] = "sim/cosim/build.sh"
        else:
            raise AssertionError(f"no recipe known for {path}")
    return needed


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    listing = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    copy = tmp_path_factory.mktemp("clean")
    for name in filter(None, listing.split("\0")):
        source = ROOT / name
        if source.is_file() and not name.startswith("build/"):
            target = copy / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return copy


def test_readme_lists_the_commands():
    targets = {word for command in readme_commands() for word in command if "=" not in word}
    assert {"sim", "check", "layout", "extract", "mc", "crossings", "model", "linearity"} <= targets


@pytest.mark.parametrize("command", readme_commands(), ids=" ".join)
def test_target_builds_what_it_simulates(clean_tree, command):
    result = subprocess.run(["make", "-n", *command], cwd=clean_tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    runs = [index for index, line in enumerate(lines) if re.match(r"\s*-?signoff (sim|run) ", line)]
    if not runs:
        return
    before = "\n".join(lines[:runs[0]])
    missing = [path for path, recipe in built_inputs().items() if recipe not in before]
    assert not missing, f"make {' '.join(command)} simulates before it builds {missing}"
    assert re.search(r"echo .*about \d+ minutes", before), f"make {' '.join(command)} gives no run time"


def test_dry_run_check_fails_without_a_layout_step(clean_tree):
    # The check itself: the signature of a layout recipe is absent from a make all dry run.
    result = subprocess.run(["make", "-n", "all"], cwd=clean_tree, capture_output=True, text=True)
    assert result.returncode == 0
    assert "layout/core.tcl" not in result.stdout
    assert "-N ring.spice" in result.stdout
