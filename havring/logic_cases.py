"""cocotb cases of the logic against the loop model"""

import json
import os
import time
import traceback

from havring.harness import (BAND, CTRL, MON_COUNT, MON_HI, MON_LO, PLAN_VARIABLE, STATUS, STATUS_BITS, WALK0,
                             WALK1, CosimError, Harness, load_tables)

# The specification's limit on lock from reset
LOCK_LIMIT_S = 20e-6
# Cycles allowed for a power-up before a case gives up
POWER_UP_CYCLES = 1500
# Cycles allowed for a relock or a live search
RELOCK_CYCLES = 1500
# Cycles a comparator output is forced for a backstop step, beyond the logic's 256
FORCE_CYCLES = 400
# Illegal start states of the prescaler, ph[3:0]
ILLEGAL_STATES = (0b0010, 0b0100, 0b0101, 0b0110, 0b1001, 0b1010, 0b1011, 0b1101)
# The sequencer's state codes, in the order of its enum
SEARCH_STATE = 5
# Cycles from the rise of hdr_rel to the first window start: the two discarded ring cycles and the first
# band's two cycles of settling
RELEASE_TO_WINDOW = 4


def ctrl_word(n, auto_relock=1, walk_en=1, band_override=0, trim_override=0):
    return n | auto_relock << 5 | walk_en << 6 | band_override << 7 | trim_override << 8


class Check:
    """Collects a case's figures and the conditions it failed."""

    def __init__(self):
        self.figures = {}
        self.misses = []

    def expect(self, condition, text):
        if not condition:
            self.misses.append(text)
        return condition

    def result(self):
        return {"passed": not self.misses, "misses": self.misses, **self.figures}


# Building blocks

async def power_up(h, n=20, limit=POWER_UP_CYCLES, words=()):
    """Reset, set N and any other registers, then run until lock; returns the release cycle and lock cycle."""
    await h.start()
    await h.reset(4)
    release = h.cycles
    await h.run(3)
    if n != 20:
        await h.write(CTRL, ctrl_word(n))
    for address, data in words:
        await h.write(address, data)
    await h.run(limit - (h.cycles - release), until=lambda x: x.output("lock"))
    locked = h.output("lock") == 1
    return release, (h.cycles if locked else None)


def release_cycles(h):
    """The sequencer's RELEASE_CYCLES, as the simulator built it."""
    value = h.dut.control.RELEASE_CYCLES.value
    try:
        return int(value)
    except ValueError:
        raise CosimError(f"RELEASE_CYCLES reads {value}") from None


def header_figures(h, check):
    """Judge hdr_rel since the last reset: low until exactly RELEASE_CYCLES after ring_en rises, then high.

    Returns the cycle of its rise counted from the release of reset, or None.
    """
    rows = h.history[h.released:]
    ring = next((k for k, row in enumerate(rows) if row[1].ring_en), None)
    header = next((k for k, row in enumerate(rows) if row[1].hdr_rel), None)
    check.figures["ring_en_rise_cycle"] = ring
    check.figures["hdr_rel_rise_cycle"] = header
    if not check.expect(ring is not None and header is not None, "ring_en or hdr_rel never rose"):
        return None
    expected = release_cycles(h)
    check.expect(header - ring == expected, f"hdr_rel rose {header - ring} cycles after ring_en, not {expected}")
    check.expect(all(row[1].hdr_rel for row in rows[header:]), "hdr_rel fell after its release")
    return header


def clk_out_stats(rows):
    """Mean ring frequency over rows, and the highest cycle frequency among those with out_en high.

    Each row is (t0, controls, clk_out_hz, lock, phase_error_s, vctrl), as the harness records it.
    """
    if not rows:
        raise CosimError("no cycles to judge")
    running = [row[2] for row in rows]
    gated = [row[2] for row in rows if row[1].out_en]
    return sum(running) / len(running), (max(gated) if gated else 0.0)


