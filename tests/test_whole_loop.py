"""Whole loop start tests"""

import re

import pytest

from havring.loop_bench import PHASE_STEP, PORTS, loop_deck


def resumed_deck(tmp_path, ref_first):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    env = {"vdd": 1.2, "header": tmp_path / "header.spice", "netlist": netlist, "dir": tmp_path}
    return loop_deck(env, band=9, code=13, vctrl0=0.55, ref_first=ref_first, pump_on=None, stop=None, step=20e-12,
                     resume="resume.ic")


def test_resumed_deck_starts_from_the_snapshot_with_the_pump_on(tmp_path):
    print("the whole loop's deck: reference 2 ns behind a feedback edge planned at 13 ns, for a session")
    deck = resumed_deck(tmp_path, 13e-9 + PHASE_STEP)
    assert ".include resume.ic" in deck
    assert ".control" not in deck
    print("the detector starts cleared and the table's vctrl is not forced, the snapshot's is kept")
    assert ".ic v(xtop.xpfd.rst)=0 v(xtop.xpfd.up_state)=0 v(xtop.xpfd.dn_state)=0" in deck
    assert "v(xtop.vctrl)=" not in deck
    print("the pump is tied on, with no timed enable")
    ports = next(line for line in deck.splitlines() if line.startswith("xtop ")).split()[1:-1]
    assert ports[PORTS.index("pump_en")] == "vddd"
    assert "pump_en_src" not in deck
    print("the ring runs and the divider is released from the start")
    assert re.search(r"^vring_en ring_en_src 0 pwl\(0 1\.2 ", deck, re.M)
    assert re.search(r"^vmmd_rst mmd_rst_src 0 pwl\(0 0\.0 \S+ 0\.0 \S+ 0\.0\)", deck, re.M)


def test_resumed_deck_places_the_reference_behind_the_planned_edge(tmp_path):
    print("reference edge at 15 ns: the source rises over the 40 ps before it, every 20 ns")
    deck = resumed_deck(tmp_path, 15e-9)
    found = re.search(r"^vref ref_src 0 pulse\(0 \{vdd\} (\S+) 40p 40p (\S+) (\S+)\)", deck, re.M)
    assert found
    delay, high, period = map(float, found.groups())
    assert delay + 40e-12 == pytest.approx(15e-9)
    assert period == pytest.approx(20e-9)
    assert high == pytest.approx(10e-9 - 40e-12)
