"""Ring bench netlist handling tests"""

import re
from pathlib import Path

import pytest

from havring import ring_bench, spice

ANALOG = Path(__file__).resolve().parents[1] / "analog"
CELLS = ("ring_stage", "ring_mnand", "ring_load")
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?![\w])", re.IGNORECASE)


def evaluate(text, params):
    """Evaluate a parameter value, braced expression or plain number, with the cell's parameters."""
    if text.startswith("{"):
        expression = NUMBER.sub(lambda found: repr(ring_bench.spice_number(found.group(0))), text[1:-1])
        return eval(expression, {}, dict(params))
    return ring_bench.spice_number(text)


def split_params(words):
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def subckt(name):
    """Return the ports, default parameters and element lines of one schematic cell."""
    lines = ring_bench.logical_lines((ANALOG / f"{name}.sp").read_text())
    start, end = ring_bench.subckt_span(lines, name)
    head = lines[start].split()[2:]
    ports = [word.lower() for word in head if "=" not in word]
    defaults = {key: ring_bench.spice_number(value) for key, value in split_params(head).items()}
    body = [line for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]
    return ports, defaults, body


def hand_flattened_twinring(split_fingers=False, drop=None):
    """Write the schematic's twin ring as one flat subcircuit, named as a Magic extraction names it.

    Every device is renamed X0, X1 and so on, a net n inside instance XA1 becomes xa1_n, and each
    stage node gets a parasitic capacitor line. With split_fingers each multi-finger transistor is
    listed as one device per finger. drop leaves out the transistors of the named instance and device.
    """
    lines = ring_bench.logical_lines((ANALOG / "twinring.sp").read_text())
    start, end = ring_bench.subckt_span(lines, "twinring")
    cells = {name: subckt(name) for name in CELLS}
    flat = [lines[start]]
    count = 0
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        model = next((word.lower() for word in words if word.lower() in cells), None)
        if model is None:
            flat.append(line)
            continue

        # Expand one instance of a ring cell
        instance = words[0].lower()
        ports, defaults, body = cells[model]
        at = [word.lower() for word in words].index(model)
        nets = dict(zip(ports, (word.lower() for word in words[1:at])))
        params = defaults | {key: ring_bench.spice_number(value) for key, value in split_params(words[at + 1:]).items()}
        for element in body:
            parts = element.split()
            device = parts[0].lower()
            terminals = [word for word in parts[1:] if "=" not in word]
            if device.startswith("c"):
                nodes, value = terminals[:2], evaluate(terminals[2], params)
                mapped = [nets.get(node.lower(), f"{instance}_{node.lower()}") for node in nodes]
                flat.append(f"C{count} {mapped[0]} {mapped[1]} {value:.6g}")
                count += 1
                continue
            kind = terminals[-1]
            nodes = terminals[:-1]
            mapped = [nets.get(node.lower(), f"{instance}_{node.lower()}") for node in nodes]
            values = {key: evaluate(value, params) for key, value in split_params(parts[1:]).items()}
            fingers = int(values.pop("ng", 1))
            if drop == (instance, device):
                continue
            copies = fingers if split_fingers and kind.startswith("sg13_lv") else 1
            if copies > 1:
                values = {key: value / copies if key in ("w", "as", "ad", "ps", "pd") else value
                          for key, value in values.items()}
            elif fingers > 1:
                values["ng"] = fingers
            text = " ".join(f"{key}={value:.6g}" for key, value in values.items())
            for _ in range(copies):
                flat.append(f"X{count} {' '.join(mapped)} {kind} {text}")
                count += 1

    # Add a parasitic capacitor on each stage node
    for node in ("n1a", "n1b", "n2a", "n2b"):
        flat.append(f"C{count} {node} vssa 1.5f")
        count += 1
    flat.append(lines[end])
    return "\n".join(flat) + "\n"


def schematic_netlist():
    return "\n".join((ANALOG / f"{name}.sp").read_text() for name in ("twinring",) + CELLS)


