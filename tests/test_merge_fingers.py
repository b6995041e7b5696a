"""Joining the extracted ring's parallel fingers"""

import pytest

from havring import spice

FLAT = """* flat ring
.subckt twinring vhdr vdda out
X0 vring vhdr vdda vdda sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=1u
X1 vdda vhdr vring vdda sg13_lv_pmos ad=3p pd=8u as=1p ps=4u w=2u l=1u
X2 vring vhdr vdda vdda sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=1u
X3 out vring vdda vdda sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X4 out vring vdda vdda sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
C0 vring 0 1f
.ends twinring
.subckt other a b
X9 a b a a sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X8 a b a a sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
.ends other
"""


def device(text, name):
    for line in text.splitlines():
        if line.split() and line.split()[0] == name:
            return dict(word.split("=", 1) for word in line.split()[6:])
    return None


@pytest.fixture
def three(monkeypatch):
    monkeypatch.setattr(spice, "MERGE_FINGERS", 3)


def test_fingers_join_with_a_multiplier(three):
    merged = spice.merge_fingers(FLAT)
    header = device(merged, "X0")
    print("joined header:", header)
    assert header["m"] == "3"
    assert header["w"] == "2u"
    # X1 is drawn the other way round, so its source counts on the drain's side
    assert float(header["ad"]) == pytest.approx(1e-12)
    assert float(header["as"]) == pytest.approx((2e-12 + 3e-12 + 2e-12) / 3)
    assert float(header["pd"]) == pytest.approx(4e-6)
    assert float(header["ps"]) == pytest.approx((6e-6 + 8e-6 + 6e-6) / 3)
    assert device(merged, "X1") is None and device(merged, "X2") is None


def test_join_keeps_the_finger_count(three):
    # The kit divides the outer fringe capacitance by ng, so a join that raised ng would drop
    # the fringe of all but one finger
    merged = spice.merge_fingers(FLAT)
    header = device(merged, "X0")
    print("joined header:", header)
    assert "ng" not in header


def test_multipliers_and_own_fingers_add_up(three):
    text = FLAT.replace("w=2u l=1u\nX1", "w=2u l=1u m=2\nX1")
    header = device(spice.merge_fingers(text), "X0")
    print("joined header with a doubled finger:", header)
    assert header["m"] == "4"
    assert float(header["as"]) == pytest.approx((2 * 2e-12 + 3e-12 + 2e-12) / 4)
    two_finger = FLAT.replace("w=2u l=1u\nX1", "w=2u l=1u ng=2\nX1")
    split = spice.merge_fingers(two_finger)
    print("finger count differing in X0:", device(split, "X0"))
    assert device(split, "X0")["ng"] == "2" and "m" not in device(split, "X0")


def test_missing_junction_fails(three):
    with pytest.raises(spice.SimulationError):
        spice.merge_fingers(FLAT.replace("ad=3p pd=8u as=1p ps=4u", "ad=3p pd=8u ps=4u"))


def test_small_groups_and_other_cells_stay(three):
    merged = spice.merge_fingers(FLAT)
    assert device(merged, "X3")["w"] == "2u" and device(merged, "X4")["w"] == "2u"
    assert device(merged, "X9") and device(merged, "X8")
    assert "C0 vring 0 1f" in merged


def test_default_leaves_two_finger_devices():
    merged = spice.merge_fingers(FLAT)
    assert all(device(merged, name) for name in ("X0", "X1", "X2", "X3", "X4"))


def test_garbled_size_fails(three):
    with pytest.raises(spice.SimulationError):
        spice.merge_fingers(FLAT.replace("w=2u l=1u\nX1", "w=2x l=1u\nX1"))


def test_missing_length_fails(three):
    with pytest.raises(spice.SimulationError):
        spice.merge_fingers(FLAT.replace("ps=6u w=2u l=1u\nX1", "ps=6u w=2u\nX1"))
