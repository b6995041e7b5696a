"""Jitter estimate by source"""

import math

import numpy as np

from model.response import loop_gain

BAND_HZ = (1e4, 25e6)
BOLTZMANN = 1.380649e-23


class JitterError(ValueError):
    pass


def _spectrum(freq_hz, psd, name):
    """Check a one-sided spectrum on an ascending positive grid and return both as arrays."""
    try:
        freq = np.asarray(freq_hz, dtype=float)
        values = np.asarray(psd, dtype=float)
    except (TypeError, ValueError):
        raise JitterError(f"{name} is not numeric") from None
    if freq.ndim != 1 or freq.size < 2:
        raise JitterError(f"{name} needs a grid of at least two frequencies")
    if values.shape != freq.shape:
        raise JitterError(f"{name} has {values.size} values against {freq.size} frequencies")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(values)):
        raise JitterError(f"{name} holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise JitterError(f"the frequencies of {name} are not positive and strictly ascending")
    if np.any(values < 0):
        raise JitterError(f"{name} holds a negative density")
    return freq, values


def integrate(freq_hz, psd, band=BAND_HZ, tones=(), name="spectrum"):
    """Integrate a one-sided density over the band, each grid interval taken as a power law.

    A power law between neighbouring points is exact for flat, 1/f and 1/f^2 segments. The band's
    edges are interpolated the same way, and the grid must cover them. tones are (frequency, power)
    pairs of discrete spurs, counted when they lie inside the band.
    """
    freq, values = _spectrum(freq_hz, psd, name)
    low, high = band
    if not 0 < low < high:
        raise JitterError(f"band {low:g} to {high:g} Hz is not ascending")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise JitterError(f"{name} covers {freq[0]:g} to {freq[-1]:g} Hz, not the band {low:g} to {high:g} Hz")

    # Cut the grid at the band's edges
    inside = (freq > low) & (freq < high)
    points = np.concatenate([[low], freq[inside], [high]])
    density = np.array([_power_law_at(freq, values, f) for f in points])

    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], density[:-1], density[1:]):
        total += _power_law_area(f1, f2, s1, s2)
    for frequency, power in tones:
        if power < 0 or not math.isfinite(power):
            raise JitterError(f"a tone at {frequency:g} Hz has power {power!r}")
        if low <= frequency <= high:
            total += power
    return total


def _power_law_at(freq, values, f):
    """Density at f between grid points, along the power law through its neighbours."""
    k = int(np.searchsorted(freq, f))
    if k < freq.size and math.isclose(freq[k], f, rel_tol=1e-12):
        return float(values[k])
    k = min(max(k, 1), freq.size - 1)
    f1, f2, s1, s2 = freq[k - 1], freq[k], values[k - 1], values[k]
    if s1 <= 0 or s2 <= 0:
        return float(s1 + (s2 - s1) * (f - f1) / (f2 - f1))
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    return float(s1 * (f / f1) ** slope)


def _power_law_area(f1, f2, s1, s2):
    if s1 <= 0 or s2 <= 0:
        return (s1 + s2) / 2 * (f2 - f1)
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def rms_jitter_s(freq_hz, phase_psd, carrier_hz, band=BAND_HZ, tones=()):
    """RMS jitter in seconds from a one-sided phase density in rad^2/Hz at the carrier."""
    if not carrier_hz > 0:
        raise JitterError(f"carrier {carrier_hz!r} Hz is not positive")
    return math.sqrt(integrate(freq_hz, phase_psd, band, tones, "phase density")) / (2 * math.pi * carrier_hz)


# Transfers of the loop to the output phase

