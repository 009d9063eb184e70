import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import split  # noqa: E402
from measure import MeasureError  # noqa: E402

SIZE = "w=0.5u l=0.13u"


# SYNTHETIC CORES

def core_lines(pin_loads):
    """A small flat core in the extraction's form, with delay cell dummies or pin loads."""
    delay_supply = "vdd"
    ports = "vdd vring vss well clk ring_clk s0 s1 s2 s3 s4"
    lines = ["* core, extracted by Magic", f".subckt core {ports}"]
    device = 0

    def mos(drain, gate, source, bulk, kind):
        nonlocal device
        lines.append(f"X{device} {drain} {gate} {source} {bulk} sg13_lv_{kind}mos {SIZE}")
        device += 1

    for index in range(5):
        following = f"p{(index + 1) % 5}"
        mos(following, f"p{index}", "vring", "well", "p")
        mos(following, f"p{index}", "vss", "vss", "n")
        mos(f"xls{index}_inb", f"p{index}", "vring", "vring", "p")
        mos(f"xls{index}_inb", f"p{index}", "vss", "vss", "n")
        mos(f"o{index}", f"xls{index}_latch", "vdd", "vdd", "p")
        mos(f"xs{index}_mid_p", "clk", "vdd", "vdd", "p")
        mos(f"sb{index}", f"s{index}", "vdd", "vdd", "p")
        mos(f"s{index}", f"xs{index}_reset", "vss", "vss", "n")
        mos(f"xs{index}_tail", "vdd", "vss", "vss", "n")
    mos("xb0_net1", "o0", delay_supply, delay_supply, "p")
    mos("ring_clk", "xb0_net3", "vss", "vss", "n")
    for index in range(1, 5):
        if pin_loads:
            mos("vss", f"o{index}", "vss", "vss", "n")
            mos("vdd", f"o{index}", "vdd", "vdd", "p")
        else:
            mos(f"xb{index}_net1", f"o{index}", delay_supply, delay_supply, "p")
            mos(f"nc_b{index}", f"xb{index}_net3", "vss", "vss", "n")
    lines += ["Cw0 vdd o0 1.2e-16", "Cw1 vring vss 3e-16", ".ends core"]
    return lines


def write(tmp_path, lines):
    path = tmp_path / "core.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def devices_of(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def split_file(tmp_path, lines):
    ports, body = split.read_subcircuit(write(tmp_path, lines), "core")
    return ports, *split.split_core(ports, body)


# CLASSES

@pytest.mark.parametrize("pin_loads", [False, True])
def test_every_class_is_found(tmp_path, pin_loads):
    _, _, devices = split_file(tmp_path, core_lines(pin_loads))
    assert devices == {"ring": 10, "shifter": 15, "sampler": 20, "clock_delay": 2, "dummy": 8}


@pytest.mark.parametrize("pin_loads", [False, True])
def test_supply_terminals_move_to_their_class(tmp_path, pin_loads):
    ports, text, _ = split_file(tmp_path, core_lines(pin_loads))
    devices = devices_of(text)
    assert text.splitlines()[0] == f".subckt core_split {' '.join(ports + split.SPLIT_PORTS)}"
    assert devices[0][1:5] == ["p1", "p0", "vring_ring", "well"]
    assert devices[2][1:5] == ["xls0_inb", "p0", "vring_shifter", "vring_shifter"]
    assert devices[4][1:5] == ["o0", "xls0_latch", "vdd_shifter", "vdd_shifter"]
    assert devices[6][1:5] == ["sb0", "s0", "vdd_sampler", "vdd_sampler"]
    assert devices[8][1:5] == ["xs0_tail", "vdd", "vss", "vss"]
    assert devices[45][1:5] == ["xb0_net1", "o0", "vdd_clock_delay", "vdd_clock_delay"]
    dummy = devices[48] if pin_loads else devices[47]
    assert dummy[1:5] == (["vdd_dummy", "o1", "vdd_dummy", "vdd_dummy"] if pin_loads
                          else ["xb1_net1", "o1", "vdd_dummy", "vdd_dummy"])
    assert "Cw0 vdd o0 1.2e-16" in text
    assert not any(net in ("vdd", "vring") for device in devices
                   for net in (device[1], device[3], device[4]))


def test_instance_follows_the_port_names():
    ports = "vdd vring vss well clk ring_clk s0 s1 s2 s3 s4".split()
    tail = " s0 s1 s2 s3 s4 " + " ".join(split.SPLIT_PORTS) + " core_split"
    assert split.instance_line(ports) == "xcore core_vdd vring 0 well clk ring_clk" + tail
    reordered = ports[1:3] + ports[:1] + ports[3:]
    assert split.instance_line(reordered) == "xcore vring 0 core_vdd well clk ring_clk" + tail
    with pytest.raises(split.SplitError, match="vddd"):
        split.instance_line(["vddd"] + ports)


def test_continuation_lines_are_joined(tmp_path):
    lines = core_lines(True)
    first = lines.index(next(line for line in lines if line.startswith("X0 ")))
    lines[first:first + 1] = ["X0 p1 p0 vring well", "+ sg13_lv_pmos " + SIZE]
    _, text, _ = split_file(tmp_path, lines)
    assert devices_of(text)[0][1:5] == ["p1", "p0", "vring_ring", "well"]


