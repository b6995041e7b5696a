"""Full start and resumed ring decks"""

import re

import pytest

from havring import fastband, ringnoise, ringtable

STATE = """* Recorded at simulation time: 1.331e-06
.ic v(vhdr) = 0.682709
.ic v(xring.vring) = 0.8215
.ic v(ring_out) = 0.0123
.ic v(xring.xa1.#internal) = 0.5
.ic v(vctrl) = 0.575
.ic v(fine_on0) = 1.2
.ic v(bias_en_src) = 1.2
.ic v(bias_en) = 1.2
.ic v(vdda) = 1.2
"""


def environment(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    return {"vdd": 1.2, "temp": 27.0, "corner": "tt", "header": str(header), "netlist": str(netlist),
            "dir": tmp_path}


def test_state_keeps_circuit_nodes_and_drops_internal_ones(tmp_path):
    print("a wrnodev file at 1.331 us: every node but the device's own")
    (tmp_path / "start.ic").write_text(STATE)
    state = ringtable.read_state(tmp_path / "start.ic", 1.331e-6)
    assert state["vhdr"] == pytest.approx(0.682709)
    assert state["xring.vring"] == pytest.approx(0.8215)
    assert not any("#" in node for node in state)
    assert len(state) == 8


@pytest.mark.parametrize("text, when", [
    (STATE, 1.341e-6),
    (STATE.replace("* Recorded at simulation time: 1.331e-06\n", ""), 1.331e-6),
    (STATE + "garbled line\n", 1.331e-6),
    (STATE.replace("0.8215", "nan-ish"), 1.331e-6),
    ("* Recorded at simulation time: 1.331e-06\n", 1.331e-6),
])
def test_a_state_of_another_time_or_garbled_fails(tmp_path, text, when):
    print("a state recorded at another time, without its time, garbled or empty is refused")
    (tmp_path / "start.ic").write_text(text)
    with pytest.raises(ringtable.RingTableError):
        ringtable.read_state(tmp_path / "start.ic", when)


def test_a_missing_state_fails(tmp_path):
    with pytest.raises(ringtable.RingTableError, match="not written"):
        ringtable.read_state(tmp_path / "none.ic", 1e-6)


def test_resumed_state_leaves_the_driven_nodes_to_their_sources(tmp_path):
    print("supplies, codes, control and the enables' sources are left out; the buffered enables are kept")
    (tmp_path / "start.ic").write_text(STATE + ".ic v(vbias) = 1.2\n.ic v(coarse_on6) = 0\n")
    state = ringtable.read_state(tmp_path / "start.ic", 1.331e-6)
    count = ringtable.write_state(state, tmp_path / "resume.ic")
    lines = (tmp_path / "resume.ic").read_text().splitlines()
    assert count == len(lines) == 4
    assert {re.match(r"\.ic v\(([^)]+)\)=", line).group(1) for line in lines} == \
        {"vhdr", "xring.vring", "ring_out", "bias_en"}


def test_sequence_follows_the_sequencer(monkeypatch):
    print("bias_en at 1 ns, ring_en 34 reference cycles later, hdr_rel RELEASE_CYCLES after ring_en")
    times = ringtable.sequence_times()
    assert times["bias_en"] == pytest.approx(ringtable.EN_TIME)
    assert times["ring_en"] - times["bias_en"] == pytest.approx(34 * 20e-9)
    assert times["hdr_rel"] - times["ring_en"] == pytest.approx(ringtable.RELEASE_CYCLES * 20e-9)
    monkeypatch.setattr(ringtable, "RELEASE_CYCLES", 48)
    assert ringtable.sequence_times()["hdr_rel"] - times["ring_en"] == pytest.approx(48 * 20e-9)


def test_enables_of_a_full_start_hold_the_ring_off_in_the_operating_point():
    print("the sources' DC values hold the bias on and the ring off; the transient raises all three from low")
    lines = ringtable.enable_sources(1.2, "sequence")
    times = ringtable.sequence_times()
    for name, held in (("bias_en", 1.2), ("hdr_rel", 1.2), ("ring_en", 0)):
        source = next(line for line in lines if line.startswith(f"v{name} "))
        found = re.fullmatch(rf"v{name} {name}_src 0 dc (\S+) pwl\(0 0 (\S+) 0 (\S+) 1\.2\)", source)
        assert found, source
        assert float(found.group(1)) == held
        assert float(found.group(2)) == pytest.approx(times[name])
        assert f"x{name}buf {name} {name}_src vddd 0 sg13g2_buf_1" in lines


@pytest.mark.parametrize("mode, levels", [("running", (1.2, 1.2, 1.2)), ("held", (1.2, 1.2, 0))])
def test_enables_of_resumed_and_held_decks(mode, levels):
    lines = ringtable.enable_sources(1.2, mode)
    for name, level in zip(("bias_en", "hdr_rel", "ring_en"), levels):
        assert f"v{name} {name}_src 0 {level}" in lines


def test_an_unknown_enable_mode_fails():
    with pytest.raises(ringtable.RingTableError):
        ringtable.enable_sources(1.2, "cold")


def test_fixture_passes_hdr_rel_to_the_bias(tmp_path):
    deck = ringtable.fixture(environment(tmp_path), "title", (16e-15, 10e-15))
    assert "xbias vdda 0 bias_en hdr_rel ibp ibn vhdr vlo vtl vmid vth vhi bias" in deck.splitlines()


class Started:
    vhdr = 0.68

    def __init__(self, state):
        self.state = state


def test_resumed_run_includes_the_state_and_starts_nothing(tmp_path, monkeypatch):
    print("a table run resumes from the state with every enable high and no operating point of its own")
    env = environment(tmp_path)
    decks = {}

    def fake_run(text, folder, name):
        decks[name] = text
        raise ringtable.RingTableError("stop here")

    monkeypatch.setattr(ringtable.spice, "run", fake_run)
    with pytest.raises(ringtable.RingTableError, match="stop here"):
        ringtable.run(env, [(0, 0.40), (0, 0.50)], "grid_0", lambda band, vctrl: 1e-9, (16e-15, 10e-15),
                      start=Started(tmp_path / "grid_state.ic"))
    deck = decks["grid_0"].splitlines()
    assert f".include {tmp_path / 'grid_state.ic'}" in deck
    assert "op" not in deck
    assert "vring_en ring_en_src 0 1.2" in deck
    assert "vhdr_rel hdr_rel_src 0 1.2" in deck
    assert not any(line.startswith("vring_en") and "pwl" in line for line in deck)
    tran = next(line for line in deck if line.startswith("tran "))
    assert tran.split()[1] == tran.split()[4] == f"{ringtable.STEP:.4e}"


def test_a_run_without_a_start_fails(tmp_path):
    with pytest.raises(ringtable.RingTableError, match="no full start"):
        ringtable.run(environment(tmp_path), [(0, 0.4)], "grid_0", lambda band, vctrl: 1e-9, (16e-15, 10e-15))


def test_schedule_of_a_resumed_run_waits_for_the_step_from_the_start():
    schedule = ringtable.Schedule([(0, 0.40)], lambda band, vctrl: 1e-9, cycles=ringtable.CHECK_CYCLES)
    (begin, stop), = schedule.windows
    assert begin == pytest.approx(ringtable.RESUME_SETTLE)
    assert stop - begin == pytest.approx((ringtable.CHECK_CYCLES + 1) * 1e-9)


def test_kick_deck_resumes_with_the_bias_on_its_own_supply(tmp_path):
    deck = ringnoise.kick_deck(environment(tmp_path), 9, 0.55, (16e-15, 10e-15), "kicks", tmp_path / "ring_state.ic")
    lines = deck.splitlines()
    assert "xbias vbias 0 bias_en hdr_rel ibp ibn vhdr vlo vtl vmid vth vhi bias" in lines
    assert f".include {tmp_path / 'ring_state.ic'}" in lines
    assert "vring_en ring_en_src 0 1.2" in lines


def test_fast_band_deck_resumes_from_the_state(tmp_path):
    plan = fastband.Plan([0.4], [0.6e-9])
    assert plan.start == pytest.approx(ringtable.RESUME_SETTLE)
    deck = fastband.deck(environment(tmp_path), plan, {"fb": 1e-15, "div8": 1e-15, "ph": 1e-15}, "fast",
                         tmp_path / "grid_state.ic")
    assert f".include {tmp_path / 'grid_state.ic'}" in deck.splitlines()


def test_a_later_stretch_of_the_sequence_holds_the_past_edges_high():
    print("a stretch resumed 2 ns before ring_en: bias_en already high, ring_en at 2 ns, hdr_rel 640 ns later")
    times = ringtable.sequence_times()
    since = times["ring_en"] - 2e-9
    lines = ringtable.enable_sources(1.2, "sequence", since)
    assert "vbias_en bias_en_src 0 dc 1.2 pwl(0 1.2)" in lines
    ring_en = next(line for line in lines if line.startswith("vring_en "))
    hdr_rel = next(line for line in lines if line.startswith("vhdr_rel "))
    assert float(ring_en.split()[7]) == pytest.approx(2e-9)
    assert float(hdr_rel.split()[7]) == pytest.approx(2e-9 + ringtable.RELEASE_CYCLES * 20e-9)


def test_wrnodev_files_are_named_in_lower_case():
    print("ngspice writes wrnodev's file in lower case, so a start at 1.14 V or -40 C must look for that name")
    assert ringtable.snapshot("grid_1.1400V_bias") == "grid_1.1400v_bias_nodes.ic"
    assert ringtable.snapshot("ring_-40C_start") == "ring_-40c_start_nodes.ic"


def loop_source(deck, name):
    found = re.search(rf"^v{name} {name}_src 0 pwl\((.*)\)$", deck, re.M)
    assert found, name
    return [float(value) for value in found.group(1).split()]


def test_loop_deck_starts_in_the_sequencers_order(tmp_path):
    from havring.loop_bench import PORTS, loop_deck
    print("hdr_rel follows bias_en on the analog part, and a fresh deck raises bias_en, ring_en and hdr_rel in turn")
    assert PORTS.index("hdr_rel") == PORTS.index("bias_en") + 1
    env = environment(tmp_path)
    deck = loop_deck(env, band=9, code=13, vctrl0=0.55, ref_first=1e-3, pump_on=1e-3, stop=None, step=20e-12)
    times = ringtable.sequence_times()
    for name in ("bias_en", "ring_en", "hdr_rel"):
        wave = loop_source(deck, name)
        assert wave[1] == 0 and wave[2] == pytest.approx(times[name]) and wave[-1] == pytest.approx(1.2)
    ports = next(line for line in deck.splitlines() if line.startswith("xtop ")).split()[1:-1]
    assert ports[PORTS.index("hdr_rel")] == "hdr_rel"


def test_loop_deck_resumes_the_start_after_the_bias(tmp_path):
    from havring.loop_bench import loop_deck
    print("the ring stretch resumed 2 ns before ring_en: bias_en held high, ring_en at 2 ns, hdr_rel 640 ns later")
    times = ringtable.sequence_times()
    since = times["ring_en"] - 2e-9
    deck = loop_deck(environment(tmp_path), band=9, code=13, vctrl0=0.55, ref_first=1e-3, pump_on=1e-3, stop=None,
                     step=20e-12, resume="bias_resume.ic", since=since)
    assert ".include bias_resume.ic" in deck
    assert loop_source(deck, "bias_en")[1] == pytest.approx(1.2)
    assert loop_source(deck, "ring_en")[2] == pytest.approx(2e-9)
    assert loop_source(deck, "hdr_rel")[2] == pytest.approx(times["hdr_rel"] - since)
    held = loop_deck(environment(tmp_path), band=9, code=13, vctrl0=0.55, ref_first=1e-3, pump_on=None, stop=None,
                     step=20e-12, resume="resume.ic")
    for name in ("bias_en", "ring_en", "hdr_rel"):
        assert loop_source(held, name)[1] == pytest.approx(1.2)
