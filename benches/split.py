import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, column, crossings, frequency, read_wrdata  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

INPUTS = {"": 0.825, "_low": 0.55}
SAMPLE_PERIOD = 100e-9
CLOCK_DELAY = 20e-9
SETTLE_PERIODS = 5
WINDOW_PERIODS = 10
BALANCE_PCT = 1.0
DRIFT = 1e-3  # largest change of rail or reference across the window

# CORE CLASSES
# Each MOS device is placed in a block by its nets, and its drain, source and bulk on a supply
# move to that block's own port.
SUPPLY_RAILS = {"vdd": "vdd", "vring": "vring"}
SPLIT_PORTS = ["vring_ring", "vring_shifter", "vdd_shifter", "vdd_sampler", "vdd_clock_delay",
               "vdd_dummy"]
INSTANCES = {"ring": {None}, "shifter": set(range(5)), "sampler": set(range(5)),
             "clock_delay": {0}, "dummy": {1, 2, 3, 4}}
RING_NETS = {"vring", "vss", "well"} | {f"p{index}" for index in range(5)}
PIN_LOAD_NETS = {"vdd", "vss"}
PREFIXES = {"ls": "shifter", "s": "sampler", "b": "delay"}
MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos")

# DECK NODES
PORT_NODES = {"vdd": "core_vdd", "vring": "vring", "vss": "0", "well": "well",
              "clk": "clk", "ring_clk": "ring_clk"}
PORT_NODES.update({f"s{index}": f"s{index}" for index in range(5)})
PORT_NODES.update({name: name for name in SPLIT_PORTS})

ITEMS = ["ref", "ota", "ring", "shifter_input", "shifters", "samplers", "clock_delay", "dummies",
         "other"]


class SplitError(Exception):
    pass


# NETLIST

def read_subcircuit(path, name):
    """Port list and body lines of one subcircuit, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"no netlist {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    start = None
    for index, line in enumerate(lines):
        fields = line.lower().split()
        if len(fields) > 1 and fields[0] == ".subckt" and fields[1] == name:
            start = index
            break
    if start is None:
        raise SplitError(f"{path} has no subcircuit {name}")
    body = []
    for line in lines[start + 1:]:
        if line.lower().split()[:1] == [".ends"]:
            return lines[start].split()[2:], body
        body.append(line)
    raise SplitError(f"{path}: subcircuit {name} has no .ends")


def mos_terminals(line):
    """Drain, gate, source and bulk of a kit MOS instance, or None for any other element."""
    fields = line.split()
    if fields[0][0].lower() not in "xm":
        return None
    names = []
    for field in fields[1:]:
        if "=" in field:
            break
        names.append(field)
    if len(names) != 5 or not MOS_MODEL.fullmatch(names[4].lower()):
        return None
    return names[:4]


def owner(line):
    """Class and instance of the block that one MOS device belongs to."""
    nets = {net.lower() for net in mos_terminals(line)}
    blocks = set()
    for net in nets:
        prefixed = re.fullmatch(r"x(ls|s|b)(\d+)_\w+", net)
        output = re.fullmatch(r"sb?(\d+)", net)
        if prefixed:
            blocks.add((PREFIXES[prefixed.group(1)], int(prefixed.group(2))))
        elif output:
            blocks.add(("sampler", int(output.group(1))))
    if len(blocks) > 1:
        raise SplitError(f"device on nets of several blocks: {line}")
    if blocks:
        kind, index = blocks.pop()
        if kind == "delay":
            return ("clock_delay" if index == 0 else "dummy"), index
        return kind, index
    if nets <= RING_NETS:
        return "ring", None

    # A pin load has no inner net. Its gate is on one of o1 to o4, and its other terminals are on
    # vdd or vss.
    loads = {net for net in nets - PIN_LOAD_NETS if re.fullmatch(r"o[1-4]", net)}
    if len(loads) == 1 and nets - PIN_LOAD_NETS == loads:
        return "dummy", int(loads.pop()[1])
    raise SplitError(f"device of no known block: {line}")


def split_core(ports, body, name="core_split"):
    """The core subcircuit with each class's supply terminals on a port of its own."""
    if len({port.lower() for port in ports}) != len(ports):
        raise SplitError(f"the core repeats a port: {' '.join(ports)}")
    clash = {port.lower() for port in ports} & set(SPLIT_PORTS)
    if clash:
        raise SplitError(f"the core already has ports {', '.join(sorted(clash))}")
    found = {kind: set() for kind in INSTANCES}
    devices = {kind: 0 for kind in INSTANCES}
    text = [f".subckt {name} {' '.join(ports + SPLIT_PORTS)}"]
    for line in body:
        if not line or line.startswith("*") or line[0].lower() == "c":
            text.append(line)
            continue
        terminals = mos_terminals(line)
        if terminals is None:
            raise SplitError(f"element that is neither a kit MOS nor a capacitor: {line}")
        kind, index = owner(line)
        found[kind].add(index)
        devices[kind] += 1
        fields = line.split()
        for position in (1, 3, 4):  # drain, source, bulk
            rail = SUPPLY_RAILS.get(fields[position].lower())
            if rail is None:
                continue
            port = f"{rail}_{kind}"
            if port not in SPLIT_PORTS:
                raise SplitError(f"{kind} device on {fields[position]}: {line}")
            fields[position] = port
        text.append(" ".join(fields))
    text.append(f".ends {name}")
    for kind, expected in INSTANCES.items():
        if found[kind] != expected:
            missing = sorted(expected - found[kind], key=str)
            extra = sorted(found[kind] - expected, key=str)
            raise SplitError(f"{kind}: instances {missing} missing, {extra} unexpected")
    return "\n".join(text) + "\n", devices


