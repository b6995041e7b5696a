"""cocotb harness of the logic against the loop model"""

import json
from pathlib import Path

PLAN_VARIABLE = "HAVRING_COSIM_PLAN"

# Register word addresses
CTRL, STATUS, BAND, TRIM, MON_LO, MON_HI, MON_COUNT, WALK0, WALK1, GAIN = (4 * k for k in range(10))
STATUS_BITS = ("lock", "lost_lock", "search_fail", "walk_fault", "phase_fault", "mon_fault", "fast_step")

OUTPUTS = ("prdata", "pready", "lock", "fault", "fine_on", "coarse_on", "icp_trim", "n_sel", "mmd_rst", "ring_en",
           "bias_en", "hdr_rel", "preset", "preset_sel", "pump_en", "out_en")

# The wrap counter's clock tree and clock-to-output, as a lag of div8 behind the Johnson phase
WRAP_LAG_S = 0.6e-9


class CosimError(RuntimeError):
    pass


def load_tables(path):
    """Read a tables file, dropping the generator's note that committed synthetic tables carry."""
    from model.tables import Tables, TablesError
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TablesError(f"{path}: not JSON ({error})") from None
    if isinstance(data, dict):
        data.pop("_generated", None)
    return Tables.from_dict(data)


def band_from_thermometer(fine, coarse):
    """Band code from fine_on[2:0] and coarse_on[6:0]; anything but a thermometer code is an error."""
    fine_count, coarse_count = bin(fine).count("1"), bin(coarse).count("1")
    if not 0 <= fine < 8 or not 0 <= coarse < 128:
        raise CosimError(f"band bits out of range: fine {fine}, coarse {coarse}")
    if fine != (1 << fine_count) - 1 or coarse != (1 << coarse_count) - 1:
        raise CosimError(f"band code is not a thermometer: fine {fine:03b}, coarse {coarse:07b}")
    return 4 * coarse_count + fine_count