async def lock_figures(h, check, n, release, locked, hold=64):
    """Judge a power-up: lock within the limit, then the right frequency with out_en high."""
    target = n * h.tables.f_ref_hz
    check.figures["target_hz"] = target
    if not check.expect(locked is not None, "no lock"):
        check.figures["lock_time_us"] = None
        return
    lock_time = (locked - release) * h.period
    check.figures["lock_time_us"] = round(lock_time * 1e6, 3)
    check.expect(lock_time <= LOCK_LIMIT_S, f"lock took {lock_time * 1e6:.2f} us")
    start = len(h.history)
    await h.run(hold)
    mean, _ = clk_out_stats(h.history[start:])
    _, highest = clk_out_stats(h.history)
    error = mean / target - 1
    check.figures["freq_error_ppm"] = round(error * 1e6, 1)
    check.figures["max_clk_out_hz"] = highest
    check.expect(abs(error) < 1e-3, f"locked frequency off by {error * 100:.3f}%")
    check.expect(all(row[1].out_en for row in h.history[start:]), "out_en dropped after lock")
    check.expect(highest <= target * 1.01, f"clk_out reached {highest / target:.4f} of target with out_en high")
    word = await h.read(BAND)
    check.figures["band"] = word >> 8 & 31
    check.figures["trim"] = h.output("icp_trim")

    # Compare the trim with the model's own rule, which counts without quantization error
    from model.response import trim_code
    expected = trim_code(h.tables, check.figures["band"], n)
    check.figures["model_trim"] = expected
    check.expect(abs(check.figures["trim"] - expected) <= 1,
                 f"trim {check.figures['trim']} against the model's {expected}")
    status = await h.status()
    check.figures["status"] = status
    check.expect(not status["search_fail"], "search_fail raised")
    check.expect(not status["lost_lock"], "lost_lock raised")
    header_figures(h, check)


# Cases

async def case_lock(dut, tables, options, n=None):
    """Power-up and lock at N."""
    check = Check()
    n = n or options.get("n", 20)
    h = Harness(dut, tables, prescaler_state=options.get("prescaler_state", 0),
                wrap_lag_s=options.get("wrap_lag_s", 0.6e-9))
    release, locked = await power_up(h, n)
    await lock_figures(h, check, n, release, locked)
    if "status" in check.figures:
        check.expect(not check.figures["status"]["walk_fault"], "walk flag raised")
    check.figures["unknown_outputs"] = h.unknown_bits
    check.expect(h.unknown_bits == 0, f"{h.unknown_bits} output bits unknown after reset")
    return check.result()


def lock_at(n):
    async def case(dut, tables, options):
        return await case_lock(dut, tables, options, n)
    case.__doc__ = f"Power-up and lock at N = {n}."
    return case


async def case_out_of_band(dut, tables, options):
    """A target outside every band: search_fail rises and out_en stays low."""
    check = Check()
    n = options.get("n", 24)
    h = Harness(dut, tables)
    await power_up(h, n)
    status = await h.status()
    check.figures["search_fail"] = status["search_fail"]
    check.figures["out_en_high_cycles"] = sum(row[1].out_en for row in h.history)
    check.expect(status["search_fail"] == 1, "search_fail not raised")
    check.expect(check.figures["out_en_high_cycles"] == 0, "out_en rose")
    check.expect(h.output("lock") == 0, "lock raised")
    check.figures["flagged"] = int(status["search_fail"] == 1 and check.figures["out_en_high_cycles"] == 0)
    header_figures(h, check)
    return check.result()


async def case_between(dut, tables, options):
    """Target between band 0 at vmid and band 0 at vlo: lock at band 0."""
    check = Check()
    n = options.get("n", 20)
    h = Harness(dut, tables)
    release, locked = await power_up(h, n)
    await lock_figures(h, check, n, release, locked)
    check.expect(check.figures.get("band") == 0, f"locked at band {check.figures.get('band')}, not 0")
    return check.result()


