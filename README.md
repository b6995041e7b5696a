# havring

havring is an integer-N ring PLL hard macro in IHP SG13G2 that clocks the core and bus of a system on chip. It multiplies a 50 MHz reference by N = 16 to 20 to give 800 MHz to 1.0 GHz in 50 MHz steps, from sg13_lv devices at 1.2 V ±5% over -40 to 125 °C. Its oscillator is a twin ring: two identical three-stage rings joined by a merging NAND, loaded by switched MIM capacitors between the rings whose off state all but vanishes. Thirty-two bands are set by the switches, and an analog-gated load in each stage, driven by the loop filter, closes the loop. That load is four slices of staggered switches rather than the single cell that the specification names, because one cell cannot hold the gain window in every band (see the design notes, Gain window with one analog cell, and `signoff/pending`). The logic picks the band by a walk and a binary search, trims the pump from the band's own measured slope, gates the output until lock and watches lock and frequency.

```
 ref_clk ─┬─► PFD ─up/dn─► pump ──► filter ──vctrl──┬─► twin ring ──► driver ──► clk_out (0.5 pF)
          │    ▲  │  faster/slower ▲ preset_sel  vc1 │    ▲ band       │ out_en │
          │    │  └─► phase window ─► err1, err2     │    │            │        │
          │    └─ fb ◄── MMD ÷N ◄──┼─────────────────┼────┼────────────┘ mon_tap└─► ÷8 prescaler ─► div8, ph[3:0]
          │         n_sel[3:0]     │ vlo vmid vhi    └─► window comparators (on vc1) ─► vc_high, vc_low
 bias ────┴─► pump mirrors, ring header, reference taps
 logic (ref_clk): sequencer, walk and search, slope trim, lock detector, backstop, monitor, APB
```

Raising vctrl switches in load and slows the ring, so the oscillator gain is negative. The detector's up (feedback late) therefore drives the pump's sink, and the pump's inputs are named by their effect, `faster` and `slower`.

To integrate the macro, you need `doc/datasheet.rst`. It gives the operating conditions, the ports, the pins between the analog part and the logic, the registers, the power-up sequence, the procedures that software follows for lock, relock, a change of N, the backstop and the frequency monitor, the performance and the limitations of this release.

## Results

The tables give the rows of the specification from run (G): `.ci/run` on a clean clone of commit 72d83ac, with an empty home folder, which ended SIGNOFF OPEN for `signoff/havring.toml` and SIGNOFF PASS for `signoff/twinring.toml` and `signoff/ring_hot.toml` after 71 minutes of wall time on 8 cores. The clone had no shared folder beside it, so signoff's comparison with the locked limits read N/A in that run. `scripts/results_table.py` prints the tables from that run's logs. The twin ring is drawn, and every ring, model and spur figure comes from its Magic extraction (capacitance only), with the other blocks as schematics with their estimated junction, wire and bottom-plate loads. The Source column names the netlist and the bench behind each row. The model rows come from the loop model, which is fed by block tables that the `model` bench measures on the extracted ring and the schematics at the same corner. signoff's own report calls these rows "on the schematic", because the other blocks are schematics, while the ring's netlist in them is the extracted one.

The loop bench gave no figure in run (G). At tt and ff_cold it ran out its 45 minutes under CI's own load, with its settling runs near lock, and at ss_hot its first start deck found no operating point and the bench stopped, so its rows read "not finished" and stand in `signoff/pending` (lock_tt).

