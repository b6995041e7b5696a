"""Loop noise estimate tests"""

import numpy as np
import pytest

from havring import ringtable
from havring.loopnoise import (BOLTZMANN, FREQ_HZ, GATE_FREQ_HZ, GATES, LoopNoiseError, device_nodes, echoed,
                               edge_jitter, filter_impedance, filter_resistors, path_jitter,
                               read_spectra, resistor_psd, subckt_lines, transition)

FILTER = """* filter
.subckt lpf vctrl vc1 preset vdda vssa
XR1 vctrl r1 vssa rppd w=2u l=38.4u
XR2 r1 r2 vssa rppd w=2u l=38.4u
XR3 r2 vc1 vssa rppd w=2u l=38.4u
XC1 vc1 vssa cap_cmim w=36.45u l=36.45u
Cvctrl vctrl vssa 30f
XRB0 blo vssa vssa rppd w=4u
+ l=22.47u b=0
.ends lpf
"""


def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    return path


# Noise tables

def test_a_table_is_read_by_column(tmp_path):
    print("reading a two-column noise table")
    rows = [(f, 1e-20 * k, 2e-20 * k) for k, f in enumerate(FREQ_HZ, start=1)]
    found = read_spectra(write_table(tmp_path / "a.dat", rows), ["first", "second"])
    assert found["first"][0] == pytest.approx(1e-20)
    assert found["second"][-1] == pytest.approx(2e-20 * FREQ_HZ.size)


def test_a_missing_table_raises(tmp_path):
    print("reading a table that was never written")
    with pytest.raises(LoopNoiseError, match="not written"):
        read_spectra(tmp_path / "none.dat", ["first"])


def test_a_garbled_table_raises(tmp_path):
    print("reading a table with text in it")
    path = tmp_path / "bad.dat"
    path.write_text("1e3 2e-20\n1.2e3 oops\n")
    with pytest.raises(LoopNoiseError, match="not a numeric table"):
        read_spectra(path, ["first"])


def test_a_table_with_the_wrong_columns_raises(tmp_path):
    print("reading a table with one column too few")
    rows = [(f, 1e-20) for f in FREQ_HZ]
    with pytest.raises(LoopNoiseError, match="expected"):
        read_spectra(write_table(tmp_path / "a.dat", rows), ["first", "second"])


def test_a_table_on_other_frequencies_raises(tmp_path):
    print("reading a table on a shifted grid")
    rows = [(1.01 * f, 1e-20) for f in FREQ_HZ]
    with pytest.raises(LoopNoiseError, match="grid"):
        read_spectra(write_table(tmp_path / "a.dat", rows), ["first"])


def test_a_zero_density_raises(tmp_path):
    print("reading a table with a zero density")
    rows = [(f, 0.0 if k == 3 else 1e-20) for k, f in enumerate(FREQ_HZ)]
    with pytest.raises(LoopNoiseError, match="positive"):
        read_spectra(write_table(tmp_path / "a.dat", rows), ["first"])


def test_the_gate_table_uses_its_own_grid(tmp_path):
    print("reading a gate table at 100 MHz and 1 GHz")
    rows = [(f, 3e-23) for f in GATE_FREQ_HZ]
    found = read_spectra(write_table(tmp_path / "g.dat", rows), ["gate"], GATE_FREQ_HZ)
    assert list(found["gate"]) == [3e-23, 3e-23]


def test_the_grid_is_51_points_from_1_khz_to_100_mhz():
    assert FREQ_HZ.size == 51
    assert FREQ_HZ[0] == pytest.approx(1e3)
    assert FREQ_HZ[10] == pytest.approx(1e4)
    assert FREQ_HZ[-1] == pytest.approx(1e8)


# Filter resistor

def test_the_resistor_form_at_low_frequency():
    print("checking 4kTR C1^2/(C1+C2)^2 well below the pole")
    r, c1, c2 = 15e3, 40e-12, 1.2e-12
    found = resistor_psd([1.0], r, c1, c2, 27.0)[0]
    kt = BOLTZMANN * 300.15
    assert found == pytest.approx(4 * kt * r * (40 / 41.2) ** 2, rel=1e-9)
    assert found == pytest.approx(2.3429e-16, rel=1e-3)


def test_the_resistor_form_halves_at_its_pole():
    print("checking that the density is half at the pole of R with C1 and C2 in series")
    r, c1, c2 = 15e3, 40e-12, 1.2e-12
    pole = 1 / (2 * np.pi * r * c1 * c2 / (c1 + c2))
    low, at_pole = resistor_psd([1.0, pole], r, c1, c2, 27.0)
    assert at_pole / low == pytest.approx(0.5, rel=1e-9)
    assert pole == pytest.approx(9.1072e6, rel=1e-4)