async def case_out_of_band_after_lock(dut, tables, options):
    """Lock, then write an N beyond every band: the live search raises search_fail."""
    check = Check()
    n = options.get("n", 20)
    far = options.get("far_n", 24)
    h = Harness(dut, tables)
    release, locked = await power_up(h, n)
    if not check.expect(locked is not None, "no lock before the change of N"):
        return check.result()
    mark = len(h.history)
    await h.write(CTRL, ctrl_word(far))
    await h.run(RELOCK_CYCLES)
    status = await h.status()
    check.figures["search_fail"] = status["search_fail"]
    check.figures["out_en_high_cycles"] = sum(row[1].out_en for row in h.history[mark + 4:])
    check.expect(status["search_fail"] == 1, "search_fail not raised")
    check.expect(check.figures["out_en_high_cycles"] == 0, "out_en high after the change of N")
    check.expect(h.output("lock") == 0, "lock still high")
    header_figures(h, check)
    return check.result()


async def case_relock(dut, tables, options):
    """Force a loss of lock by a phase kick; lost_lock is set, out_en drops, and the loop relocks."""
    check = Check()
    n = options.get("n", 20)
    h = Harness(dut, tables)
    release, locked = await power_up(h, n)
    if not check.expect(locked is not None, "no lock before the kick"):
        return check.result()
    await h.run(40)
    h.loop.kick_phase(options.get("kick_s", 12e-9))
    mark = len(h.history)
    await h.run(20)
    dropped = not all(row[1].out_en for row in h.history[mark:])
    check.expect(dropped, "out_en stayed high through the loss of lock")
    relocked = await h.run(RELOCK_CYCLES, until=lambda x: x.output("lock"))
    check.figures["relock_time_us"] = round((relocked + 20) * h.period * 1e6, 3)
    check.expect(h.output("lock") == 1, "no relock")
    status = await h.status()
    check.figures["lost_lock"] = status["lost_lock"]
    check.expect(status["lost_lock"] == 1, "lost_lock not set")
    start = len(h.history)
    await h.run(64)
    mean, _ = clk_out_stats(h.history[start:])
    check.figures["freq_error_ppm"] = round((mean / (n * tables.f_ref_hz) - 1) * 1e6, 1)
    check.expect(abs(mean / (n * tables.f_ref_hz) - 1) < 1e-3, "relocked at the wrong frequency")
    header_figures(h, check)
    return check.result()


async def case_change_n(dut, tables, options):
    """Lock, then write another N inside the range: the live search relocks without lost_lock."""
    check = Check()
    n = options.get("n", 20)
    other = options.get("other_n", 18)
    h = Harness(dut, tables)
    release, locked = await power_up(h, n)
    if not check.expect(locked is not None, "no lock before the change of N"):
        return check.result()
    mark = len(h.history)
    await h.write(CTRL, ctrl_word(other))
    dropped = await h.run(10, until=lambda x: not x.output("lock"))
    check.expect(h.output("lock") == 0, "lock still high after the change of N")
    relocked = await h.run(RELOCK_CYCLES, until=lambda x: x.output("lock"))
    check.expect(h.output("lock") == 1, "no lock at the new N")
    check.figures["relock_time_us"] = round((dropped + relocked + 2) * h.period * 1e6, 3)

    # The old N runs on, locked, until the register write reaches the sequencer
    search = h.history[mark:-1]
    opened = next((k for k, row in enumerate(search) if not row[1].out_en), None)
    check.figures["out_en_drop_cycles"] = opened
    check.expect(opened is not None and opened <= 4, "out_en not dropped after the change of N")
    check.expect(opened is None or not any(row[1].out_en for row in search[opened:]),
                 "out_en high during the live search")
    start = len(h.history)
    await h.run(64)
    mean, _ = clk_out_stats(h.history[start:])
    error = mean / (other * tables.f_ref_hz) - 1
    check.figures["freq_error_ppm"] = round(error * 1e6, 1)
    check.expect(abs(error) < 1e-3, f"locked {error * 100:.3f}% off the new target")
    status = await h.status()
    check.expect(not status["lost_lock"] and not status["search_fail"], f"status {status}")
    header_figures(h, check)
    return check.result()