| Row | Source | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| f_high, band 0 at the corner's vtl (MHz) | Extracted layout, ring bench | ≥ 1000 | 1606 | 1373 | 1995 |
| f_low, band 31 at the corner's vth (MHz) | Extracted layout, ring bench | ≤ 800 | 493 | 403 | 667 |
| band_overlap (% of a band's fine range) | Extracted layout, ring bench | ≥ 25 | 68.0 | 64.4 | 68.5 |
| monotonic, least band step at vmid (%) | Extracted layout, ring bench | ≥ 0.5 | 1.65 | 1.69 | 1.57 |
| analog_worth (unit loads) | Extracted layout, ring bench | ≥ 1.5 | 3.53 | 3.33 | 3.61 |
| kvco_low, least gain over vtl to vth against vmid | Extracted layout, ring bench | ≥ 0.76 | 0.772 | 0.815 | 0.706 |
| kvco_high, greatest gain against vmid | Extracted layout, ring bench | ≤ 1.3 | 1.222 | 1.137 | 1.231 |
| unit_cap, C_u / (2 C_in/31 + C_j) | Schematic cells, ring bench | ≥ 1.0 | 3.73 | 4.19 | 3.26 |
| C_u, unit MIM (fF) | Schematic cells, ring bench |  | 4.87 | 5.34 | 4.41 |
| C_in, stage input (fF) | Schematic cells, ring bench |  | 15.18 | 14.42 | 16.03 |
| C_j, unit switch junction (fF) | Schematic cells, ring bench |  | 0.329 | 0.343 | 0.318 |
| fixed load on a stage node (fF) | Extracted layout, ring bench |  | 25.4 | 25.2 | 25.5 |
| twin_pull (row at tt) | Extracted layout, ring bench | 0.25 to 0.75 | 0.476 | 0.477 | 0.484 |
| span, band 0 over band 31 at vmid (stretch) | Extracted layout, ring bench |  | 2.95 | 3.12 | 2.71 |
| f_mid, band 15 at vmid (MHz, stretch) | Extracted layout, ring bench |  | 746 | 614 | 990 |
| supply_pushing, band 15 at vmid (%/V, own row) | Extracted layout, ring bench | -25 to 25 | 3.1 | 7.7 | 4.6 |
| header_headroom, least drop across the header (V, own row) | Extracted layout, ring bench | ≥ 0.15 | 0.317 | 0.253 | 0.381 |
| band 0's fastest point, fast-band run (MHz) | Extracted layout with schematic neighbours, ring bench |  | 1682 | 1419 | 2123 |
| header drop in the fast-band run (V) | Extracted layout with schematic neighbours, ring bench |  | 0.386 | 0.318 | 0.451 |
| fast_divider, N = 16, 19, 20 exact there (own row) | Schematic on the extracted ring, ring bench | 1 | 1 | 1 | 1 |
| fast_prescaler, div8 and Johnson count there (own row) | Schematic on the extracted ring, ring bench | 1 | 1 | 1 | 1 |
| fast_driver, clk_out there (own row) | Schematic on the extracted ring, ring bench | 1 | 1 | 1 | 1 |
| drawn_ratio, band 0 drawn over bare schematic (own row) | Extracted layout over schematic, drawn bench | ≥ 0.8 | 0.851 | 0.837 | 0.869 |
| band 0 at vmid, drawn (MHz) | Extracted layout, drawn bench |  | 1493 | 1282 | 1864 |
| band 0 at vmid, bare schematic (MHz) | Schematic, drawn bench |  | 1753 | 1532 | 2146 |
| lock_time, from reset, walk included (µs) | Model, model bench | ≤ 20 | 17.96 | 17.74 | 18.16 |
| bw_low, least bandwidth over the bands in use (MHz) | Model, model bench | ≥ 1.5 | 1.81 | 2.08 | 2.10 |
| bw_high, greatest bandwidth (MHz) | Model, model bench | ≤ 3.5 | 2.42 | 2.57 | 2.43 |
| peaking (dB) | Model, model bench | ≤ 2 | 1.20 | 0.94 | 1.27 |
| monitor error at N = 16 and 20 (%) | Model, model bench | ≤ 0.1 | 0.000 | 0.000 | 0.000 |
| drift_hold (1 held) | Model, model bench | 1 | 1 | 1 | 1 |
| clk_out overspeed with out_en high (%, own row) | Model, model bench | ≤ 1 | 0.79 | 0.84 | 0.82 |
| divider errors at N = 16 to 20 | Schematic, model bench | 0 | 0 | 0 | 0 |
| prescaler_recovery, worst of 16 starts (cycles) | Schematic, model bench | ≤ 8 | 5 | 5 | 5 |
| lock_tt and lock_all (1 held) | Schematic with the extracted ring, loop bench | 1 | not finished | not finished | not finished |
| static_phase (ps) | Schematic with a fitted ring, loop bench | ≤ 100 | not finished | not finished | not finished |
| power, vdda and vddd at 1.0 GHz (mW) | Schematic with the extracted ring, loop bench | ≤ 14 at tt | not finished | not finished | not finished |
| duty at clk_out (%) | Schematic with the extracted ring, loop bench | 40 to 60 | not finished | not finished | not finished |
| model_match, model against the transistor run's 0.5 ns step (%) | Model against schematic with the extracted ring, loop bench | ≤ 20 | not finished | not finished | not finished |
| model_match_settling, model against the settling run's 2 ns step (%, own row) | Model against schematic with a fitted ring, loop bench | ≤ 20 | not finished | not finished | not finished |
| band in the loop | Model on the extracted layout, loop bench |  | not finished | not finished | not finished |
| pump code in the loop | Model on the extracted layout, loop bench |  | not finished | not finished | not finished |
| spur, reference spur (dBc, row at ss_hot) | Schematic with the extracted ring's gain, spur bench | ≤ -33 | -73.3 | -71.2 | -71.5 |
| pump_match, source against sink over 0.40 to 0.75 V (%) | Schematic, spur bench | ≤ 5 | 2.66 | 3.10 | 2.95 |
| pump_step_min_faster (LSB, own row) | Schematic, pump bench | ≥ 0.5 | 0.989 | 0.989 | 0.989 |
| pump_step_max_faster (LSB, own row) | Schematic, pump bench | ≤ 1.5 | 1.009 | 1.013 | 1.007 |
| pump_step_min_slower (LSB, own row) | Schematic, pump bench | ≥ 0.5 | 0.978 | 0.909 | 0.988 |
| pump_step_max_slower (LSB, own row) | Schematic, pump bench | ≤ 1.5 | 1.022 | 1.045 | 1.014 |
| pump_monotonic, codes 1 to 63 (own row) | Schematic, pump bench | 1 | 1 | 1 | 1 |
| detector and pump offset, no mismatch (ps) | Schematic, spur bench |  | 15.3 | 37.2 | 22.6 |
| err1 with fb late (ns, own row) | Schematic, phwin deck | 0.7 to 1.3 | 0.950 | 1.157 | 0.735 |
| err1 with fb early (ns, own row) | Schematic, phwin deck | 0.7 to 1.3 | 1.000 | 1.233 | 0.784 |
| err2 with fb late (ns, own row) | Schematic, phwin deck | 1.5 to 2.5 | 1.888 | 2.327 | 1.522 |
| err2 with fb early (ns, own row) | Schematic, phwin deck | 1.5 to 2.5 | 1.953 | 2.404 | 1.514 |
| CPU time, ring bench (s) | Run log |  | 1168 | 1091 | 1331 |
| CPU time, model bench (s) | Run log |  | 2399 | 1925 | 2102 |
| CPU time, loop bench (s) | Run log |  | not finished | not finished | not finished |
| CPU time, spur bench (s) | Run log |  | 1118 | 1009 | 1189 |

The ring runs fastest at fast transistors and 125 °C, so `signoff/ring_hot.toml` holds the slowest band there, with bcs passives, at both ends of the supply (ff_hot_low at 1.14 V, ff_hot_high at 1.26 V).

| Row | Source | Limit | ff_hot_low | ff_hot_high |
|---|---|---|---|---|
| f_low, band 31 at the point's vth (MHz) | Extracted layout, ring bench | ≤ 800 | 768.4 | 763.4 |
| band 31 at the point's vhi (MHz) | Extracted layout, ring bench |  | 758.9 | 756.7 |
| CPU time, ring bench (s) | Run log |  | 352 | 349 |

The random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The model bench takes it at the lock point of 1.0 GHz at each corner from the extracted ring's impulse sensitivity, each ring device's own `.noise` and the other blocks' `.noise` runs, through the loop model's transfers (design notes, Jitter estimate, Ring noise device by device and Header gate filter). `doc/phase_noise.png` shows the phase noise by source at the worst corner, ss_hot (run (G)).

| Row | Source | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| jitter, 10 kHz to 25 MHz at 1.0 GHz (ps rms) | Model with .noise and the extracted ring's ISF, model bench (estimate) | ≤ 12 | 7.36 | 7.80 | 6.04 |
| ring devices (ps) | Model with .noise and the extracted ring's ISF, model bench (estimate) |  | 3.61 | 4.29 | 2.99 |
| ring devices, stage NMOS (ps) | Model with .noise and the extracted ring's ISF, model bench (estimate) |  | 1.28 | 1.68 | 1.04 |
| ring devices, stage PMOS (ps) | Model with .noise and the extracted ring's ISF, model bench (estimate) |  | 2.21 | 2.59 | 1.73 |
| ring devices, merging NAND (ps) | Model with .noise and the extracted ring's ISF, model bench (estimate) |  | 2.40 | 2.80 | 2.13 |
| ring devices, analog slices (ps) | Model with .noise and the extracted ring's ISF, model bench (estimate) |  | 0.66 | 0.80 | 0.42 |
| ring devices, band switches (ps) | Model with .noise and the extracted ring's ISF, model bench (estimate) |  | 0.53 | 0.62 | 0.43 |
| header and bias (ps) | Model with .noise and the extracted ring's ISF, model bench (estimate) |  | 6.22 | 6.18 | 5.14 |
| filter and control node (ps) | Model with .noise and the extracted ring's ISF, model bench (estimate) |  | 1.12 | 1.54 | 0.65 |
| pump (ps) | Model with .noise and the extracted ring's ISF, model bench (estimate) |  | 1.103 | 1.352 | 0.798 |
| divider (ps) | Model with .noise and the extracted ring's ISF, model bench (estimate) |  | 0.086 | 0.143 | 0.057 |
| detector (ps) | Model with .noise and the extracted ring's ISF, model bench (estimate) |  | 0.073 | 0.122 | 0.048 |

The logic's rows come from the benches that no corner bears on: the logic bench (RTL in Icarus against the model) and the flow bench (the routed logic, timed at the flow's slow and fast corners with a 5% derate, its power at the typical corner).