class Harness:
    """Closes the loop between the RTL in the simulator and the model, one reference period a call."""

    # Most output bits seen unknown at one edge, over every harness since the last clear
    unknown_seen = 0

    def __init__(self, dut, tables, prescaler_state=0, wrap_lag_s=WRAP_LAG_S, seed=1, log=print):
        from model.loop import Loop
        self.dut = dut
        self.tables = tables
        self.loop = Loop(tables, prescaler_state=prescaler_state, seed=seed)
        self.period = 1.0 / tables.f_ref_hz
        self.wrap_lag_s = float(wrap_lag_s)
        self.code = prescaler_state
        self.cycles = 0
        self.origin_ps = None
        self.apb = (0, 0, 0, 0, 0)
        self.prdata = None
        self.force = {}
        self.carry = []
        self.edges_in_lag = 0
        self.history = []
        self.released = 0
        self.unknown_bits = 0
        self.log = log

    # Time

    def _ps(self, seconds):
        return self.origin_ps + int(round(seconds * 1e12))

    def now(self):
        return self.cycles * self.period

    async def _until(self, seconds):
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time
        target = self._ps(seconds)
        now = int(get_sim_time("ps"))
        if target > now:
            await Timer(target - now, unit="ps")

    async def start(self):
        """Drive every input to a known level with reset asserted."""
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time
        dut = self.dut
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "fb", "vc_high", "vc_low", "err1", "err2"):
            getattr(dut, name).value = 0
        dut.ph.value = self.code
        dut.div8.value = self.code >> 3
        await Timer(1, unit="ns")
        self.origin_ps = int(get_sim_time("ps")) + 1000

    # Outputs

    def _read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            raise CosimError(f"{name} is unknown ({value})")
        return int(value)

    def unknown_outputs(self):
        count = 0
        for name in OUTPUTS:
            text = str(getattr(self.dut, name).value)
            count += sum(1 for bit in text if bit not in "01")
        return count

    def controls(self):
        from model.loop import Controls
        band = band_from_thermometer(self._read("fine_on"), self._read("coarse_on"))
        return Controls(bias_en=self._read("bias_en"), hdr_rel=self._read("hdr_rel"), preset=self._read("preset"),
                        preset_sel=self._read("preset_sel"), mmd_rst=self._read("mmd_rst"),
                        n_sel=self._read("n_sel"), ring_en=self._read("ring_en"),
                        band=band, trim=self._read("icp_trim"),
                        pump_en=self._read("pump_en"), out_en=self._read("out_en"))

    # One reference period

    async def cycle(self):
        from cocotb.triggers import ReadOnly
        dut = self.dut
        t0 = self.now()
        t1 = t0 + self.period
        await self._until(t0)
        dut.ref_clk.value = 1
        await ReadOnly()

        # Read the logic after its edge and step the model
        self.unknown_bits = max(self.unknown_bits, self.unknown_outputs())
        Harness.unknown_seen = max(Harness.unknown_seen, self.unknown_bits)
        controls = self.controls()
        record = self.loop.step(controls, t0)
        self.history.append((t0, controls, record.clk_out_hz, self._read("lock"), record.phase_error_s,
                             record.vctrl))

        # Gather the model's edges
        events = [(t0 + self.period / 2, "ref_clk", 0), (t0 + 1e-9, "apb", None)]
        events += [(t, "fb", 1) for t in record.fb_rises] + [(t, "fb", 0) for t in record.fb_falls]
        events += [(t, "err1", level) for t, level in record.err1] + [(t, "err2", level) for t, level in record.err2]
        events.append((t0 + 1e-9, "vc_high", self.force.get("vc_high", record.vc_high)))
        events.append((t0 + 1e-9, "vc_low", self.force.get("vc_low", record.vc_low)))
        for t, code in record.johnson:
            if (code >> 3) != (self.code >> 3):
                events.append((t, "ph", code))
                events.append((t + self.wrap_lag_s, "div8", code >> 3))
                if t < t1 <= t + self.wrap_lag_s:
                    self.edges_in_lag += 1
            self.code = code
        events.append((t1 - 10e-12, "ph", self.force.get("ph", self.code)))
        events.append((t0 + 0.75 * self.period, "prdata", None))

        # Drive them in time order, never on the edge itself, and hold a lagged div8 edge past t1 over
        events = sorted(self.carry + events, key=lambda event: event[0])
        self.carry = [event for event in events if event[0] >= t1 - 5e-12]
        for t, name, value in events[:len(events) - len(self.carry)]:
            await self._until(max(t, t0 + 1e-12))
            if name == "apb":
                psel, penable, pwrite, paddr, pwdata = self.apb
                dut.psel.value = psel
                dut.penable.value = penable
                dut.pwrite.value = pwrite
                dut.paddr.value = paddr
                dut.pwdata.value = pwdata
            elif name == "prdata":
                value = dut.prdata.value
                self.prdata = int(value) if value.is_resolvable else None
            else:
                getattr(dut, name).value = value
        self.cycles += 1
        return record

    async def run(self, cycles, until=None):
        """Run cycles, or fewer if until(harness) turns true; returns the cycles run."""
        for k in range(cycles):
            await self.cycle()
            if until is not None and until(self):
                return k + 1
        return cycles

    # Reset and registers

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1
        self.released = self.cycles

    async def write(self, address, data):
        self.apb = (1, 0, 1, address, data)
        await self.cycle()
        self.apb = (1, 1, 1, address, data)
        await self.cycle()
        self.apb = (0, 0, 0, 0, 0)

    async def read(self, address):
        self.apb = (1, 0, 0, address, 0)
        await self.cycle()
        self.apb = (1, 1, 0, address, 0)
        await self.cycle()
        self.apb = (0, 0, 0, 0, 0)
        if self.prdata is None:
            raise CosimError(f"read of register {address:#04x} returned unknown bits")
        return self.prdata

    async def status(self):
        word = await self.read(STATUS)
        return {name: (word >> k) & 1 for k, name in enumerate(STATUS_BITS)}

    def output(self, name):
        return self._read(name)