async def case_no_walk(dut, tables, options):
    """With walk_en low, power-up runs the live search and locks."""
    check = Check()
    n = options.get("n", 20)
    h = Harness(dut, tables)
    release, locked = await power_up(h, n, words=[(CTRL, ctrl_word(n, walk_en=0))])
    check.figures["lock_time_us"] = round((locked - release) * h.period * 1e6, 3) if locked else None
    check.expect(locked is not None, "no lock through the live search")
    walk = await h.read(WALK0) | (await h.read(WALK1)) << 16
    check.expect(walk == 0, "walk flags raised without a walk")
    header_figures(h, check)
    return check.result()


async def case_hold_closed(dut, tables, options):
    """With auto_relock low a loss of lock keeps the loop closed and lock is qualified again; writing
    one clears lost_lock."""
    check = Check()
    n = options.get("n", 20)
    h = Harness(dut, tables)
    release, locked = await power_up(h, n, words=[(CTRL, ctrl_word(n, auto_relock=0))])
    if not check.expect(locked is not None, "no lock before the kick"):
        return check.result()
    await h.run(40)
    h.loop.kick_phase(options.get("kick_s", 12e-9))
    mark = len(h.history)
    await h.run(20)
    check.expect(not all(row[1].out_en for row in h.history[mark:]), "out_en stayed high")
    check.expect(all(not row[1].mmd_rst and row[1].pump_en for row in h.history[mark:]), "the loop was opened")
    relocked = await h.run(RELOCK_CYCLES, until=lambda x: x.output("lock"))
    check.figures["relock_time_us"] = round((relocked + 20) * h.period * 1e6, 3)
    check.expect(h.output("lock") == 1, "lock not qualified again")
    before = await h.status()
    await h.write(STATUS, 1 << STATUS_BITS.index("lost_lock"))
    after = await h.status()
    check.expect(before["lost_lock"] == 1 and after["lost_lock"] == 0, f"lost_lock {before} then {after}")
    header_figures(h, check)
    return check.result()


async def reset_inside(dut, tables, options, when):
    check = Check()
    n = options.get("n", 20)
    h = Harness(dut, tables)
    await h.start()
    await h.reset(4)
    await h.run(1200, until=when)
    check.expect(when(h), "the reset point was never reached")
    check.figures["reset_at_cycle"] = h.cycles
    await h.reset(3)
    release = h.cycles
    await h.run(POWER_UP_CYCLES, until=lambda x: x.output("lock"))
    locked = h.cycles if h.output("lock") else None
    await lock_figures(h, check, n, release, locked)
    check.figures["unknown_outputs"] = h.unknown_bits
    check.expect(h.unknown_bits == 0, f"{h.unknown_bits} output bits unknown")
    return check.result()


async def case_reset_in_walk(dut, tables, options):
    """Reset in the middle of the walk, then lock."""
    return await reset_inside(dut, tables, options, lambda h: h.cycles >= 300)


async def case_reset_in_search(dut, tables, options):
    """Reset while the band search runs, then lock."""
    def searching(h):
        value = h.dut.control.state.value
        return value.is_resolvable and int(value) == SEARCH_STATE
    return await reset_inside(dut, tables, options, searching)


async def case_illegal_start(dut, tables, options):
    """Every illegal prescaler start state: the same band, no walk flag, and lock."""
    check = Check()
    n = options.get("n", 20)
    bands = {}
    times = []
    for state in options.get("states", ILLEGAL_STATES):
        h = Harness(dut, tables, prescaler_state=state)
        release, locked = await power_up(h, n)
        if not check.expect(locked is not None, f"no lock from state {state:04b}"):
            continue
        times.append((locked - release) * h.period * 1e6)
        bands[state] = (await h.read(BAND)) >> 8 & 31
        walk = await h.read(WALK0) | (await h.read(WALK1)) << 16
        check.expect(walk == 0, f"walk flags {walk:#010x} from state {state:04b}")
        status = await h.status()
        check.expect(not status["phase_fault"], f"phase_fault from state {state:04b}, which recovers in the ring step")
    check.figures["bands"] = sorted(set(bands.values()))
    check.figures["worst_lock_time_us"] = round(max(times), 3) if times else None
    check.expect(len(set(bands.values())) <= 1, f"bands differ by start state: {bands}")
    check.expect(not times or max(times) <= LOCK_LIMIT_S * 1e6, "lock too slow from an illegal state")
    return check.result()