def test_the_resistor_form_rejects_a_missing_capacitor():
    with pytest.raises(LoopNoiseError):
        resistor_psd(FREQ_HZ, 15e3, 40e-12, 0.0, 27.0)


def test_the_filter_impedance_at_1_khz():
    assert filter_impedance(1e3, 15e3, 40e-12, 1.2e-12) == pytest.approx(1 / (2 * np.pi * 1e3 * 41.2e-12), rel=1e-3)


def test_the_filter_resistor_is_found_as_a_chain():
    print("finding the rppd units from vctrl to vc1")
    assert filter_resistors(FILTER) == ["xr1", "xr2", "xr3"]


def test_a_broken_filter_chain_raises():
    with pytest.raises(LoopNoiseError, match="one chain"):
        filter_resistors(FILTER.replace("XR2 r1 r2", "XR2 r1 rx"))


# Edge jitter

def test_the_jitter_form_on_known_numbers():
    print("checking sigma_t^2 = S t_r / (2 I^2)")
    assert edge_jitter(2e-23, 100e-12, 100e-6) == pytest.approx(np.sqrt(2e-23 * 100e-12 / 2e-8), rel=1e-12)
    assert edge_jitter(2e-23, 100e-12, 100e-6) == pytest.approx(100e-15, rel=1e-12)
    assert edge_jitter(2e-23, 100e-12, -100e-6) == pytest.approx(100e-15, rel=1e-12)


def test_the_jitter_form_needs_a_current():
    with pytest.raises(LoopNoiseError):
        edge_jitter(2e-23, 100e-12, 0.0)


def test_paths_sum_in_variance():
    print("summing gate jitters along each path")
    rows = [{"path": path, "gate": label, "jitter_s": 0.0} for path, label, *_ in GATES]
    values = {"mmd r2": 3e-15, "mmd fb": 4e-15, "pfd resetb": 1e-15, "pfd slow": 2e-15, "pfd rst": 2e-15,
              "up q": 4e-15, "dn q": 1e-15}
    for row in rows:
        row["jitter_s"] = values.get(row["gate"], 0.0)
    divider, detector = path_jitter(rows)
    assert divider == pytest.approx(5e-15)
    assert detector == pytest.approx(5e-15)


def test_a_transition_is_timed_at_mid_swing():
    print("timing a linear 1.2 V rise over 100 ps")
    t = np.linspace(0, 1e-9, 1001)
    v = np.clip((t - 400e-12) / 100e-12, 0, 1) * 1.2
    found = transition(t, v, 1.2, "rise", 0.0)
    assert found["crossing_s"] == pytest.approx(450e-12, rel=1e-6)
    assert found["slope_v_per_s"] == pytest.approx(1.2e10, rel=1e-6)
    assert found["rise_time_s"] == pytest.approx(60e-12, rel=1e-6)
    falling = transition(t, 1.2 - v, 1.2, "fall", 0.0)
    assert falling["slope_v_per_s"] == pytest.approx(-1.2e10, rel=1e-6)
    with pytest.raises(LoopNoiseError):
        transition(t, v, 1.2, "rise", 500e-12)


# Netlist and log helpers

def test_device_lines_and_nodes():
    devices = subckt_lines(FILTER, "lpf")
    assert device_nodes(devices["xrb0"]) == ["blo", "vssa", "vssa"]
    assert "l=22.47u" in devices["xrb0"]
    with pytest.raises(LoopNoiseError):
        device_nodes(devices["cvctrl"])


def test_the_header_copies_the_drawn_size():
    words = ringtable.header_device().split()
    assert words[0] == "sg13_lv_pmos"
    assert "w=224u" in words and "l=1u" in words and "ng=112" in words


def test_echoed_numbers():
    text = "noise\nheader_dc 2.9623E-04 0.6826\nother 1\n"
    assert echoed(text, "header_dc", 2) == [2.9623e-4, 0.6826]
    with pytest.raises(LoopNoiseError):
        echoed(text, "pump_on")
    with pytest.raises(LoopNoiseError):
        echoed("pump_on nan?\n", "pump_on")


def test_a_partial_swing_takes_its_rise_time_from_the_slope():
    print("timing a fall that turns back at 25%")
    t = np.linspace(0, 1e-9, 1001)
    v = 1.2 - np.clip((t - 400e-12) / 100e-12, 0, 0.75) * 1.2
    found = transition(t, v, 1.2, "fall", 0.0)
    assert found["partial"]
    assert found["rise_time_s"] == pytest.approx(60e-12, rel=1e-6)