class Loop:
    """The locked loop's small-signal parts: pump current, ring gain, divide ratio and filter."""

    def __init__(self, icp_a, kvco_hz_per_v, n, r_ohm, c1_f, c2_f, f_ref_hz):
        values = {"icp_a": icp_a, "kvco_hz_per_v": kvco_hz_per_v, "n": n, "r_ohm": r_ohm, "c1_f": c1_f,
                  "c2_f": c2_f, "f_ref_hz": f_ref_hz}
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise JitterError(f"{name} must be a positive number, not {value!r}")
        self.icp, self.kvco, self.n = float(icp_a), float(kvco_hz_per_v), float(n)
        self.r, self.c1, self.c2, self.f_ref = float(r_ohm), float(c1_f), float(c2_f), float(f_ref_hz)

    def _gains(self, freq_hz):
        args = (self.icp, self.kvco, self.n, self.r, self.c1, self.c2, self.f_ref)
        direct = loop_gain(freq_hz, *args, sampled=False)
        sampled = loop_gain(freq_hz, *args, sampled=True)
        return direct, sampled

    def high_pass(self, freq_hz):
        """Ring to output: 1/(1 + L), with L the sampled loop gain."""
        return 1 / (1 + self._gains(freq_hz)[1])

    def reference(self, freq_hz):
        """Phase at the detector's input to output phase: N L/(1 + L)."""
        direct, sampled = self._gains(freq_hz)
        return self.n * direct / (1 + sampled)

    def pump(self, freq_hz):
        """Pump noise current to output phase in rad/A: (2 pi N / Icp) L/(1 + L)."""
        return 2 * math.pi / self.icp * self.reference(freq_hz)

    def control(self, freq_hz):
        """Open-loop noise voltage at vctrl to output phase in rad/V: (2 pi Kvco / s)/(1 + L)."""
        s = 2j * math.pi * np.asarray(freq_hz, dtype=float)
        return 2 * math.pi * self.kvco / s * self.high_pass(freq_hz)

    def resistor_to_control(self, freq_hz):
        """Filter resistor's series noise voltage to the open-loop vctrl: C1/(C1 + C2)/(1 + s R Cs)."""
        s = 2j * math.pi * np.asarray(freq_hz, dtype=float)
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        return self.c1 / (self.c1 + self.c2) / (1 + s * self.r * series)