async def case_phase_glitch(dut, tables, options):
    """An illegal phase sampled in the walk and after lock sets phase_fault, and its window is counted
    again, so the band, the flags and the monitor are unchanged."""
    check = Check()
    n = options.get("n", 20)
    code = options.get("code", 0b0101)
    h = Harness(dut, tables)
    await h.start()
    await h.reset(4)
    release = h.cycles
    await h.run(200)
    h.force["ph"] = code
    await h.cycle()
    h.force.pop("ph")
    await h.run(POWER_UP_CYCLES - 201, until=lambda x: x.output("lock"))
    locked = h.cycles if h.output("lock") else None
    await lock_figures(h, check, n, release, locked)
    if locked is None:
        return check.result()
    check.expect(check.figures["status"]["phase_fault"] == 1, "phase_fault not set")
    check.expect(not check.figures["status"]["walk_fault"], "walk flag raised")

    # Glitch a monitor window too
    await h.write(STATUS, 1 << STATUS_BITS.index("phase_fault"))
    await h.run(1500)
    h.force["ph"] = code
    await h.cycle()
    h.force.pop("ph")
    await h.run(2100)
    reading = await h.read(MON_COUNT)
    check.figures["mon_count"] = reading
    check.expect(reading == n * 128, f"monitor read {reading} after a glitched window")
    status = await h.status()
    check.expect(status["phase_fault"] == 1 and status["lock"] == 1, f"status after the glitch {status}")
    return check.result()


async def case_wrap_lag(dut, tables, options):
    """Reference edges inside the wrap counter's lag: right walk, lock and monitor reading."""
    check = Check()
    n = options.get("n", 20)
    h = Harness(dut, tables, wrap_lag_s=options.get("lag_s", 2.0e-9))
    release, locked = await power_up(h, n)
    await lock_figures(h, check, n, release, locked)
    if not check.figures.get("lock_time_us"):
        return check.result()
    check.expect(not check.figures["status"]["walk_fault"], "walk flag raised")
    check.expect(not check.figures["status"]["phase_fault"], "phase fault raised")
    check.figures["edges_in_lag"] = h.edges_in_lag
    check.expect(h.edges_in_lag > 0, "no reference edge fell inside the lag")

    # Two whole monitor windows after lock
    await h.run(2100)
    reading = await h.read(MON_COUNT)
    truth = n * 1024 / 8
    check.figures["mon_count"] = reading
    check.figures["monitor_error_pct"] = round(100 * (reading - truth) / truth, 4)
    check.expect(abs(reading - truth) <= 1, f"monitor read {reading} against {truth}")
    return check.result()


async def case_walk_flags(dut, tables, options):
    """Walk flags against the table's own reversals."""
    check = Check()
    n = options.get("n", 20)
    expected = options.get("flags", 0)
    h = Harness(dut, tables)
    release, locked = await power_up(h, n)
    walk = await h.read(WALK0) | (await h.read(WALK1)) << 16
    status = await h.status()
    check.figures["walk_flags"] = walk
    check.figures["walk_fault"] = status["walk_fault"]
    check.figures["locked"] = int(locked is not None)
    check.expect(walk == expected, f"walk flags {walk:#010x}, expected {expected:#010x}")
    check.expect(status["walk_fault"] == int(expected != 0), "walk_fault does not match the flags")
    return check.result()