def instance_line(ports, name="core_split"):
    nodes = []
    for port in ports + SPLIT_PORTS:
        node = PORT_NODES.get(port.lower())
        if node is None:
            raise SplitError(f"the core's port {port} has no node in the deck")
        nodes.append(node)
    return f"xcore {' '.join(nodes)} {name}"


# FIGURES

def balance(currents):
    """Items in uA and the total, or SplitError when they miss the total by more than 1%."""
    items = dict(currents)
    items["ota"] = items.pop("ldo") - items.pop("pass")
    total = items.pop("total")
    if total <= 0:
        raise SplitError(f"supply current {total:.4g} A is not positive")
    missing = [name for name in ITEMS if name not in items]
    if missing:
        raise SplitError(f"no current for {', '.join(missing)}")
    added = sum(items[name] for name in ITEMS)
    error = (added - total) / total * 100
    if abs(error) > BALANCE_PCT:
        raise SplitError(f"the items add up to {added * 1e6:.3f} uA against a total of "
                         f"{total * 1e6:.3f} uA ({error:+.2f}%)")
    figures = {f"{name}_ua": items[name] * 1e6 for name in ITEMS}
    figures["total_ua"] = total * 1e6
    figures["balance_pct"] = error
    return figures


def window_mean(time, signal, start, stop):
    """Time average between start and stop, trapezoidal over the simulator's own points."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                             [np.interp(stop, time, signal)]))
    return np.trapezoid(values, points) / (stop - start)


def figures(path, vref):
    data = read_wrdata(path)
    time = column(data, "time")
    start = CLOCK_DELAY + SETTLE_PERIODS * SAMPLE_PERIOD
    stop = start + WINDOW_PERIODS * SAMPLE_PERIOD
    if time[-1] < stop:
        raise SplitError(f"{path} ends at {time[-1]:.4g} s, before the window ends at {stop:.4g} s")
    names = ["total", "ref", "ldo", "pass", "other", "shifters", "samplers", "clock_delay",
             "dummies", "ring", "shifter_input"]
    values = balance({name: window_mean(time, column(data, name), start, stop) for name in names})

    # Settling across the window
    for name, node in (("vring", "rail"), ("vbn", "bias")):
        voltage = column(data, node)
        values[f"{name}_start_v"] = window_mean(time, voltage, start, start + SAMPLE_PERIOD)
        values[f"{name}_end_v"] = window_mean(time, voltage, stop - SAMPLE_PERIOD, stop)
        drift = values[f"{name}_end_v"] - values[f"{name}_start_v"]
        if abs(drift) > DRIFT:
            raise SplitError(f"{name} moved {drift * 1e3:.2f} mV across the window, so not settled")

    edges = crossings(time, column(data, "phase"), vref / 2, "rise")
    values["ring_mhz"] = frequency(edges, start, stop) / 1e6
    return values


# DECK

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SplitError(f"{name} is not set; the bench runs under signoff")
    return value


def run_deck(folder, name, tokens):
    """Fill the template's tokens, run ngspice in the run folder and check its log."""
    text = (ROOT / "benches" / "split.sp").read_text()
    for key in sorted(tokens, key=len, reverse=True):
        text = text.replace("$" + key, str(tokens[key]))
    if "$" in text:
        raise SplitError("split.sp keeps an unfilled token")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    init = folder / ".spiceinit"
    if not init.is_file():
        init.write_text((KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    words = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0 or "error" in words.lower() or "timestep too small" in words:
        raise SplitError(f"ngspice failed on {deck} (exit {result.returncode}); see {log}")
    return folder / f"{name}.txt"


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    netlist = environment("SIGNOFF_NETLIST")
    vref = float(environment("SIGNOFF_VREF"))
    ports, body = read_subcircuit(netlist, "core")
    core, devices = split_core(ports, body)
    (folder / "core_split.spice").write_text(core)
    print("split devices: " + ", ".join(f"{kind} {count}" for kind, count in devices.items()))

    stop = CLOCK_DELAY + (SETTLE_PERIODS + WINDOW_PERIODS) * SAMPLE_PERIOD + 2e-9
    for suffix, vin in INPUTS.items():
        path = run_deck(folder, f"split{suffix or '_mid'}", {
            "SIGNOFF_HEADER": environment("SIGNOFF_HEADER"), "SIGNOFF_NETLIST": netlist,
            "SIGNOFF_DIR": folder, "NAME": f"split{suffix or '_mid'}",
            "CORE": folder / "core_split.spice", "STDCELLS": STDCELLS,
            "INSTANCE": instance_line(ports), "INPUT": vin, "CLOCK_DELAY": f"{CLOCK_DELAY:.6g}",
            "STOP": f"{stop:.6g}"})
        for name, value in figures(path, vref).items():
            print(f"{name}{suffix} = {value:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SplitError, MeasureError) as error:
        print(f"split bench: {error}", file=sys.stderr)
        sys.exit(1)
