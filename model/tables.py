"""Block tables for the loop model"""

import bisect
import json
import math

SCHEMA = {
    "corner": str, "vdd": float, "temp": float, "f_ref_hz": float,
    "ring": {"temps": list, "vctrl": list, "bands": list, "period_s": list},
    "supply_pushing_per_v": float,
    "supply_step": {"up_per_v": float, "down_per_v": float, "settle_s": float},
    "taps": {"vlo": float, "vtl": float, "vmid": float, "vth": float, "vhi": float},
    "filter": {"r_ohm": float, "c1_f": float, "c2_f": float},
    "pump": {"codes": list, "vctrl": list, "i_faster_a": list, "i_slower_a": list, "leak_a": list},
    "pfd": {"reset_s": float, "delay_s": float, "short_faster_s": float, "short_slower_s": float},
    "phwin": {"err1_late_s": float, "err1_early_s": float, "err2_late_s": float, "err2_early_s": float},
    "vwin": {"vc_low_below_v": float, "vc_high_above_v": float},
    "divider": {"n": list, "ratio": list, "delay_s": list, "pulse_s": list, "first_edge_cycles": int},
    "prescaler": {"recover_cycles": list, "delay_s": float},
    "driver": {"tap_delay_s": float},
}

BANDS = 32
PRESCALER_STATES = 16

# Sections that a partial table, made for a phase step in one band, may leave unmeasured
STEP_OPTIONAL = ("supply_pushing_per_v", "supply_step", "phwin", "vwin", "prescaler")

# Sections that tables measured before the header gate filter lack; the model then pushes at the DC rate alone
LATER_OPTIONAL = ("supply_step",)

# Sections that the loop's small-signal response does not read, which a table for it alone may leave out
BANDWIDTH_OPTIONAL = STEP_OPTIONAL + ("pfd", "divider", "driver")

# Keys inside a section that older tables lack, read as zero
SECTION_OPTIONAL = {"pfd": ("short_faster_s", "short_slower_s")}


class TablesError(ValueError):
    pass


def _check_keys(data, schema, where, optional=()):
    if not isinstance(data, dict):
        raise TablesError(f"{where} is not a table")
    schema = {key: kind for key, kind in schema.items() if key in data or key not in optional}
    unknown = sorted(set(data) - set(schema))
    missing = sorted(set(schema) - set(data))
    if unknown:
        raise TablesError(f"{where} has unknown keys: {', '.join(unknown)}")
    if missing:
        raise TablesError(f"{where} lacks keys: {', '.join(missing)}")
    for key, kind in schema.items():
        path = f"{where}.{key}" if where else key
        if isinstance(kind, dict):
            _check_keys(data[key], kind, path, SECTION_OPTIONAL.get(key, ()) if not where else ())
        elif kind is float:
            _number(data[key], path)
        elif kind is int:
            _integer(data[key], path)
        elif kind is str and not isinstance(data[key], str):
            raise TablesError(f"{path} is not text")
        elif kind is list and not isinstance(data[key], list):
            raise TablesError(f"{path} is not a list")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TablesError(f"{where} is not a finite number: {value!r}")
    return float(value)


def _integer(value, where):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TablesError(f"{where} is not an integer: {value!r}")
    return value


def _numbers(values, where, size=None, positive=False, ascending=False):
    if not isinstance(values, list) or not values:
        raise TablesError(f"{where} is not a list of numbers")
    found = [_number(value, f"{where}[{k}]") for k, value in enumerate(values)]
    if size is not None and len(found) != size:
        raise TablesError(f"{where} has {len(found)} entries, expected {size}")
    if positive and min(found) <= 0:
        raise TablesError(f"{where} holds a value that is not positive")
    if ascending and any(b <= a for a, b in zip(found, found[1:])):
        raise TablesError(f"{where} is not strictly ascending")
    return found


def _grid(values, where, size):
    if not isinstance(values, list) or len(values) != size:
        raise TablesError(f"{where} has {len(values) if isinstance(values, list) else 'no'} rows, expected {size}")
    return values


def interpolate(grid, values, x):
    """Linear interpolation on an ascending grid, held at its ends."""
    if x <= grid[0]:
        return values[0]
    if x >= grid[-1]:
        return values[-1]
    k = bisect.bisect_right(grid, x) - 1
    share = (x - grid[k]) / (grid[k + 1] - grid[k])
    return values[k] + share * (values[k + 1] - values[k])