async def case_backstop(dut, tables, options):
    """Temperature ramps walk vctrl out of the window, so the band steps each way; out_en is held across
    a step toward a faster band only."""
    check = Check()
    n = options.get("n", 20)
    target = n * tables.f_ref_hz
    ramp = options.get("ramp_cycles", 4000)
    h = Harness(dut, tables)
    release, locked = await power_up(h, n)
    if not check.expect(locked is not None, "no lock before the ramps"):
        return check.result()
    await h.run(40)

    # Hot ramp slows the ring (vc_low, faster band); cold ramp speeds it (vc_high, slower band)
    segments = []
    for label, end, direction in (("hot", options.get("hot", 125.0), -1), ("cold", options.get("cold", -40.0), 1)):
        mark = len(h.history)
        begin = h.loop.temp
        for k in range(ramp):
            h.loop.set_temp(begin + (end - begin) * (k + 1) / ramp)
            await h.cycle()
        await h.run(300)
        segments.append((label, direction, mark - 1, len(h.history)))

    # Judge each ramp's steps over the whole record, so a late step is followed past its ramp
    for label, direction, first, last in segments:
        rows = h.history[first:last]
        steps = [k for k in range(1, len(rows)) if rows[k][1].band != rows[k - 1][1].band]
        moves = [rows[k][1].band - rows[k - 1][1].band for k in steps]
        check.figures[f"{label}_steps"] = moves
        check.expect(bool(moves) and all(move == direction for move in moves),
                     f"{label} ramp stepped the band by {moves}, expected steps of {direction:+d}")
        held = []
        for k, move in zip(steps, moves):
            after = h.history[first + k:first + k + 300]
            if move < 0:
                run = next((j for j, row in enumerate(after) if row[1].out_en), None)
                check.expect(run is not None and run > 0,
                             f"{label}: out_en not held low and released within 300 cycles of a faster step")
                if run:
                    held.append(run)
                    opened = after[run]
                    check.expect(opened[4] is not None and abs(opened[4]) < 1e-9,
                                 f"{label}: out_en rose again with the phase error above 1 ns")
            else:
                check.expect(all(row[1].out_en for row in after[:120]), f"{label}: out_en dropped at a slower step")
        if held:
            check.figures[f"{label}_held_cycles"] = held
        _, highest = clk_out_stats(rows)
        check.figures[f"{label}_max_clk_out_ratio"] = round(highest / target, 5)
        check.expect(highest <= target * 1.01, f"{label}: clk_out reached {highest / target:.4f} of target "
                                               "with out_en high")
        check.expect(all(row[3] for row in rows), f"lock dropped during the {label} ramp")

    status = await h.status()
    check.figures["fast_step"] = status["fast_step"]
    check.expect(status["fast_step"] == 1, "fast_step not recorded")
    check.expect(status["lost_lock"] == 0, "lost_lock raised by a backstop step")
    header_figures(h, check)
    return check.result()


async def case_monitor(dut, tables, options):
    """The monitor inside its limits, then outside them."""
    check = Check()
    n = options.get("n", 20)
    truth = n * 1024 / 8
    h = Harness(dut, tables)
    release, locked = await power_up(h, n)
    if not check.expect(locked is not None, "no lock"):
        return check.result()
    await h.write(MON_LO, int(truth) - 10)
    await h.write(MON_HI, int(truth) + 10)
    await h.run(2100)
    reading = await h.read(MON_COUNT)
    status = await h.status()
    check.figures["mon_count"] = reading
    check.figures["monitor_error_pct"] = round(100 * (reading - truth) / truth, 4)
    check.expect(abs(reading - truth) / truth <= 1e-3, f"monitor read {reading} against {truth}")
    check.expect(status["mon_fault"] == 0 and h.output("fault") == 0, "fault raised inside the limits")

    await h.write(MON_HI, int(truth) - 5)
    await h.run(1100)
    status = await h.status()
    check.figures["fault_outside"] = int(status["mon_fault"] == 1 and h.output("fault") == 1)
    check.expect(check.figures["fault_outside"] == 1, "no fault outside the limits")
    return check.result()


