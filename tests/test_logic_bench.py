"""Logic bench measurement tests"""

import json
from types import SimpleNamespace

import pytest

from havring.cosim import CELL_MODELS, cell_models
from havring.harness import CosimError, band_from_thermometer, load_tables
from havring.logic_bench import SynthesisError, cell_count
from havring.logic_cases import clk_out_stats, ctrl_word
from model.tables import TablesError
from test_model_tables import synthetic

REPORT = """
=== havring_logic ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
     4527        - wires
     5309 8.76E+04 cells
      862 4.22E+04   sg13g2_dfrbpq_1
      644 4.67E+03   sg13g2_nand2_1
"""


def row(hz, out_en):
    return (0.0, SimpleNamespace(out_en=out_en), hz, 1, 0.0, 0.575)


# Cell count

def test_cell_count_reads_the_total():
    print("reading a Yosys stat report")
    assert cell_count(REPORT) == 5309


def test_cell_count_rejects_a_latch():
    with pytest.raises(SynthesisError):
        cell_count(REPORT + "       3  40.0   sg13g2_dlhq_1\n")


def test_cell_count_rejects_a_missing_or_garbled_report():
    with pytest.raises(SynthesisError):
        cell_count("")
    with pytest.raises(SynthesisError):
        cell_count(REPORT.replace("5309 8.76E+04 cells", "53O9 cells"))


def test_cell_count_rejects_two_totals():
    with pytest.raises(SynthesisError):
        cell_count(REPORT + "     12 1.0E+02 cells\n")


# Band code

@pytest.mark.parametrize("fine, coarse, band", [(0b000, 0b0000000, 0), (0b011, 0b0000111, 14),
                                                (0b001, 0b0000011, 9), (0b111, 0b1111111, 31)])
def test_band_from_thermometer(fine, coarse, band):
    print(f"fine {fine:03b}, coarse {coarse:07b}")
    assert band_from_thermometer(fine, coarse) == band


@pytest.mark.parametrize("fine, coarse", [(0b101, 0), (0b010, 0), (0, 0b0000101), (8, 0)])
def test_band_from_a_broken_code_fails(fine, coarse):
    with pytest.raises(CosimError):
        band_from_thermometer(fine, coarse)


# Output frequency

def test_clk_out_stats_mean_and_gated_highest():
    rows = [row(1.00e9, 1), row(1.06e9, 0), row(1.02e9, 1), row(0.98e9, 1)]
    mean, highest = clk_out_stats(rows)
    assert mean == pytest.approx(1.015e9, rel=1e-12)
    assert highest == pytest.approx(1.02e9, rel=1e-12)


def test_clk_out_stats_takes_the_highest_in_either_order():
    rows = [row(1.01e9, 1), row(1.03e9, 1)]
    assert clk_out_stats(rows)[1] == pytest.approx(1.03e9)
    assert clk_out_stats(rows[::-1])[1] == pytest.approx(1.03e9)


def test_clk_out_stats_is_zero_when_out_en_never_rose():
    assert clk_out_stats([row(1.05e9, 0)])[1] == 0.0


def test_clk_out_stats_fails_on_no_cycles():
    with pytest.raises(CosimError):
        clk_out_stats([])


# Register words and tables

def test_ctrl_word_places_n_and_the_enables():
    assert ctrl_word(18) == 0b1110010
    assert ctrl_word(20, auto_relock=0, walk_en=0, band_override=1) == 0b10010100


def test_load_tables_drops_the_generator_note(tmp_path):
    path = tmp_path / "tables.json"
    path.write_text(json.dumps({"_generated": "note", **synthetic()}))
    assert load_tables(path).corner == "tt"


def test_load_tables_fails_on_garbled_missing_or_unknown(tmp_path):
    path = tmp_path / "tables.json"
    path.write_text('{"corner": ')
    with pytest.raises(TablesError):
        load_tables(path)
    with pytest.raises(OSError):
        load_tables(tmp_path / "absent.json")
    path.write_text(json.dumps({"extra": 1, **synthetic()}))
    with pytest.raises(TablesError):
        load_tables(path)