| Row | Source | Limit | Figure |
|---|---|---|---|
| logic bench, failed cases | RTL in Icarus, logic bench | 0 | 0 |
| out-of-band target flagged (1 raised) | RTL in Icarus, logic bench | 1 | 1 |
| unknown outputs after reset | RTL in Icarus, logic bench | 0 | 0 |
| cells after synthesis | Yosys, logic bench |  | 5352 |
| route_violations | Routed logic, flow bench | 0 | 0 |
| setup_slack, worst of slow and fast (ns) | Routed logic, flow bench | ≥ 0 | 0.433 |
| hold_slack, worst of slow and fast (ns) | Routed logic, flow bench | ≥ 0 | 0.092 |
| logic_power at the typical corner (mW) | Routed logic, flow bench | ≤ 1.5 | 1.487 |
| wrap counter lag, slow corner (ns, own row) | Routed logic, flow bench | ≤ 2.84 | 0.916 |
| wrap counter lag, fast corner (ns, own row) | Routed logic, flow bench | ≤ 1.94 | 0.384 |
| CPU time, logic bench (s) | Run log |  | 67 |
| CPU time, flow bench (s) | Run log |  | 808 |

The five fixed-seed mismatch samples at tt give a least overlap of 67.3 to 68.8% and a least band step of 1.62 to 1.64% (ring bench), and detector and pump offsets of 17.2, 18.3, 20.2, 12.2 and 24.8 ps (spur bench, pump_offset_mismatch, at most 100). The spur row is judged at ss_hot, and its stretch row (at most -36 dBc) is met there, as is jitter_stretch (at most 9 ps) at every corner. The bandwidth bench, which carries bw_low_tt for the planted pump fault, gave the model bench's 1.813 MHz at tt. Four of the five planted faults were caught. The fault that halves bit 4 of the pump's DAC was not, because the codes in use at tt do not use that bit, and it stands in `signoff/pending` as a listed miss. The bench runs of (G) took 367 minutes of one thread together (38 runs, faults, the twin ring's drawn bench and `signoff/ring_hot.toml` included, besides the loop bench and the deck runs, which print no CPU figure), the macro's spec check 65 minutes of wall time and its faults 5.5 minutes. That is over the 60 minutes and about 200 minutes of one thread that CI aims at, which `signoff/pending` lists (ci_cpu_time).

One row is missed among those measured: kvco_low at ff_cold (0.706), in bands 0 and 1, which run near 2 GHz far above the bands in use there. `signoff/pending` lists every row and part that is open, with its figure and reason.

## Using the project

You need the machine's `signoff` command (the project's sign-off, `signoff help`), ngspice 45, and the IHP SG13G2 PDK under `$PDK_ROOT`. Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make loop` | Installs the Python packages, then runs the main job at the typical corner: the loop bench, which settles the loop from a 2 ns step and checks ten cycles on transistors from a settled ring (`signoff sim signoff/havring.toml loop --corner tt`) |
| `make test` | Installs the Python packages, draws the twin ring, runs the unit tests (pytest) and the whole sign-off of the three configurations (`signoff run` on `signoff/havring.toml`, `signoff/twinring.toml` and `signoff/ring_hot.toml`) |

`make model`, `make logic`, `make flow`, `make ring`, `make bench BENCH=cp` and `CORNER=ss_hot` run one bench at one corner while you design, and `make whole_loop CORNER=tt` runs the whole transistor loop from the 2 ns step (37 to 49 minutes of one thread, outside CI). `make layout` draws the twin ring into `build/layout/twinring.gds` with `layout/twinring.py`, which needs the klayout module of `PYTHON_EXE` (default `/opt/eda/bin/python3`), and `make layout_picture` redraws `doc/layout.png`. `make plots` draws the tuning curves, the lock transient and the phase noise by source from the last sign-off run's ring, loop and model benches. Every batch ngspice deck of the command benches ends its log with its own CPU time, and `python3 scripts/deck_cpu.py FOLDER` lists the decks of one run folder in the order they ran (Design notes, Model bench CPU time). `scripts/loop_by_hand.sh` runs the loop bench outside signoff at the typical corner with behavioural stand-ins (in `model/spice/`) for any blocks named on its command line.

## Blocks

Each block is one hand-written SPICE subcircuit in `analog/`, with its bench in `bench/`. Sizes carry their reasons beside the devices.

| Block | File | Ports |
|---|---|---|
| Bias | `bias.sp` | vdda vssa bias_en hdr_rel ibp ibn vhdr vlo vtl vmid vth vhi |
| Phase detector | `pfd.sp` | ref fb up upb dn dnb vddd vssd |
| Charge pump | `cp.sp` | faster slower icp_trim0..5 pump_en ibp ibn out vdda vssa |
| Loop filter | `lpf.sp` | vctrl vc1 preset preset_sel0 preset_sel1 vlo vmid vhi vdda vssa |
| Window comparators | `vwin.sp` | vc1 vtl vth ref vc_high vc_low vdda vssa |
| Phase window | `phwin.sp` | ref fb up dn err1 err2 vddd vssd |
| Twin ring | `twinring.sp`, `ring_stage.sp`, `ring_load.sp`, `ring_mnand.sp` | vctrl fine_on0..2 coarse_on0..6 ring_en vhdr out vdda vssa |
| Divider | `mmd.sp`, `tspc23.sp` | in n_sel0..3 mmd_rst fb vddd vssd |
| Prescaler | `div8.sp` | in ph0..3 div8 vddd vssd |
| Output driver | `drv.sp` | in out_en out mmd_tap mon_tap vddd vssd |

The twin ring is the one drawn block. `layout/twinring.py` places its two rings mirrored about one column of load cells, with the transistors of both rings between the two stages' cells and the header with its decoupling at the ends. `signoff/twinring.toml` (kind analog) checks it with the kit's KLayout DRC deck, Magic and netgen LVS and Magic's capacitance extraction, and from then on every bench of `signoff/havring.toml` simulates the extracted ring in place of its schematic. The sign-off corners pair fast transistors with -40 °C alone, while the ring runs fastest at fast transistors and heat, so `signoff/ring_hot.toml` holds f_low (row f_low_hot) at ff, 125 °C and bcs passives, at 1.14 V and at 1.26 V.

`analog/havring_analog.sp` joins them into the macro's analog part, which the loop bench includes. The loop filter has a vdda pin, because its preset transmission gates need inverted gate drive, and a vc1 pin, the top plate of C1, which the window comparators watch.

The logic is synthesisable SystemVerilog in `logic/`, one module a function, with `logic/synth.tcl` for Yosys onto sg13g2_stdcell and `flow/` for the stock OpenROAD flow. `doc/logic.rst` gives its sequence and registers.

## Benches

| Bench | Kind | What it does |
|---|---|---|
| `ring` | command, `havring/ring_bench.py` | Sweeps the twin ring over its 32 bands at seven control voltages with the loop's own loads, bias and 20 ps step (`havring/ringtable.py`). Every ring deck resumes from one start of the ring a corner in the sequencer's order, bias_en, ring_en and then hdr_rel, and the own row resume_match holds the resumed ring's period within 0.01% of the start's (design notes, Full start in the power-up order). f_high is band 0 at the corner's vtl, f_low band 31 at its vth, and the gain window runs from vtl to vth, all at the taps' own voltages at the corner's supply. A mismatch sample measures only the overlap and the band steps, and with `--slowest` (in `signoff/ring_hot.toml`) the bench measures band 31 at the bias block's five taps alone. |
| `model` | command, `havring/model_bench.py` | Measures every block at the corner through its real neighbours (`havring/blocks.py`: the ring at the corner's temperature and at -40 and 125 °C, supply pushing, the ring's jump across a 5% supply step each way with the header gate filter in and the filter's settling after it, taps, filter, pump, divider at N = 16 to 20, detector, prescaler from its 16 start states, comparators, phase window), then gives the bandwidth and peaking of every band at its own lock voltage from the loop's small-signal response (`model/response.py`) and runs the logic in Icarus under cocotb against the edge-by-edge model (`model/loop.py`) for lock time, the monitor and the drift case. At the lock point of 1.0 GHz it then estimates the random jitter: the ring's impulse sensitivity from charge kicks on each stage node and on its rail, and each of its devices' own `.noise` at frozen bias points, a PMOS through its node's sensitivity less the rail's (`havring/ringnoise.py`), the header, pump, control node, divider and detector from `.noise` (`havring/loopnoise.py`), each taken through the loop's transfers and integrated from 10 kHz to 25 MHz (`model/jitter.py`). |
| `loop` | command, the same script with `--loop` | Measures the ring in the band that the search picks and the blocks that the step needs, and then runs three parts side by side: the model's 2 ns and 0.5 ns steps with fb early, a settling run from the 2 ns step with the detector, phase window, pump, filter, comparators and bias on transistors and the ring and divider behavioural (fitted to the ring measured in that band), and the whole analog part on transistors with the pump and reference off at the table's lock point, started in the sequencer's order (bias_en, ring_en, hdr_rel) and run 200 ns past that on the fine step, so that the ring and bias settle. From that settled state (kept by ngspice's `wrnodev`) a last run places the reference 0.5 ns behind a feedback edge, turns the pump on after that reference edge, and runs ten more reference cycles. |
| `bandwidth` | command, the same script with `--bandwidth`, at tt alone | Measures the ring table, the filter and the pump exactly as the model bench does at the corner, and gives the bandwidth and peaking of every band from the loop's small-signal response. It carries the own row bw_low_tt, so that the planted pump fault reruns a bench of about 2 minutes rather than the whole model bench. |
| `flow` | command, no corners, `havring/flow_bench.py` | Runs the logic through the stock OpenROAD flow for sg13g2_stdcell (`flow/config.mk`, `flow/constraint.sdc`), then times the routed design at the flow's slow and fast corners with a 5% derate, reads the wrap counter's lag behind the Johnson phase and the logic's power at the typical corner (`flow/report.tcl`). |
| `logic` | command, no corners, `havring/logic_bench.py` | Synthesises the logic (no latch, cell count) and runs its cocotb cases on the committed tables in `tests/cases/` (made by `tests/cases/make_tables.py`). |
| `spur` | command, `havring/spur_bench.py` | Measures the ring's gain at the band and control voltage that lock 1.0 GHz, locks the real detector, pump and filter to a reference with the ring and divider behavioural at that gain, and gives the reference spur from the control voltage's ripple at the first three reference harmonics (`havring/spur.py`). It also gives the pump's source against sink current over 0.40 to 0.75 V at every code from 8 to 63 (the model bench of run (G) chose codes 11 to 20 over N = 16 to 20 at the three corners), and the phase offset at which detector and pump deliver no net charge, which the five mismatch samples judge. |
| `pump` | command, `havring/pump_bench.py` | Holds vctrl at 0.40 to 0.75 V and steps the pump's trim code from 1 to 63 inside each DC sweep, with the bias block and the detector driving the pump as in the macro, and gives the least and largest step of the faster and slower currents from one code to the next in LSB, and whether both rise with every code. |
| `drawn` | command in `signoff/twinring.toml`, `havring/drawn_bench.py` | Band 0 at vmid on the extracted ring and on its bare schematic, each biased by the real bias block and loaded by the real driver, and their ratio. |
| `phwin` | deck, `bench/phwin.sp` | The phase window's four thresholds, driven by the real detector and the running divider and loaded by the real pump. |
| `pfd`, `cp`, `pfdcp`, `lpf`, `vwin`, `mmd`, `div8`, `drv` | decks in `bench/` | Block benches, each driven and loaded by its real neighbours, run by hand while designing. |
| `bias` | deck, `bench/bias.sp` | Besides the block's currents, taps and start, runs the twin ring's schematic on the header in the macro's start order and gives the header's current at the filter's release against its settled value (own row header_release). |
| `pushing`, `bandstep` | decks, `bench/pushing.sp`, `bench/bandstep.sp` | The twin ring's frequency across a 5% vdda step both ways, and the header's current across a band step, with the header's gate filter in, run by hand. |

The whole transistor loop with the phase window in the deck runs at about 26 ms of one thread a 20 ps step and needs about 35 minutes a corner to settle the step, over the specification's 30, so the loop bench takes the specification's two-run form, and each loop figure names its run. Lock and the static phase error come from the settling run, and the count, the correction's sign, power and duty from the transistor run. The static_phase figure is the mean offset over the 20 reference cycles at which the lock rule first holds after the 2 ns step, so at ss_hot its 50.2 ps of run (E) still holds the step's slow tail and the effect of the behavioural feedback edge (design notes, Static phase of the settling run at ss_hot). `make whole_loop CORNER=tt` runs the whole transistor loop at one corner outside CI, from the 2 ns step placed behind a feedback edge of the settled ring's saved state as in the loop bench's transistor run, and it gave 8.0, 7.6 and 12.0 ps at tt, ss_hot and ff_cold at its own first lock, with the model within 7.5, 19.9 and 6.3% of it over the edges from the step to lock (design notes, Whole transistor loop). Lock is held when, over the last 20 reference cycles of the settling run, every feedback edge lies within 150 ps of its own reference edge with as many feedback as reference edges, the offsets vary by less than 10 ps and the ring runs within 100 ppm of 20 times the reference, and when the transistor run shows 20 ring cycles between successive feedback edges and an error that moves toward zero. model_match compares the model's 0.5 ns step with the transistor run at the ten reference edges from the first that the pump acts on, as sqrt(Σd²/Σe²), with d the model's phase error less the transistors' and e the transistors'. A loop gain 1.5 times the truth gives about 28% and one 1.1 times gives about 7% over those ten edges (`tests/test_loopmeasure.py`), and a model run on the tt tables of run (C) changes them by under one percentage point from 10 to 60 edges, so ten are enough. model_match_settling is the same figure against the settling run over its whole record.

The measurements live in `havring/measure.py`, `havring/tuning.py`, `havring/loopmeasure.py` and `havring/blocks.py`, and the loop response's bandwidth and peaking in `model/measure.py`, with their tests in `tests/`. Nothing under `model/` imports from `havring/`.

## Documents

- `doc/datasheet.rst`: the integration guide, with the operating conditions, ports, registers, power-up sequence, software procedures, performance and limitations.
- `doc/design_review.rst`: the faults found in the plan and what covers each.
- `doc/design_notes.rst`: design failures met while building, with cause and fix.
- `doc/corner_crossings.rst`: the block benches, and the ring and loop benches on the extracted ring, at the crossings of the supply, temperature and passive ranges.
- `doc/logic.rst`: the logic's power-up sequence, rules and registers.
- `doc/tuning_curves.png`, `doc/lock_transient.png` and `doc/phase_noise.png`: drawn by `scripts/plot_tuning.py`, `scripts/plot_lock.py` and `scripts/plot_phase_noise.py` (`make plots`): the tuning curves from the ring bench at tt and the phase noise from the model bench's jitter estimate at its worst corner (ss_hot), both of run (G) on the extracted ring, and the lock transient from the loop bench's settling run at tt of run (E), on the ring before its header filter and enlarged bank unit, because the loop bench gave no figure in run (G).
- `doc/layout.png`: the twin ring's layout, drawn by `scripts/plot_layout.py` (`make layout_picture`).

## Continuous integration

`.ci/run` installs what it uses, runs `make test` with an empty home folder, prints each bench's CPU time and `signoff/pending`, and fails on SIGNOFF FAIL or ERROR of any configuration. The twin ring's configuration and `signoff/ring_hot.toml` run beside the macro's, and their logs are printed once all have ended. The five planted faults are patches in `tests/faults/`, each applied to a copy by the sign-off: bit 3 of the pump's DAC drawn with bit 2's fingers, which every trim code in use at the typical corner sets, aimed at the model's bandwidth there (own row bw_low_tt on the bandwidth bench, because the specification wants one circuit fault to move a row of the model and that bench reruns in a few minutes); bit 4 of the same DAC halved, aimed at the same row, which the codes in use do not set, so that it stands in `signoff/pending` as a listed miss, while the pump bench's pump_monotonic shows it at every corner; a sink cell of the pump drawn short, which the spur bench's offset samples catch; the logic's err2 mask dropped, which the logic bench catches; and in the layout a switch gate left off its band line, which LVS catches.
