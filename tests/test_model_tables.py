"""Block table reader tests"""

import copy
import json

import pytest

from model.tables import Tables, TablesError

VCTRL = [0.40, 0.475, 0.525, 0.575, 0.625, 0.675, 0.75]
CODES = [1, 2, 4, 8, 16, 32, 63]
GAIN_PER_V = 0.33


def synthetic_frequency(band, vctrl, drift=1.0):
    """Band 0 at 1.55 GHz to band 31 at 0.52 GHz at vmid, slowing by 33% a volt."""
    return drift * 1.55e9 / (1 + 2.0 * band / 31) * (1 - GAIN_PER_V * (vctrl - 0.575))


def synthetic(**changes):
    """Small tables with round numbers, for the model's own tests."""
    temps = [27.0, -40.0, 125.0]
    drift = {27.0: 1.0, -40.0: 1.03, 125.0: 0.97}
    data = {
        "corner": "tt", "vdd": 1.2, "temp": 27.0, "f_ref_hz": 50e6,
        "ring": {
            "temps": temps, "vctrl": VCTRL, "bands": list(range(32)),
            "period_s": [[[1 / synthetic_frequency(b, v, drift[t]) for v in VCTRL] for b in range(32)]
                         for t in temps],
        },
        "supply_pushing_per_v": 0.0,
        "taps": {"vlo": 0.40, "vtl": 0.47, "vmid": 0.575, "vth": 0.68, "vhi": 0.75},
        "filter": {"r_ohm": 15e3, "c1_f": 40e-12, "c2_f": 1.2e-12},
        "pump": {
            "codes": CODES, "vctrl": VCTRL,
            "i_faster_a": [[2.5e-6 * code for _ in VCTRL] for code in CODES],
            "i_slower_a": [[2.5e-6 * code for _ in VCTRL] for code in CODES],
            "leak_a": [0.0 for _ in VCTRL],
        },
        "pfd": {"reset_s": 2.0e-10, "delay_s": 1.5e-10},
        "phwin": {"err1_late_s": 1.0e-9, "err1_early_s": 1.0e-9, "err2_late_s": 2.0e-9, "err2_early_s": 2.0e-9},
        "vwin": {"vc_low_below_v": 0.47, "vc_high_above_v": 0.68},
        "divider": {"n": [16, 17, 18, 19, 20], "ratio": [16, 17, 18, 19, 20],
                    "delay_s": [2.0e-10] * 5, "pulse_s": [2.0e-9] * 5, "first_edge_cycles": 15},
        "prescaler": {"recover_cycles": [0, 0, 4, 0, 1, 3, 4, 0, 0, 5, 2, 5, 0, 3, 0, 0], "delay_s": 1.0e-10},
        "driver": {"tap_delay_s": 1.0e-10},
    }
    for path, value in changes.items():
        place = data
        keys = path.split("__")
        for key in keys[:-1]:
            place = place[key]
        place[keys[-1]] = value
    return data


# Reading

def test_load_reads_a_written_file(tmp_path):
    print("reading a written tables file")
    path = tmp_path / "tables.json"
    path.write_text(json.dumps(synthetic()))
    tables = Tables.load(path)
    assert tables.corner == "tt"
    assert tables.frequency(15, 0.575) == pytest.approx(synthetic_frequency(15, 0.575), rel=1e-12)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "tables.json"
    path.write_text('{"corner": "tt", "vdd": 1.2,')
    with pytest.raises(TablesError):
        Tables.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        Tables.load(tmp_path / "absent.json")


def test_unknown_key_fails():
    data = synthetic()
    data["ring"]["extra"] = 1
    with pytest.raises(TablesError, match="unknown"):
        Tables.from_dict(data)


@pytest.mark.parametrize("section, key", [("", "f_ref_hz"), ("pump", "leak_a"), ("divider", "first_edge_cycles"),
                                          ("driver", "tap_delay_s"), ("phwin", "err2_early_s")])
def test_missing_key_fails(section, key):
    data = synthetic()
    del (data[section] if section else data)[key]
    with pytest.raises(TablesError, match="lacks"):
        Tables.from_dict(data)


@pytest.mark.parametrize("changes", [
    {"vdd": "1.2"},
    {"ring__vctrl": [0.4, 0.4, 0.5, 0.6, 0.65, 0.7, 0.75]},
    {"ring__temps": [-40.0, 27.0, 125.0]},
    {"pump__codes": [1, 2, 4, 8, 16, 32]},
    {"divider__ratio": [16, 17, 18.5, 19, 20]},
    {"prescaler__recover_cycles": [0] * 15},
    {"taps__vtl": 0.8},
    {"filter__c1_f": 0.0},
    {"pfd__reset_s": float("nan")},
    {"pfd__short_faster_s": 3e-10},
    {"pfd__short_slower_s": -3e-10},
])
def test_garbled_value_fails(changes):
    with pytest.raises(TablesError):
        Tables.from_dict(synthetic(**changes))


def test_pfd_without_short_pulses_reads_them_as_zero():
    print("detector table without the short pulses' lost widths")
    tables = Tables.from_dict(synthetic())
    assert tables.pfd["short_faster_s"] == 0.0 and tables.pfd["short_slower_s"] == 0.0
    tables = Tables.from_dict(synthetic(pfd__short_faster_s=4e-11, pfd__short_slower_s=-1e-11))
    assert tables.pfd["short_faster_s"] == 4e-11 and tables.pfd["short_slower_s"] == -1e-11