def test_committed_tables_load_and_say_they_are_generated():
    from havring.logic_bench import CASES, RUNS
    for _, table, _, _, _ in RUNS:
        path = CASES / f"{table}.json"
        assert "make_tables.py" in json.loads(path.read_text())["_generated"]
        load_tables(path)


def test_committed_tables_match_their_generator(tmp_path):
    import importlib.util
    from havring.logic_bench import CASES
    spec = importlib.util.spec_from_file_location("make_tables", CASES / "make_tables.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.main(tmp_path)
    for made in sorted(tmp_path.glob("*.json")):
        print(f"comparing {made.name}")
        assert made.read_text() == (CASES / made.name).read_text()


def test_rtl_trim_gain_matches_the_model():
    import re
    from havring.cosim import ROOT
    from model.response import TRIM_GAIN
    text = (ROOT / "logic" / "havring_logic.sv").read_text()
    found = re.search(r"TRIM_GAIN\s*=\s*10'd(\d+)", text)
    assert found, "no TRIM_GAIN default in the RTL"
    assert int(found.group(1)) == TRIM_GAIN


# Kit cell models for the clock gate

def test_cell_models_are_the_kit_files(tmp_path, monkeypatch):
    folder = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    folder.mkdir(parents=True)
    for name in CELL_MODELS:
        (folder / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cell_models() == [folder / name for name in CELL_MODELS]


def test_cell_models_without_the_kit_raise(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CosimError, match="PDK_ROOT"):
        cell_models()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CosimError, match="no cell model"):
        cell_models()


def test_only_the_clock_gate_instantiates_a_kit_cell():
    import re
    from havring.cosim import ROOT, SOURCES
    for name in SOURCES:
        text = (ROOT / "logic" / f"{name}.sv").read_text()
        cells = re.findall(r"^\s*(sg13g2_\w+)\s+\w+\s*\(", text, re.MULTILINE)
        print(f"{name}: {', '.join(cells) or 'no kit cell'}")
        assert cells == (["sg13g2_lgcp_1"] if name == "clock_gate" else [])


# Output lists against the RTL

def output_ports():
    import re
    from havring.cosim import ROOT
    text = (ROOT / "logic" / "havring_logic.sv").read_text()
    return re.findall(r"^\s*output\s+logic\s+(?:\[[^\]]*\]\s*)?(\w+)\s*[,)]?\s*$", text, re.MULTILINE)


def test_harness_checks_every_output_port():
    from havring.harness import OUTPUTS
    ports = output_ports()
    print(f"output ports: {', '.join(ports)}")
    assert "hdr_rel" in ports
    assert sorted(ports) == sorted(OUTPUTS)


def test_constraints_time_every_control_output():
    import re
    from havring.cosim import ROOT
    text = (ROOT / "flow" / "constraint.sdc").read_text().replace("\\\n", " ")
    found = re.search(r"set analog_outputs \[get_ports \{([^}]*)\}\]", text)
    assert found, "no analog_outputs in the constraints"
    names = [name.split("[")[0] for name in found.group(1).split()]
    print(f"control outputs in the constraints: {', '.join(names)}")
    assert sorted(names) == sorted(set(output_ports()) - {"prdata", "pready"})


def test_search_state_code_follows_the_enum():
    import re
    from havring.cosim import ROOT
    from havring.logic_cases import SEARCH_STATE
    text = (ROOT / "logic" / "sequencer.sv").read_text()
    found = re.search(r"typedef enum logic \[4:0\] \{([^}]*)\}", text)
    assert found, "no state enum in the sequencer"
    names = [name.strip() for name in found.group(1).split(",")]
    print(f"states: {', '.join(names)}")
    assert names.index("SEARCH") == SEARCH_STATE
    assert names.index("HEADER") == names.index("DIVIDER") + 1 == names.index("RING") - 1