# FAILURES

@pytest.mark.parametrize("device", [
    "X99 vdd o0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u",
    "X99 xls1_latch xs2_set vss vss sg13_lv_nmos w=0.42u l=0.13u",
    "X99 vring vdd p0 vss sg13_lv_nmos w=0.42u l=0.13u",
    "X99 mystery o1 vss vss sg13_lv_nmos w=0.42u l=0.13u",
])
def test_unplaced_device_fails_with_its_line(tmp_path, device):
    lines = core_lines(True)
    lines.insert(-1, device)
    with pytest.raises(split.SplitError, match=device.split()[0] + " " + device.split()[1]):
        split_file(tmp_path, lines)


def test_class_on_a_foreign_supply_fails(tmp_path):
    lines = core_lines(False)
    lines.insert(-1, "X99 xs1_mid_p clk vring vring sg13_lv_pmos " + SIZE)
    with pytest.raises(split.SplitError, match="sampler device on vring"):
        split_file(tmp_path, lines)


def test_other_elements_fail(tmp_path):
    lines = core_lines(True)
    lines.insert(-1, "R0 vdd o1 100")
    with pytest.raises(split.SplitError, match="R0 vdd o1 100"):
        split_file(tmp_path, lines)


def test_missing_instance_fails(tmp_path):
    lines = [line for line in core_lines(False)
             if not (line.startswith("X") and ("xs3_" in line or " s3 " in line))]
    with pytest.raises(split.SplitError, match=r"sampler: instances \[3\] missing"):
        split_file(tmp_path, lines)


def test_missing_file_fails(tmp_path):
    with pytest.raises(split.SplitError, match="no netlist"):
        split.read_subcircuit(tmp_path / "absent.spice", "core")


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(split.SplitError, match="no subcircuit core"):
        split.read_subcircuit(write(tmp_path, ["* empty"]), "core")


def test_unknown_port_fails():
    with pytest.raises(split.SplitError, match="port vbat"):
        split.instance_line(["vdd", "vbat", "vss"])


# BALANCE

CURRENTS = {"ref": 2e-6, "ldo": 9e-6, "pass": 7e-6, "ring": 6e-6, "shifter_input": 1e-6,
            "shifters": 3e-6, "samplers": 4e-6, "clock_delay": 1e-6, "dummies": 2e-6,
            "other": 0.1e-6}


def test_items_that_add_up_pass():
    total = sum(CURRENTS.values()) - 2 * CURRENTS["pass"] + 1e-9
    values = split.balance(dict(CURRENTS, total=total))
    assert values["ota_ua"] == pytest.approx(2.0)
    assert values["total_ua"] == pytest.approx(total * 1e6)
    assert abs(values["balance_pct"]) < 0.01


def test_total_that_does_not_add_up_fails():
    total = (sum(CURRENTS.values()) - 2 * CURRENTS["pass"]) * 1.02
    with pytest.raises(split.SplitError, match="against a total"):
        split.balance(dict(CURRENTS, total=total))


def test_missing_current_fails():
    currents = dict(CURRENTS, total=20e-6)
    del currents["samplers"]
    with pytest.raises(split.SplitError, match="samplers"):
        split.balance(currents)


# WAVEFORMS

def waveform_file(tmp_path, drop=None):
    time = np.arange(0, 2.3e-6, 50e-12)
    columns = {"time": time}
    columns.update({name: np.full(time.shape, value) for name, value in CURRENTS.items()})
    columns["total"] = np.full(time.shape, sum(CURRENTS.values()) - 2 * CURRENTS["pass"])
    columns["rail"] = np.full(time.shape, 0.75)
    columns["bias"] = np.full(time.shape, 0.5)
    columns["phase"] = 0.375 + 0.375 * np.sin(2 * np.pi * 100e6 * time)
    columns.pop(drop, None)
    path = tmp_path / "split_mid.txt"
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")
    return path


def test_figures_from_a_waveform_file(tmp_path):
    values = split.figures(waveform_file(tmp_path), 0.75)
    assert values["ring_mhz"] == pytest.approx(100, rel=1e-4)
    assert values["samplers_ua"] == pytest.approx(4)
    assert values["vring_end_v"] == pytest.approx(0.75)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="dummies missing"):
        split.figures(waveform_file(tmp_path, drop="dummies"), 0.75)


# DECK AGAINST THE CONVERTER
# The split deck retypes the converter's analog part around the split core, so the well junction,
# the input filter and the estimated wire loads must stay those of netlist/viswell.spice.

def element_values(text):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in ("xwell", "xcin", "cw_vring", "cw_vbn", "cw_vin"):
            values[fields[0].lower()] = [field for field in fields[3:] if not field.startswith("$")]
    return values


def test_split_deck_keeps_the_converter_elements():
    root = Path(__file__).resolve().parents[1]
    converter = element_values((root / "netlist" / "viswell.spice").read_text())
    deck = element_values((root / "benches" / "split.sp").read_text())
    assert set(converter) == {"xwell", "xcin", "cw_vring", "cw_vbn", "cw_vin"}
    assert deck == converter