def test_short_period_row_fails():
    data = synthetic()
    data["ring"]["period_s"][1][3] = data["ring"]["period_s"][1][3][:-1]
    with pytest.raises(TablesError):
        Tables.from_dict(data)


# Interpolation

def test_period_interpolates_in_vctrl_and_holds_at_the_ends():
    tables = Tables.from_dict(synthetic())
    between = (1 / synthetic_frequency(4, 0.525) + 1 / synthetic_frequency(4, 0.575)) / 2
    assert tables.period(4, 0.55) == pytest.approx(between, rel=1e-12)
    assert tables.period(4, 0.2) == tables.period(4, 0.40)
    assert tables.period(4, 0.9) == tables.period(4, 0.75)


def test_ring_slows_as_vctrl_rises():
    tables = Tables.from_dict(synthetic())
    assert tables.frequency(10, 0.45) > tables.frequency(10, 0.70)


def test_period_interpolates_in_temperature():
    tables = Tables.from_dict(synthetic())
    cold = tables.period(9, 0.575, temp=-40.0)
    hot = tables.period(9, 0.575, temp=125.0)
    assert cold == pytest.approx(1 / synthetic_frequency(9, 0.575, 1.03), rel=1e-12)
    assert tables.period(9, 0.575, temp=76.0) == pytest.approx((tables.period(9, 0.575) + hot) / 2, rel=1e-12)
    assert tables.period(9, 0.575, temp=-80.0) == cold


def test_band_missing_at_an_end_takes_its_neighbours_drift():
    data = synthetic()
    kept = [0, 8, 16, 31]
    data["ring"]["bands"] = [list(range(32)), kept, kept]
    data["ring"]["period_s"] = [data["ring"]["period_s"][0]] + [[rows[b] for b in kept]
                                                                for rows in data["ring"]["period_s"][1:]]
    tables = Tables.from_dict(data)
    assert tables.period(12, 0.6, temp=125.0) == pytest.approx(1 / synthetic_frequency(12, 0.6, 0.97), rel=1e-9)


def test_supply_pushing_raises_frequency_with_a_positive_coefficient():
    tables = Tables.from_dict(synthetic(supply_pushing_per_v=0.5))
    assert tables.frequency(3, 0.575, vdd=1.26) == pytest.approx(tables.frequency(3, 0.575) * 1.03, rel=1e-12)


def test_pump_interpolates_in_code_and_reaches_zero_at_code_zero():
    data = synthetic()
    data["pump"]["i_slower_a"] = [[2.6e-6 * code for _ in VCTRL] for code in CODES]
    tables = Tables.from_dict(data)
    assert tables.i_faster(12, 0.5) == pytest.approx(30e-6, rel=1e-12)
    assert tables.i_slower(12, 0.5) == pytest.approx(31.2e-6, rel=1e-12)
    assert tables.i_faster(0, 0.5) == 0.0
    with pytest.raises(TablesError):
        tables.i_faster(64, 0.5)


def test_taps_follow_the_supply():
    tables = Tables.from_dict(synthetic())
    assert tables.tap("vth", 1.14) == pytest.approx(0.68 * 0.95, rel=1e-12)
    assert tables.window_trip("vc_low_below_v", 1.26) == pytest.approx(0.47 * 1.05, rel=1e-12)


def test_unmeasured_ratio_divides_by_n_with_the_nearest_timing():
    data = synthetic()
    data["divider"]["delay_s"] = [1e-10, 2e-10, 3e-10, 4e-10, 5e-10]
    tables = Tables.from_dict(data)
    assert tables.divider(18) == (18, 3e-10, 2e-9)
    assert tables.divider(25) == (25, 5e-10, 2e-9)


def test_from_dict_leaves_its_input_alone():
    data = synthetic()
    before = copy.deepcopy(data)
    Tables.from_dict(data)
    assert data == before


# Tables for the bandwidth alone

def bandwidth_data():
    data = synthetic()
    for section in ("supply_pushing_per_v", "phwin", "vwin", "prescaler", "pfd", "divider", "driver"):
        del data[section]
    return data


def test_bandwidth_tables_give_the_same_rows_as_whole_tables():
    print("bandwidth rows from whole tables and from the ring, taps, filter and pump alone")
    from model.response import band_rows
    whole, _ = band_rows(Tables.from_dict(synthetic()), gain=61)
    alone, _ = band_rows(Tables(bandwidth_data(), bandwidth_only=True), gain=61)
    assert [row["bandwidth_hz"] for row in alone] == [row["bandwidth_hz"] for row in whole]
    assert [row["code"] for row in alone] == [row["code"] for row in whole]


def test_bandwidth_tables_refuse_the_loop_and_the_divider():
    print("the edge-by-edge loop and the divider need the sections that a bandwidth table leaves out")
    from model.loop import Loop, ModelError
    tables = Tables(bandwidth_data(), bandwidth_only=True)
    with pytest.raises(ModelError):
        Loop(tables)
    with pytest.raises(TablesError):
        tables.divider(20)


def test_whole_tables_still_need_every_section():
    print("a table without the detector loads only as a bandwidth table")
    data = synthetic()
    del data["pfd"]
    with pytest.raises(TablesError):
        Tables.from_dict(data)
