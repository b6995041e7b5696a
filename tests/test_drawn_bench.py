"""Drawn ring bench tests"""

import math

import pytest

from havring.drawn_bench import DrawnError, band0_figures


def test_ratio_of_known_periods():
    figures = band0_figures(625e-12, 500e-12)
    assert figures["f_band0_drawn_mhz"] == pytest.approx(1600.0)
    assert figures["f_band0_schematic_mhz"] == pytest.approx(2000.0)
    assert figures["band0_ratio"] == pytest.approx(0.8)


def test_swapped_periods_give_the_inverse():
    assert band0_figures(500e-12, 625e-12)["band0_ratio"] == pytest.approx(1.25)


@pytest.mark.parametrize("drawn, schematic", [
    (None, 500e-12), (625e-12, None), ("625p", 500e-12), (math.nan, 500e-12),
    (0.0, 500e-12), (-625e-12, 500e-12), (625e-12, 1.0), (math.inf, 500e-12),
])
def test_missing_or_garbled_periods_fail(drawn, schematic):
    with pytest.raises(DrawnError):
        band0_figures(drawn, schematic)