class Tables:
    """One corner's block tables, checked against the schema on loading."""

    def __init__(self, data, partial=False, bandwidth_only=False):
        """Check and load the tables. A partial table may hold a few bands at the corner temperature and
        leave the sections in STEP_OPTIONAL out, and a table for the bandwidth alone holds every band but
        may leave the sections in BANDWIDTH_OPTIONAL out; whatever needs an absent part then fails."""
        self.partial = bool(partial)
        self.bandwidth_only = bool(bandwidth_only)
        optional = BANDWIDTH_OPTIONAL if bandwidth_only else STEP_OPTIONAL if partial else LATER_OPTIONAL
        _check_keys(data, SCHEMA, "", optional)
        self.data = data
        self.corner = data["corner"]
        self.vdd = _number(data["vdd"], "vdd")
        self.temp = _number(data["temp"], "temp")
        self.f_ref_hz = _number(data["f_ref_hz"], "f_ref_hz")
        if self.f_ref_hz <= 0 or self.vdd <= 0:
            raise TablesError("f_ref_hz and vdd must be positive")
        self.pushing_per_v = None
        if "supply_pushing_per_v" in data:
            self.pushing_per_v = _number(data["supply_pushing_per_v"], "supply_pushing_per_v")
        self.supply_step = None
        if "supply_step" in data:
            self.supply_step = {name: _number(value, f"supply_step.{name}")
                                for name, value in data["supply_step"].items()}
            if self.supply_step["settle_s"] <= 0:
                raise TablesError("supply_step.settle_s must be positive")
        self.taps = {name: _number(value, f"taps.{name}") for name, value in data["taps"].items()}
        if not self.taps["vlo"] < self.taps["vtl"] < self.taps["vmid"] < self.taps["vth"] < self.taps["vhi"]:
            raise TablesError("taps are not in the order vlo < vtl < vmid < vth < vhi")
        self.filter = {name: _number(value, f"filter.{name}") for name, value in data["filter"].items()}
        if min(self.filter.values()) <= 0:
            raise TablesError("filter holds a value that is not positive")
        self.pfd = None
        if "pfd" in data:
            self.pfd = dict.fromkeys(SECTION_OPTIONAL["pfd"], 0.0)
            self.pfd |= {name: _number(value, f"pfd.{name}") for name, value in data["pfd"].items()}
            if max(abs(self.pfd[key]) for key in SECTION_OPTIONAL["pfd"]) > self.pfd["reset_s"]:
                raise TablesError("a short pulse's lost width must not exceed the reset pulse either way")
        self.phwin = None
        if "phwin" in data:
            self.phwin = {name: _number(value, f"phwin.{name}") for name, value in data["phwin"].items()}
        self.vwin = None
        if "vwin" in data:
            self.vwin = {name: _number(value, f"vwin.{name}") for name, value in data["vwin"].items()}
        self.tap_delay_s = None
        if "driver" in data:
            self.tap_delay_s = _number(data["driver"]["tap_delay_s"], "driver.tap_delay_s")
        timing = {key: value for key, value in (self.pfd or {}).items() if key not in SECTION_OPTIONAL["pfd"]}
        delays = list(timing.values()) + list((self.phwin or {}).values())
        if self.tap_delay_s is not None:
            delays.append(self.tap_delay_s)
        if delays and min(delays) < 0:
            raise TablesError("a delay or threshold is negative")
        self._load_ring(data["ring"])
        self._load_pump(data["pump"])
        self.divider_n = None
        if "divider" in data:
            self._load_divider(data["divider"])
        self.prescaler_recover = self.prescaler_delay_s = None
        if "prescaler" in data:
            self._load_prescaler(data["prescaler"])

    @classmethod
    def from_dict(cls, data):
        return cls(data)

    @classmethod
    def load(cls, path, partial=False, bandwidth_only=False):
        try:
            with open(path) as source:
                data = json.load(source)
        except json.JSONDecodeError as error:
            raise TablesError(f"{path}: not JSON ({error})") from None
        return cls(data, partial, bandwidth_only)

    # Ring

    def _load_ring(self, ring):
        self.ring_temps = _numbers(ring["temps"], "ring.temps")
        if len(set(self.ring_temps)) != len(self.ring_temps):
            raise TablesError("ring.temps repeats a temperature")
        if self.ring_temps[0] != self.temp:
            raise TablesError(f"ring.temps begins at {self.ring_temps[0]}, not the corner's {self.temp}")
        self.ring_vctrl = _numbers(ring["vctrl"], "ring.vctrl", ascending=True)
        if len(self.ring_vctrl) < 2:
            raise TablesError("ring.vctrl needs at least two points")
        count = len(self.ring_temps)

        # Accept one band list for every temperature, or one a temperature
        bands = ring["bands"]
        if bands and all(isinstance(entry, list) for entry in bands):
            bands = _grid(bands, "ring.bands", count)
        else:
            bands = [bands] * count
        self.ring_bands = []
        for t, entry in enumerate(bands):
            if not isinstance(entry, list) or not entry:
                raise TablesError(f"ring.bands[{t}] is not a list of bands")
            found = [_integer(b, f"ring.bands[{t}]") for b in entry]
            if any(b < 0 or b >= BANDS for b in found) or found != sorted(set(found)):
                raise TablesError(f"ring.bands[{t}] is not an ascending list of bands 0 to {BANDS - 1}")
            self.ring_bands.append(found)
        if self.ring_bands[0] != list(range(BANDS)) and not self.partial:
            raise TablesError("the ring table must hold every band at the corner temperature")

        periods = _grid(ring["period_s"], "ring.period_s", count)
        self.ring_period = []
        for t, rows in enumerate(periods):
            rows = _grid(rows, f"ring.period_s[{t}]", len(self.ring_bands[t]))
            self.ring_period.append({band: _numbers(row, f"ring.period_s[{t}][{k}]", len(self.ring_vctrl), True)
                                     for k, (band, row) in enumerate(zip(self.ring_bands[t], rows))})

        # Sort the temperatures for interpolation
        self._temp_order = sorted(range(count), key=lambda t: self.ring_temps[t])
        self._temps_sorted = [self.ring_temps[t] for t in self._temp_order]
        self._curve_cache = {}

    def _band_at(self, t, band):
        """Period row of a band at one table temperature.

        A band not measured at an end temperature takes the drift ratio of the measured bands either side
        of it, applied to its own row at the corner temperature.
        """
        rows = self.ring_period[t]
        if band in rows:
            return rows[band]
        if band not in self.ring_period[0]:
            raise TablesError(f"band {band} is not in this partial table")
        measured = self.ring_bands[t]
        base = self.ring_period[0]
        lower = max((b for b in measured if b < band), default=None)
        upper = min((b for b in measured if b > band), default=None)
        if lower is None:
            lower = upper
        if upper is None:
            upper = lower
        share = 0.0 if upper == lower else (band - lower) / (upper - lower)
        row = []
        for k in range(len(self.ring_vctrl)):
            ratio_low = rows[lower][k] / base[lower][k]
            ratio_high = rows[upper][k] / base[upper][k]
            row.append(base[band][k] * (ratio_low + share * (ratio_high - ratio_low)))
        return row

    def period_curve(self, band, temp=None, vdd=None):
        """Period against the ring's vctrl grid for one band at a temperature and supply."""
        if not isinstance(band, int) or not 0 <= band < BANDS:
            raise TablesError(f"band {band!r} is not 0 to {BANDS - 1}")
        temp = self.temp if temp is None else float(temp)
        vdd = self.vdd if vdd is None else float(vdd)
        key = (band, temp, vdd)
        if key in self._curve_cache:
            return self._curve_cache[key]

        # Interpolate linearly in temperature, held at the table's ends
        temps = self._temps_sorted
        if temp <= temps[0] or len(temps) == 1:
            low = high = self._temp_order[0] if temp <= temps[0] else self._temp_order[-1]
            share = 0.0
        elif temp >= temps[-1]:
            low = high = self._temp_order[-1]
            share = 0.0
        else:
            k = bisect.bisect_right(temps, temp) - 1
            low, high = self._temp_order[k], self._temp_order[k + 1]
            share = (temp - temps[k]) / (temps[k + 1] - temps[k])
        row_low = self._band_at(low, band)
        row_high = self._band_at(high, band)

        # Supply pushing scales frequency, so it divides the period
        if self.pushing_per_v is None and vdd != self.vdd:
            raise TablesError("this partial table has no supply pushing")
        push = 1.0 + (self.pushing_per_v or 0.0) * (vdd - self.vdd)
        if push <= 0:
            raise TablesError(f"supply pushing gives no frequency at {vdd} V")
        curve = [(a + share * (b - a)) / push for a, b in zip(row_low, row_high)]
        if len(self._curve_cache) > 4096:
            self._curve_cache.clear()
        self._curve_cache[key] = curve
        return curve

    def period(self, band, vctrl, temp=None, vdd=None):
        """Ring period at a band and control voltage, interpolated in vctrl and held at the grid's ends."""
        return interpolate(self.ring_vctrl, self.period_curve(band, temp, vdd), vctrl)

    def frequency(self, band, vctrl, temp=None, vdd=None):
        return 1.0 / self.period(band, vctrl, temp, vdd)

    # Pump

    def _load_pump(self, pump):
        self.pump_codes = _numbers(pump["codes"], "pump.codes", ascending=True)
        if self.pump_codes[0] < 0 or any(code != int(code) for code in self.pump_codes):
            raise TablesError("pump.codes are not ascending whole codes")
        self.pump_vctrl = _numbers(pump["vctrl"], "pump.vctrl", ascending=True)
        size = len(self.pump_vctrl)
        tables = {}
        for name in ("i_faster_a", "i_slower_a"):
            rows = _grid(pump[name], f"pump.{name}", len(self.pump_codes))
            tables[name] = [_numbers(row, f"pump.{name}[{k}]", size) for k, row in enumerate(rows)]
            if any(value < 0 for row in tables[name] for value in row):
                raise TablesError(f"pump.{name} holds a negative magnitude")

        # Code 0 draws nothing, so the interpolation runs from a zero row below the first code
        codes = self.pump_codes
        if codes[0] > 0:
            codes = [0.0] + codes
            for name in tables:
                tables[name] = [[0.0] * size] + tables[name]
        self._pump_code_grid = codes
        self._faster = tables["i_faster_a"]
        self._slower = tables["i_slower_a"]
        self.pump_leak = _numbers(pump["leak_a"], "pump.leak_a", size)

    def _pump(self, rows, code, vctrl):
        if not 0 <= code <= self._pump_code_grid[-1]:
            raise TablesError(f"pump code {code} lies outside the table's codes")
        column = [interpolate(self.pump_vctrl, row, vctrl) for row in rows]
        return interpolate(self._pump_code_grid, column, code)

    def i_faster(self, code, vctrl):
        """Current drawn out of vctrl by `faster` (A, magnitude)."""
        return self._pump(self._faster, code, vctrl)

    def i_slower(self, code, vctrl):
        """Current pushed into vctrl by `slower` (A, magnitude)."""
        return self._pump(self._slower, code, vctrl)

    def leak(self, vctrl):
        """Net idle current into vctrl with the pump enabled (A, signed)."""
        return interpolate(self.pump_vctrl, self.pump_leak, vctrl)

    # Divider and prescaler

    def _load_divider(self, divider):
        self.divider_n = [_integer(n, "divider.n") for n in divider["n"]]
        if not self.divider_n or self.divider_n != sorted(set(self.divider_n)):
            raise TablesError("divider.n is not an ascending list of ratios")
        size = len(self.divider_n)
        ratios = _numbers(divider["ratio"], "divider.ratio", size, positive=True)
        self.divider_ratio = {}
        for n, ratio in zip(self.divider_n, ratios):
            if abs(ratio - round(ratio)) > 0.01:
                raise TablesError(f"divider.ratio at N = {n} is {ratio}, not a whole count of cycles")
            self.divider_ratio[n] = int(round(ratio))
        self.divider_delay = dict(zip(self.divider_n, _numbers(divider["delay_s"], "divider.delay_s", size)))
        self.divider_pulse = dict(zip(self.divider_n, _numbers(divider["pulse_s"], "divider.pulse_s", size,
                                                               positive=True)))
        if min(self.divider_delay.values()) < 0:
            raise TablesError("divider.delay_s holds a negative delay")
        self.first_edge_cycles = _integer(divider["first_edge_cycles"], "divider.first_edge_cycles")
        if self.first_edge_cycles < 1:
            raise TablesError("divider.first_edge_cycles must be at least 1")

    def divider(self, n):
        """Ratio, delay and pulse width at N; an unmeasured N divides by N with the nearest N's timing."""
        if not isinstance(n, int) or n < 2:
            raise TablesError(f"divide ratio {n!r} is not a whole number of at least 2")
        if self.divider_n is None:
            raise TablesError("these tables hold no divider")
        if n in self.divider_ratio:
            return self.divider_ratio[n], self.divider_delay[n], self.divider_pulse[n]
        nearest = min(self.divider_n, key=lambda m: (abs(m - n), m))
        return n, self.divider_delay[nearest], self.divider_pulse[nearest]

    def _load_prescaler(self, prescaler):
        recover = prescaler["recover_cycles"]
        if not isinstance(recover, list) or len(recover) != PRESCALER_STATES:
            raise TablesError(f"prescaler.recover_cycles needs {PRESCALER_STATES} entries")
        self.prescaler_recover = [_integer(value, f"prescaler.recover_cycles[{k}]") for k, value in enumerate(recover)]
        if min(self.prescaler_recover) < 0:
            raise TablesError("prescaler.recover_cycles holds a negative count")
        self.prescaler_delay_s = _number(prescaler["delay_s"], "prescaler.delay_s")
        if self.prescaler_delay_s < 0:
            raise TablesError("prescaler.delay_s is negative")

    # Supply-scaled levels

    def tap(self, name, vdd=None):
        """Tap voltage at a supply; the taps are fractions of vdda."""
        vdd = self.vdd if vdd is None else float(vdd)
        return self.taps[name] * vdd / self.vdd

    def window_trip(self, name, vdd=None):
        """Comparator trip point at a supply, scaled with the taps it compares against."""
        if self.vwin is None:
            raise TablesError("this partial table has no comparator trip points")
        vdd = self.vdd if vdd is None else float(vdd)
        return self.vwin[name] * vdd / self.vdd
