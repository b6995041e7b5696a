"""Pump table and DAC bench tests"""

import math
import re

import numpy as np
import pytest

import havring.blocks as blocks
import havring.pump_bench as pump_bench
from model.tables import Tables

from test_model_tables import synthetic

VOLTS = (0.40, 0.45, 0.50)


def nested(codes, volts, value):
    """A table as wrdata writes a nested .dc: vctrl beside each value, the vctrl sweep inside each code."""
    return np.array([[v, value(code, v)] for code in range(codes[0], codes[-1] + 1) for v in volts])


def decoded(line, code):
    """Evaluate one trim bit's B-source expression at a voltage on node code."""
    expression = line.split("v =", 1)[1].replace("v(code)", repr(float(code)))
    return eval(expression, {"floor": math.floor, "abs": abs})


# Code sweep

def test_decoder_gives_the_bits_of_every_code_and_of_a_code_a_hair_low():
    print("decoding codes 0 to 63")
    lines = blocks.trim_decoder(1.2)
    assert lines[0].split()[:3] == ["vcode", "code", "0"]
    sources = {int(re.match(r"btrim(\d)", line).group(1)): line for line in lines[1:]}
    assert sorted(sources) == list(range(6))
    for code in range(64):
        for value in (code, code - 1e-9, code + 1e-9):
            bits = [decoded(sources[k], value) for k in range(6)]
            assert bits == pytest.approx([1.2 * ((code >> k) & 1) for k in range(6)], abs=1e-12)


def test_sweep_line_covers_the_codes_and_the_last_voltage():
    assert blocks.code_sweep([9, 10, 11], blocks.PUMP_VCTRL) == "dc vctl 0.35 0.8625 0.0250 vcode 9 11.5 1"


def test_rows_come_out_by_code():
    print("splitting a nested sweep")
    table = nested([2, 6], VOLTS, lambda code, v: code + v)
    rows = blocks.sweep_rows(table, [2, 3, 6], VOLTS, "test")
    assert rows.shape == (3, 3, 1)
    assert rows[:, :, 0] == pytest.approx(np.array([[c + v for v in VOLTS] for c in (2, 3, 6)]))


def test_rows_keep_several_values():
    table = nested([1, 2], VOLTS, lambda code, v: code)
    table = np.column_stack([table, -table[:, 1]])
    rows = blocks.sweep_rows(table, [1, 2], VOLTS, "test")
    assert rows[1, :, 1] == pytest.approx([-2, -2, -2])


@pytest.mark.parametrize("change", ["short", "vctrl", "nan", "order", "empty"])
def test_garbled_sweep_fails(change):
    table = nested([1, 4], VOLTS, lambda code, v: code)
    codes = [1, 2, 3, 4]
    if change == "short":
        table = table[:-1]
    elif change == "vctrl":
        table[4, 0] += 0.01
    elif change == "nan":
        table[2, 1] = np.nan
    elif change == "order":
        codes = [1, 3, 2, 4]
    elif change == "empty":
        table = np.zeros((0,))
    with pytest.raises(blocks.BlockError):
        blocks.sweep_rows(table, codes, VOLTS, "test")


# Pump table on fake runs

NETLIST = """* cells
.subckt cp faster slower icp_trim0 icp_trim1 icp_trim2 icp_trim3 icp_trim4 icp_trim5
+ pump_en ibp ibn out vdda vssa
.ends cp
.subckt lpf vctrl vc1 preset preset_sel0 preset_sel1 vlo vmid vhi vdda vssa
.ends lpf
.subckt vwin vc1 vtl vth ref vc_high vc_low vdda vssa
.ends vwin
"""

LSB = 2.4e-6
LEAK = -15e-9


def fake_pump(monkeypatch, tmp_path, codes):
    """Run the pump table with ngspice replaced by writers of ideal DAC currents."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        first, last = re.search(r"vcode (\d+) ([\d.]+)", deck).groups()
        for state, sign in (("idle", 0), ("faster", -1), ("slower", 1)):
            table = nested([int(first), int(float(last))], blocks.PUMP_VCTRL,
                           lambda code, v: LEAK + sign * LSB * code * (1 + v))
            np.savetxt(folder / f"pump_{state}.dat", table)
        return ""

    monkeypatch.setattr(blocks, "netlist_text", lambda env: NETLIST)
    monkeypatch.setattr(blocks.spice, "run", run)
    monkeypatch.setattr(blocks.spice, "preamble", lambda env, title, options=None: title + "\n")
    env = {"vdd": 1.2, "dir": tmp_path}
    return blocks.pump_currents(env, lambda text: None, codes=codes), decks


def test_table_holds_every_code_and_loads_in_the_model(monkeypatch, tmp_path):
    print("pump table at every code on a fake run")
    found, decks = fake_pump(monkeypatch, tmp_path, blocks.PUMP_CODES)
    assert len(decks) == 1 and decks[0].count("vcode 1 63.5 1") == 3
    assert found["codes"] == list(range(1, 64))
    assert np.array(found["i_faster_a"]).shape == (63, len(blocks.PUMP_VCTRL))
    assert found["leak_a"] == pytest.approx([LEAK] * len(blocks.PUMP_VCTRL))
    tables = Tables.from_dict(synthetic(pump=found))
    for code in (10, 11, 22):
        assert tables.i_faster(code, 0.5) == pytest.approx(LSB * code * 1.5, rel=1e-9)
        assert tables.i_slower(code, 0.5) == pytest.approx(LSB * code * 1.5, rel=1e-9)


def test_table_of_a_few_codes_sweeps_only_their_span(monkeypatch, tmp_path):
    found, decks = fake_pump(monkeypatch, tmp_path, [11, 12, 13])
    assert decks[0].count("vcode 11 13.5 1") == 3
    assert found["codes"] == [11, 12, 13]
    assert found["i_slower_a"][1][0] == pytest.approx(LSB * 12 * 1.35, rel=1e-9)


# DAC steps

def ideal(codes=range(1, 64), volts=VOLTS):
    return np.array([[LSB * code * (1 + v) for v in volts] for code in codes])


def test_ideal_dac_steps_by_one_lsb():
    steps, lsb = pump_bench.code_steps(ideal())
    assert steps == pytest.approx(np.ones((62, len(VOLTS))))
    assert lsb == pytest.approx([LSB * (1 + v) for v in VOLTS])


def test_halved_bit_reverses_a_step():
    print("a DAC whose bit 4 carries eight LSB")
    currents = ideal()
    for row, code in enumerate(range(1, 64)):
        if code & 16:
            currents[row] -= 8 * LSB * np.array([1 + v for v in VOLTS])
    steps, _ = pump_bench.code_steps(currents)
    assert steps.min() < 0 and steps[14] == pytest.approx(-7 / 54 * 62)
    assert steps.max() == pytest.approx(9 / 54 * 62)


@pytest.mark.parametrize("change", ["flat", "nan", "short"])
def test_garbled_currents_fail(change):
    currents = ideal()
    if change == "flat":
        currents[-1] = currents[0]
    elif change == "nan":
        currents[5, 1] = np.nan
    elif change == "short":
        currents = currents[:2]
    with pytest.raises(pump_bench.PumpError):
        pump_bench.code_steps(currents)