def environment(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return {"netlist": str(netlist), "dir": tmp_path}


def transistors(text):
    """Return each transistor line of the flat twin ring by its four terminals and length."""
    lines = ring_bench.logical_lines(text)
    start, end = ring_bench.subckt_span(lines, "twinring")
    found = []
    for line in lines[start + 1:end]:
        terminals = ring_bench.transistor_terminals(line)
        if terminals:
            length = re.search(r"\bl=(\S+)", line).group(1)
            found.append((line.split()[0], tuple(terminals), ring_bench.spice_number(length)))
    return found


# Hand-flattened schematic

def test_flattened_twinring_keeps_no_ring_cells():
    print("flattening the schematic twin ring")
    text = hand_flattened_twinring()
    assert not re.search(r"(?im)\b(ring_stage|ring_mnand|ring_load)\b", text)
    devices = transistors(text)
    ring = [device for device in devices if device[2] < 0.5e-6 and "vhdr" not in device[1]
            and not any(net.startswith("x") and net.endswith("_mid") for net in device[1])]
    assert len(ring) == 16
    assert ring_bench.schematic_ring_count() == (8, 15)


# Lengthened rings

@pytest.mark.parametrize("split", [False, True])
def test_flat_ring_a_alone_is_lengthened(tmp_path, split):
    print(f"lengthening ring A of a flat twin ring, fingers split {split}")
    text = hand_flattened_twinring(split_fingers=split)
    env = environment(tmp_path, text)
    before = transistors(text)
    after = transistors(Path(ring_bench.stretched_netlist(env, ring_bench.RING_A_NETS, "pull_a")).read_text())
    assert [name for name, _, _ in before] == [name for name, _, _ in after]
    changed = [(old, new) for old, new in zip(before, after) if old[2] != new[2]]
    assert len(changed) == (15 if split else 8)
    for (_, terminals, old), (_, _, new) in changed:
        assert new == pytest.approx(1.1 * old, rel=1e-6)
        assert not {"n1b", "n2b"} & set(terminals)
        assert not any(net.startswith(("xb1_", "xb2_", "xmb_")) for net in terminals)

    # One of the two parallel enable pull-ups
    pullups = [new for (_, terminals, _), new in zip(before, after) if terminals[1] == "ring_en" and "out" in terminals]
    assert sorted(length for _, _, length in pullups) == pytest.approx([0.13e-6, 0.143e-6], rel=1e-6)


def test_flat_both_rings_are_lengthened(tmp_path):
    print("lengthening both rings of a flat twin ring")
    text = hand_flattened_twinring()
    env = environment(tmp_path, text)
    nets = ring_bench.RING_A_NETS | ring_bench.RING_B_NETS
    after = transistors(Path(ring_bench.stretched_netlist(env, nets, "pull_ab")).read_text())
    changed = [new for old, new in zip(transistors(text), after) if old[2] != new[2]]
    assert len(changed) == 16
    assert all(length == pytest.approx(0.143e-6, rel=1e-6) for _, _, length in changed)


def test_hierarchical_ring_is_lengthened_by_instance(tmp_path):
    print("lengthening ring A of the schematic")
    env = environment(tmp_path, schematic_netlist())
    text = Path(ring_bench.stretched_netlist(env, ring_bench.RING_A_NETS, "pull_a")).read_text()
    stretched = [line.split()[0] for line in text.splitlines() if line.endswith(f"stretch={ring_bench.STRETCH}")]
    assert stretched == ["XA1", "XA2", "XMA"]


@pytest.mark.parametrize("drop", [("xa2", "xmn"), ("xma", "xmne")])
def test_flat_ring_missing_a_transistor_fails(tmp_path, drop):
    print(f"lengthening a flat ring without {drop[0]}.{drop[1]}")
    env = environment(tmp_path, hand_flattened_twinring(drop=drop))
    with pytest.raises(spice.SimulationError, match="expected 8 devices or 15 fingers"):
        ring_bench.stretched_netlist(env, ring_bench.RING_A_NETS, "pull_a")


def test_netlist_without_twinring_fails(tmp_path):
    print("lengthening a netlist with no twin ring")
    env = environment(tmp_path, (ANALOG / "ring_stage.sp").read_text())
    with pytest.raises(spice.SimulationError, match="no subcircuit twinring"):
        ring_bench.stretched_netlist(env, ring_bench.RING_A_NETS, "pull_a")


# Lengths and numbers

def test_lengthen_numbers_and_expressions():
    line = "X3 a b c d sg13_lv_nmos w=2.5u l=0.13u ng=2"
    assert ring_bench.lengthen(line, 1.1) == "X3 a b c d sg13_lv_nmos w=2.5u l=1.43e-07 ng=2"
    line = "XMN out in vssa vssa sg13_lv_nmos w=1u l={0.13u*stretch}"
    assert ring_bench.lengthen(line, 1.1).endswith("l={(0.13u*stretch)*1.1}")


@pytest.mark.parametrize("line", ["X3 a b c d sg13_lv_nmos w=2.5u", "X3 a b c d sg13_lv_nmos l=1u w=1u l=2u",
                                  "X3 a b c d sg13_lv_nmos w=1u l=abc"])
def test_lengthen_rejects_garbled(line):
    with pytest.raises(spice.SimulationError):
        ring_bench.lengthen(line, 1.1)


@pytest.mark.parametrize("text, value", [("0.13u", 0.13e-6), ("1.5f", 1.5e-15), ("2meg", 2e6), ("3e-9", 3e-9),
                                         ("4.2fF", 4.2e-15), ("10", 10.0)])
def test_spice_numbers(text, value):
    assert ring_bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1..2", "abc", "1.5 f"])
def test_spice_numbers_reject_garbled(text):
    with pytest.raises(spice.SimulationError):
        ring_bench.spice_number(text)


def test_transistor_line_needs_four_terminals():
    assert ring_bench.transistor_terminals("C4 n1a vssa 1f") is None
    assert ring_bench.transistor_terminals("X1 A B C D sg13_lv_pmos w=1u l=1u") == ["a", "b", "c", "d"]
    with pytest.raises(spice.SimulationError):
        ring_bench.transistor_terminals("X1 a b c sg13_lv_pmos w=1u l=1u")


# Cell sizes from the schematic

def test_cell_sizes_come_from_the_schematic(tmp_path):
    print("reading the fine cell and stage sizes")
    cells, fine, stage = ring_bench.schematic_cells(tmp_path)
    assert fine == "side=1.75u wsw=0.36u"
    assert stage == ""
    text = Path(cells).read_text()
    assert ".subckt ring_stage" in text and ".subckt ring_load" in text


# Slowest band at the hot fast points

class FakeTable:
    """Band 31's period rises with the control voltage; any other band is refused."""

    def __init__(self, env, name, v_top=0.75):
        assert v_top >= 0.79
        self.taps = {"vlo": 0.42, "vtl": 0.49, "vmid": 0.60, "vth": 0.71, "vhi": 0.79}

    def measure(self, points):
        assert all(band == ring_bench.BANDS - 1 for band, _ in points)
        return {(band, vctrl): 1e-9 * (1 + vctrl) for band, vctrl in points}


def test_slowest_band_takes_f_low_at_vth_not_vhi(monkeypatch, capsys):
    print("slowest band on a table whose band 31 slows with the control")
    monkeypatch.setattr(ring_bench.ringtable, "RingTable", FakeTable)
    ring_bench.slowest_band({"dir": Path(".")}, 0.0)
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["f_low_mhz"]) == pytest.approx(1e3 / 1.71, rel=1e-5)
    assert float(figures["f_low_vhi_mhz"]) == pytest.approx(1e3 / 1.79, rel=1e-5)