def resistor_psd(r_ohm, temp_c):
    """Thermal noise voltage density 4kTR of a resistor in V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * r_ohm


def edge_jitter_psd(freq_hz, sigma_s, f_ref_hz):
    """One-sided phase density of white timing jitter sigma_s, sampled once a reference cycle, in rad^2/Hz.

    The reference phase of each edge is 2 pi f_ref times its timing error, and its variance spreads
    evenly from zero to f_ref/2.
    """
    if not sigma_s >= 0 or not f_ref_hz > 0:
        raise JitterError(f"edge jitter {sigma_s!r} s at {f_ref_hz!r} Hz is not usable")
    return np.full(np.shape(freq_hz), 2 * (2 * math.pi * f_ref_hz * sigma_s) ** 2 / f_ref_hz)


# Sources at the lock point

def _part(noise, name):
    if not isinstance(noise, dict) or not isinstance(noise.get(name), dict):
        raise JitterError(f"the {name} noise run is missing")
    return noise[name]


def _field(part, key):
    if key not in part:
        raise JitterError(f"the noise runs give no {key}")
    value = part[key]
    if not isinstance(value, list) and (isinstance(value, bool) or not isinstance(value, (int, float))
                                        or not math.isfinite(value)):
        raise JitterError(f"{key} is not a finite number: {value!r}")
    return value


def source_spectra(loop, freq_hz, noise, temp_c):
    """Output phase density of every source in rad^2/Hz, from the ring's and the loop's noise runs.

    noise["ring"] gives the free-running ring's phase density and its gain from header current, and
    noise["loop"] the header current, pump, control node and edge-jitter figures.
    """
    ring, blocks = _part(noise, "ring"), _part(noise, "loop")
    freq = np.asarray(freq_hz, dtype=float)
    for part, name in ((ring, "ring"), (blocks, "loop")):
        grid, _ = _spectrum(_field(part, "freq_hz"), part["freq_hz"], f"{name} grid")
        if grid.shape != freq.shape or not np.allclose(grid, freq, rtol=1e-9):
            raise JitterError(f"the {name} noise run's grid differs from the model's")

    def density(part, key):
        return _spectrum(freq, _field(part, key), key)[1]

    high_pass = np.abs(loop.high_pass(freq)) ** 2
    duty = _field(blocks, "pump_on_time_s") * loop.f_ref
    if not 0 < duty < 1:
        raise JitterError(f"the pump's on-time gives a duty of {duty!r}")
    resistor = resistor_psd(loop.r, temp_c) * np.abs(loop.resistor_to_control(freq)) ** 2
    control = density(blocks, "vctrl_open_psd_v2_per_hz")
    return {
        "ring": density(ring, "phase_psd_rad2_per_hz") * high_pass,
        "header and bias": (_field(ring, "header_hz_per_a") / freq) ** 2 * density(blocks, "header_current_psd_a2_per_hz")
        * high_pass,
        "pump": duty * density(blocks, "pump_current_psd_a2_per_hz") * np.abs(loop.pump(freq)) ** 2,
        # The control node's own run holds the resistor and every device on it, so the resistor's
        # closed form is shown beside it and not added
        "filter and control node": control * np.abs(loop.control(freq)) ** 2,
        "divider": edge_jitter_psd(freq, _field(blocks, "divider_edge_jitter_s"), loop.f_ref)
        * np.abs(loop.reference(freq)) ** 2,
        "detector": edge_jitter_psd(freq, _field(blocks, "detector_edge_jitter_s"), loop.f_ref)
        * np.abs(loop.reference(freq)) ** 2,
    }, resistor * np.abs(loop.control(freq)) ** 2


def ring_parts(loop, freq_hz, ring, carrier_hz, band=BAND_HZ):
    """Jitter of each device group of the ring and of its stages lumped as before, through the loop's high pass.

    ring["groups"] maps a group to its own phase density, and the groups add up to the ring's density.
    """
    groups = ring.get("groups")
    if not isinstance(groups, dict) or not groups:
        raise JitterError("the ring noise run gives no device groups")
    high_pass = np.abs(loop.high_pass(freq_hz)) ** 2
    parts = {}
    for name, part in groups.items():
        if not isinstance(part, dict):
            raise JitterError(f"ring group {name} is not a record")
        psd = _spectrum(freq_hz, _field(part, "phase_psd_rad2_per_hz"), f"ring group {name}")[1]
        parts[name] = rms_jitter_s(freq_hz, psd * high_pass, carrier_hz, band)
    whole = _spectrum(freq_hz, _field(ring, "phase_psd_rad2_per_hz"), "ring")[1]
    summed = sum(np.asarray(part["phase_psd_rad2_per_hz"], dtype=float) for part in groups.values())
    if not np.allclose(summed, whole, rtol=1e-6, atol=0):
        raise JitterError("the ring's device groups do not add up to its phase density")
    lumped = None
    if "lumped_phase_psd_rad2_per_hz" in ring:
        psd = _spectrum(freq_hz, ring["lumped_phase_psd_rad2_per_hz"], "lumped ring")[1]
        lumped = rms_jitter_s(freq_hz, psd * high_pass, carrier_hz, band)
    return parts, lumped


def estimate(loop, freq_hz, noise, temp_c, carrier_hz, band=BAND_HZ):
    """Jitter of each source and of their sum, uncorrelated, with the densities for a plot.

    When the ring's run gives its device groups, their own jitter comes too, and so does the ring's jitter
    with vring's ISF taken flat when the run gives that density.
    """
    spectra, resistor = source_spectra(loop, freq_hz, noise, temp_c)
    total = sum(spectra.values())
    jitter = {name: rms_jitter_s(freq_hz, psd, carrier_hz, band) for name, psd in spectra.items()}
    extra = {}
    if "groups" in noise["ring"]:
        extra["ring_by_group_s"], lumped = ring_parts(loop, freq_hz, noise["ring"], carrier_hz, band)
        if lumped is not None:
            extra["ring_lumped_s"] = lumped
    if "flat_vring_phase_psd_rad2_per_hz" in noise["ring"]:
        psd = _spectrum(freq_hz, noise["ring"]["flat_vring_phase_psd_rad2_per_hz"], "ring with vring flat")[1]
        extra["ring_flat_vring_s"] = rms_jitter_s(freq_hz, psd * np.abs(loop.high_pass(freq_hz)) ** 2, carrier_hz,
                                                  band)
    return extra | {
        "freq_hz": list(map(float, freq_hz)),
        "carrier_hz": carrier_hz,
        "band_hz": list(band),
        "sources": {name: list(map(float, psd)) for name, psd in spectra.items()},
        "resistor_closed_form": list(map(float, resistor)),
        "free_ring": list(map(float, noise["ring"]["phase_psd_rad2_per_hz"])),
        "jitter_by_source_s": jitter,
        "jitter_s": rms_jitter_s(freq_hz, total, carrier_hz, band),
    }