async def case_drift(dut, tables, options):
    """Lock, ramp the temperature over the whole range, step the supply and force a backstop step each way;
    lock must hold."""
    check = Check()
    n = options.get("n", 20)
    target = n * tables.f_ref_hz
    ramp = options.get("ramp_cycles", 6000)
    low, high = options.get("temps", (-40.0, 125.0))
    h = Harness(dut, tables)
    release, locked = await power_up(h, n)
    if not check.expect(locked is not None, "no lock"):
        return check.result()
    mark = len(h.history)
    start = tables.temp
    path = [(start, low), (low, high), (high, start)]
    for begin, end in path:
        for k in range(ramp):
            h.loop.set_temp(begin + (end - begin) * (k + 1) / ramp)
            await h.cycle()
    ramp_end = len(h.history)
    h.loop.set_vdd(tables.vdd * (1 + options.get("vdd_step", 0.05)))
    await h.run(options.get("after_cycles", 500))
    supply_end = len(h.history)

    # Force one backstop step each way by holding a comparator output until the band moves
    forced = []
    for name in options.get("force", ("vc_high", "vc_low")):
        before = h.output("fine_on"), h.output("coarse_on")
        h.force[name] = 1
        moved = await h.run(FORCE_CYCLES, until=lambda harness: (harness.output("fine_on"),
                                                                 harness.output("coarse_on")) != before)
        del h.force[name]
        forced.append(h.history[-1][1].band - h.history[-(moved + 1)][1].band)
        await h.run(options.get("after_cycles", 500))
    check.figures["forced_steps"] = forced
    check.expect(forced == [1, -1][:len(forced)], f"forced steps moved the band by {forced}, expected +1 then -1")

    rows = h.history[mark:]
    status = await h.status()
    _, highest = clk_out_stats(rows)
    check.figures["drift_lock_held"] = int(all(row[3] for row in rows) and not status["lost_lock"])

    # Tell the temperature ramps, the supply step and the forced steps apart
    for label, first, last in (("ramp", mark, ramp_end), ("supply", ramp_end, supply_end),
                               ("forced", supply_end, len(h.history))):
        part = h.history[first:last]
        check.figures[f"{label}_lock_held"] = int(all(row[3] for row in part))
        check.figures[f"{label}_max_clk_out_hz"] = clk_out_stats(part)[1]
    check.figures["band_steps"] = sum(1 for a, b in zip(rows, rows[1:]) if a[1].band != b[1].band)
    check.figures["max_clk_out_hz"] = highest
    check.figures["target_hz"] = target
    check.expect(check.figures["drift_lock_held"] == 1, "lock lost during the drift")
    return check.result()


async def case_header_release(dut, tables, options):
    """hdr_rel rises RELEASE_CYCLES after ring_en and ahead of the first count window, holds through lock and a
    relock, and falls with bias_en on a reset in lock and on a reset while the bypass is still on."""
    check = Check()
    n = options.get("n", 20)
    h = Harness(dut, tables)
    starts = []

    def sample(harness):
        if harness.dut.control.window_start.value == 1:
            starts.append(harness.cycles - 1)
        return harness.output("lock") == 1

    async def power_up_sampled(label):
        starts.clear()
        await h.run(POWER_UP_CYCLES, until=sample)
        locked = h.output("lock") == 1
        check.expect(locked, f"{label}: no lock")
        header = header_figures(h, check)
        if header is None or not starts:
            check.expect(False, f"{label}: no count window or no release")
            return None
        first = starts[0] - h.released
        check.figures[f"{label}_hdr_rel_rise_cycle"] = header
        check.figures[f"{label}_first_window_cycle"] = first
        check.expect(first - header == RELEASE_TO_WINDOW,
                     f"{label}: first window {first - header} cycles after hdr_rel, not {RELEASE_TO_WINDOW}")
        if locked:
            lock_time = (h.cycles - h.released) * h.period
            check.figures[f"{label}_lock_time_us"] = round(lock_time * 1e6, 3)
            check.expect(lock_time <= LOCK_LIMIT_S, f"{label}: lock took {lock_time * 1e6:.2f} us")
        return header

    def reset_rows(first, label):
        rows = h.history[first:]
        check.expect(bool(rows) and all(not row[1].bias_en and not row[1].hdr_rel and not row[1].ring_en
                                        for row in rows), f"{label}: bias_en, hdr_rel or ring_en high in reset")

    # Power up and lock
    await h.start()
    await h.reset(4)
    reset_rows(0, "first reset")
    check.figures["release_cycles"] = release_cycles(h)
    header = await power_up_sampled("power_up")
    if header is None:
        return check.result()

    # Relock after a phase kick
    await h.run(40)
    h.loop.kick_phase(options.get("kick_s", 12e-9))
    await h.run(20, until=lambda x: not x.output("lock"))
    check.expect(h.output("lock") == 0, "the kick did not drop lock")
    relocked = await h.run(RELOCK_CYCLES, until=lambda x: x.output("lock"))
    check.expect(h.output("lock") == 1, "no relock after the kick")
    check.figures["relock_cycles"] = relocked
    check.expect(all(row[1].hdr_rel for row in h.history[h.released + header:]), "hdr_rel fell in the relock")

    # Reset in lock
    mark = len(h.history)
    await h.reset(3)
    check.expect(h.history[mark - 1][1].hdr_rel == 1, "hdr_rel low before the reset in lock")
    reset_rows(mark, "reset in lock")

    # Reset while ring_en is high and the bypass still on
    bypassed = await h.run(POWER_UP_CYCLES, until=lambda x: x.output("ring_en") == 1)
    await h.run(release_cycles(h) // 2)
    check.figures["bypass_reset_cycle"] = h.cycles - h.released
    check.expect(h.output("ring_en") == 1 and h.output("hdr_rel") == 0,
                 f"not inside the bypass {bypassed} cycles after the release")
    mark = len(h.history)
    await h.reset(3)
    reset_rows(mark, "reset in the bypass")

    # Power up again
    await power_up_sampled("second_power_up")

    # Check hdr_rel against bias_en and ring_en over the whole record
    check.expect(all(row[1].bias_en and row[1].ring_en for row in h.history if row[1].hdr_rel),
                 "hdr_rel high while bias_en or ring_en is low")
    return check.result()


CASES = {
    **{f"lock_n{n}": lock_at(n) for n in range(16, 21)},
    "lock": case_lock,
    "out_of_band": case_out_of_band,
    "between": case_between,
    "out_of_band_after_lock": case_out_of_band_after_lock,
    "relock": case_relock,
    "change_n": case_change_n,
    "no_walk": case_no_walk,
    "hold_closed": case_hold_closed,
    "reset_in_walk": case_reset_in_walk,
    "reset_in_search": case_reset_in_search,
    "illegal_start": case_illegal_start,
    "wrap_lag": case_wrap_lag,
    "phase_glitch": case_phase_glitch,
    "walk_flags": case_walk_flags,
    "backstop": case_backstop,
    "monitor": case_monitor,
    "drift": case_drift,
    "header_release": case_header_release,
}


try:
    import cocotb
except ImportError:
    cocotb = None

if cocotb is not None:
    @cocotb.test()
    async def run_plan(dut):
        """Run the cases that the plan file names, each from its own reset."""
        plan = json.loads(open(os.environ[PLAN_VARIABLE]).read())
        tables = load_tables(plan["tables"])
        results = {}
        for name in plan["cases"]:
            began = time.process_time()
            Harness.unknown_seen = 0
            print(f"case {name} on {os.path.basename(plan['tables'])}", flush=True)
            try:
                result = await CASES[name](dut, tables, plan["options"])
            except (CosimError, Exception) as error:
                result = {"passed": False, "error": f"{type(error).__name__}: {error}",
                          "trace": traceback.format_exc(limit=4)}
            result["unknown_outputs"] = Harness.unknown_seen
            result["cpu_s"] = round(time.process_time() - began, 2)
            print(f"case {name}: {'pass' if result['passed'] else 'MISS'} {json.dumps(result)}", flush=True)
            results[name] = result
            with open(plan["results"], "w") as sink:
                json.dump(results, sink, indent=1)
