# havring

havring is an integer-N ring PLL hard macro in IHP SG13G2 that clocks the core and bus of a system on chip. It multiplies a 50 MHz reference by N = 16 to 20 to give 800 MHz to 1.0 GHz in 50 MHz steps, from sg13_lv devices at 1.2 V ±5% over -40 to 125 °C. Its oscillator is a twin ring: two identical three-stage rings joined by a merging NAND, loaded by switched MIM capacitors between the rings whose off state all but vanishes. Thirty-two bands are set by the switches, and an analog-gated load in each stage, driven by the loop filter, closes the loop. That load is four slices of staggered switches rather than the single cell that the specification names, because one cell cannot hold the gain window in every band (see `doc/design_notes.rst` and `signoff/pending`). The logic picks the band by a walk and a binary search, trims the pump from the band's own measured slope, gates the output until lock and watches lock and frequency.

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

A sign-off run with `--release`, (B), on a clean clone of commit 93c546f ended SIGNOFF FAIL for `signoff/havring.toml`, as a release run must while rows stand open. In it the new rows read as follows. The jitter is an estimate, because ngspice has no periodic noise analysis: 47.3 ps at ff_cold (model bench), and 52.3 ps at tt in a hand run of the same estimate on the model bench's tt tables, against 12 ps, with the bias block's noise on the ring's header as its largest term (`doc/design_notes.rst`, Jitter estimate). The routed logic (flow bench) has no routing violation, setup slack 0.508 ns and hold slack 0.084 ns at the slow and fast corners with a 5% derate, a wrap counter lag of 0.718 and 0.305 ns, and 4.37 mW of power against 1.5 mW. With the header reference cascoded, the extracted ring pushes 3.1, 6.7 and 4.5 %/V at tt, ss_hot and ff_cold, and the clk_out overspeed of the drift case is 0.40% at ff_cold. The model bench at tt and ss_hot hit its 30-minute limit in run (B), which is now 45 minutes, and the loop bench at ff_cold stopped on its probe's operating point (`signoff/pending`). The table below is still that of run (A).

The twin ring is drawn, and every ring, model, loop and spur figure below comes from its Magic extraction (capacitance only), with the other blocks as schematics with their estimated junction, wire and bottom-plate loads. Every figure comes from one run, (A): the `signoff run` of `.ci/run` on a clean clone of commit d15f5b0, which ended SIGNOFF OPEN for `signoff/havring.toml` and SIGNOFF PASS for `signoff/twinring.toml`. The table is printed from that run's logs by `scripts/results_table.py`. Each row's source names the netlist: extracted ring, schematic, or the model fed by block tables that the `model` bench measures on the extracted ring and the schematics at the same corner. signoff's own report calls these rows "on the schematic", because the other blocks are schematics; the ring's netlist in them is the extracted one.

| Row | Source, run (A) | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| f_high, band 0 at the corner's vtl (MHz) | extracted ring | ≥ 1000 | 1646 | 1408 | 2058 |
| f_low, band 31 at the corner's vth (MHz) | extracted ring | ≤ 800 | 551 | 451 | 748 |
| band_overlap (% of a band's fine range) | extracted ring | ≥ 25 | 73.3 | 70.5 | 73.7 |
| monotonic, least band step at vmid (%) | extracted ring | ≥ 0.5 | 1.56 | 1.61 | 1.47 |
| analog_worth (unit loads) | extracted ring | ≥ 1.5 | 4.14 | 3.92 | 4.21 |
| kvco_low, least gain over vtl to vth against vmid | extracted ring | ≥ 0.76 | 0.774 | 0.816 | 0.687 |
| kvco_high, greatest gain against vmid | extracted ring | ≤ 1.3 | 1.165 | 1.045 | 1.222 |
| unit_cap, C_u / (2 C_in/31 + C_j) | extracted ring | ≥ 1.0 | 3.26 | 3.68 | 2.85 |
| C_u, unit MIM (fF) | kit cells |  | 4.10 | 4.48 | 3.71 |
| C_in, stage input (fF) | kit cells |  | 15.18 | 14.42 | 16.03 |
| C_j, unit switch junction (fF) | kit cells |  | 0.277 | 0.289 | 0.268 |
| fixed load on a stage node (fF) | extracted ring |  | 24.8 | 24.7 | 25.0 |
| twin_pull (row at tt) | extracted ring | 0.25 to 0.75 | 0.475 | 0.471 | 0.479 |
| span, band 0 over band 31 at vmid (stretch) | extracted ring |  | 2.70 | 2.84 | 2.49 |
| f_mid, band 15 at vmid (MHz, stretch) | extracted ring |  | 818 | 676 | 1087 |
| supply_pushing, band 15 at vmid (%/V, own row) | extracted ring | -25 to 25 | 14.2 | 19.2 | 12.7 |
| header_headroom, least drop across the header (V, own row) | extracted ring | ≥ 0.15 | 0.320 | 0.255 | 0.382 |
| drawn_ratio, band 0 drawn over bare schematic (own row) | extracted and schematic ring | ≥ 0.8 | 0.856 | 0.842 | 0.874 |
| band 0 at vmid, drawn (MHz) | extracted ring |  | 1528 | 1314 | 1919 |
| band 0 at vmid, bare schematic (MHz) | schematic ring |  | 1784 | 1560 | 2196 |
| lock_time, from reset, walk included (µs) | model | ≤ 20 | 16.68 | 16.40 | 16.96 |
| bw_low, least bandwidth over the bands in use (MHz) | model | ≥ 1.5 | 1.87 | 1.98 | 2.13 |
| bw_high, greatest bandwidth (MHz) | model | ≤ 3.5 | 2.43 | 2.53 | 2.42 |
| peaking (dB) | model | ≤ 2 | 1.17 | 0.97 | 1.26 |
| monitor error at N = 16 and 20 (%) | model | ≤ 0.1 | 0.000 | 0.000 | 0.000 |
| drift_hold (1 held) | model | 1 | 1 | 1 | 1 |
| clk_out overspeed with out_en high (%, own row) | model | ≤ 1 | 0.84 | 1.02 | 0.80 |
| divider errors at N = 16 to 20 | schematic, model bench | 0 | 0 | 0 | 0 |
| prescaler_recovery, worst of 16 starts (cycles) | schematic, model bench | ≤ 8 | 5 | 5 | 5 |
| lock_tt and lock_all (1 held) | settling and transistor runs | 1 | 1 | 1 | 1 |
| static_phase (ps) | settling run | ≤ 100 | 8.0 | 50.2 | 4.1 |
| power, vdda and vddd at 1.0 GHz (mW) | transistor run | ≤ 14 at tt | 2.07 | 1.76 | 2.53 |
| duty at clk_out (%) | transistor run | 40 to 60 | 44.1 | 47.7 | 42.1 |
| model_match, model against the settling run (%) | model and settling run | ≤ 20 | 4.0 | 5.6 | 2.9 |
| band in the loop | loop bench |  | 9 | 5 | 18 |
| pump code in the loop | loop bench |  | 13 | 11 | 16 |
| spur, reference spur (dBc, row at ss_hot) | extracted ring's gain, spur bench | ≤ -33 | -74.2 | -72.6 | -72.3 |
| pump_match, source against sink over 0.40 to 0.75 V (%) | schematic, spur bench | ≤ 5 | 2.66 | 3.10 | 2.95 |
| detector and pump offset, no mismatch (ps) | schematic, spur bench |  | 15.3 | 37.2 | 22.6 |
| CPU time, ring bench (s) |  |  | 343 | 350 | 340 |
| CPU time, model bench (s) |  |  | 805 | 770 | 787 |
| CPU time, loop bench (s) |  |  | 732 | 650 | 722 |
| CPU time, spur bench (s) |  |  | 235 | 229 | 240 |
| err1 with fb late (ns, own row) | schematic, phwin | 0.7 to 1.3 | 0.950 | 1.157 | 0.735 |
| err1 with fb early (ns, own row) | schematic, phwin | 0.7 to 1.3 | 1.000 | 1.233 | 0.784 |
| err2 with fb late (ns, own row) | schematic, phwin | 1.5 to 2.5 | 1.888 | 2.327 | 1.522 |
| err2 with fb early (ns, own row) | schematic, phwin | 1.5 to 2.5 | 1.953 | 2.403 | 1.514 |

The five fixed-seed mismatch samples at tt give a least overlap of 71.9 to 74.5% and a least band step of 1.52 to 1.54% (ring), and detector and pump offsets of 10.9, 24.5, 17.5, 20.0 and 15.6 ps (spur, pump_offset_mismatch, at most 100). The spur row is judged at ss_hot, and its stretch row (at most -36 dBc) is met there. In run (A) the spur bench's lock run loaded the detector with fixed capacitors in place of the phase window; with the phase window itself in the lock run, `signoff sim signoff/havring.toml spur --samples 0` of the next commit gives -74.1, -72.5 and -72.4 dBc at tt, ss_hot and ff_cold, with 50 to 60 s more CPU a corner. The logic bench (no corners) gives 0 failed cases, out_of_band_flagged 1 and 0 unknown outputs after reset, with 5,337 sg13g2_stdcell cells and 49 s of CPU. All four planted faults were caught. Every bench run of (A) together took 168 minutes of one thread, besides the three phase-window deck runs, which print no CPU figure, and the run took about 50 minutes on 8 cores.

In run (A) two rows were missed: kvco_low at ff_cold, in bands 0 and 1, which run near 2 GHz far above the bands in use there, and the own row on clk_out overspeed at ss_hot, by 0.02%, which the cascoded header reference has since mended. `signoff/pending` lists every row that is open now, with its figure and reason.

## Using the project

You need the machine's `signoff` command (the project's sign-off, `signoff help`), ngspice 45, and the IHP SG13G2 PDK under `$PDK_ROOT`. Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make loop` | Installs the Python packages, then runs the main job at the typical corner: the loop bench, which settles the loop from a 2 ns step and checks ten cycles on transistors (`signoff sim signoff/havring.toml loop --corner tt`) |
| `make test` | Installs the Python packages, draws the twin ring, runs the unit tests (pytest) and the whole sign-off of both configurations (`signoff run signoff/havring.toml` and `signoff run signoff/twinring.toml`) |

`make model`, `make logic`, `make flow`, `make ring`, `make bench BENCH=cp` and `CORNER=ss_hot` run one bench at one corner while you design. `make layout` draws the twin ring into `build/layout/twinring.gds` with `layout/twinring.py`, which needs the klayout module of `PYTHON_EXE` (default `/opt/eda/bin/python3`), and `make layout_picture` redraws `doc/layout.png`. `make plots` draws the tuning curves, the lock transient and the phase noise by source from the last sign-off run's ring, loop and model benches. Every batch ngspice deck of the command benches ends its log with its own CPU time, and `python3 scripts/deck_cpu.py FOLDER` lists the decks of one run folder in the order they ran (Design notes, Model bench CPU time). `scripts/loop_by_hand.sh` runs the loop bench outside signoff at the typical corner with behavioural stand-ins (in `model/spice/`) for any blocks named on its command line.

## Blocks

Each block is one hand-written SPICE subcircuit in `analog/`, with its bench in `bench/`. Sizes carry their reasons beside the devices.

| Block | File | Ports |
|---|---|---|
| Bias | `bias.sp` | vdda vssa bias_en ibp ibn vhdr vlo vtl vmid vth vhi |
| Phase detector | `pfd.sp` | ref fb up upb dn dnb vddd vssd |
| Charge pump | `cp.sp` | faster slower icp_trim0..5 pump_en ibp ibn out vdda vssa |
| Loop filter | `lpf.sp` | vctrl vc1 preset preset_sel0 preset_sel1 vlo vmid vhi vdda vssa |
| Window comparators | `vwin.sp` | vc1 vtl vth ref vc_high vc_low vdda vssa |
| Phase window | `phwin.sp` | ref fb up dn err1 err2 vddd vssd |
| Twin ring | `twinring.sp`, `ring_stage.sp`, `ring_load.sp`, `ring_mnand.sp` | vctrl fine_on0..2 coarse_on0..6 ring_en vhdr out vdda vssa |
| Divider | `mmd.sp`, `tspc23.sp` | in n_sel0..3 mmd_rst fb vddd vssd |
| Prescaler | `div8.sp` | in ph0..3 div8 vddd vssd |
| Output driver | `drv.sp` | in out_en out mmd_tap mon_tap vddd vssd |

The twin ring is the one drawn block. `layout/twinring.py` places its two rings mirrored about one column of load cells, with the transistors of both rings between the two stages' cells and the header with its decoupling at the ends. `signoff/twinring.toml` (kind analog) checks it with the kit's KLayout DRC deck, Magic and netgen LVS and Magic's capacitance extraction, and from then on every bench of `signoff/havring.toml` simulates the extracted ring in place of its schematic.

`analog/havring_analog.sp` joins them into the macro's analog part, which the loop bench includes. The loop filter has a vdda pin, because its preset transmission gates need inverted gate drive, and a vc1 pin, the top plate of C1, which the window comparators watch.

The logic is synthesisable SystemVerilog in `logic/`, one module a function, with `logic/synth.tcl` for Yosys onto sg13g2_stdcell and `flow/` for the stock OpenROAD flow. `doc/logic.rst` gives its sequence and registers.

## Benches

| Bench | Kind | What it does |
|---|---|---|
| `ring` | command, `havring/ring_bench.py` | Sweeps the twin ring over its 32 bands at seven control voltages with the loop's own loads, bias and 20 ps step (`havring/ringtable.py`). f_high is band 0 at the corner's vtl, f_low band 31 at its vth, and the gain window runs from vtl to vth, all at the taps' own voltages at the corner's supply. A mismatch sample measures only the overlap and the band steps. |
| `model` | command, `havring/model_bench.py` | Measures every block at the corner through its real neighbours (`havring/blocks.py`: the ring at the corner's temperature and at -40 and 125 °C, supply pushing, taps, filter, pump, divider at N = 16 to 20, detector, prescaler from its 16 start states, comparators, phase window), then gives the bandwidth and peaking of every band at its own lock voltage from the loop's small-signal response (`model/response.py`) and runs the logic in Icarus under cocotb against the edge-by-edge model (`model/loop.py`) for lock time, the monitor and the drift case. At the lock point of 1.0 GHz it then estimates the random jitter: the ring's impulse sensitivity from charge kicks and its stages' `.noise` at frozen bias points (`havring/ringnoise.py`), the header, pump, control node, divider and detector from `.noise` (`havring/loopnoise.py`), each taken through the loop's transfers and integrated from 10 kHz to 25 MHz (`model/jitter.py`). |
| `loop` | command, the same script with `--loop` | Measures the ring in the band that the search picks and the blocks that the step needs, runs the model's 2 ns step with fb early, and then the loop in two runs: a settling run with the detector, phase window, pump, filter, comparators and bias on transistors and the ring and divider behavioural (fitted to the ring measured in that band), and ten reference cycles of the whole analog part on transistors, started in lock with fb 0.5 ns early. |
| `flow` | command, no corners, `havring/flow_bench.py` | Runs the logic through the stock OpenROAD flow for sg13g2_stdcell (`flow/config.mk`, `flow/constraint.sdc`), then times the routed design at the flow's slow and fast corners with a 5% derate, reads the wrap counter's lag behind the Johnson phase and the logic's power at the typical corner (`flow/report.tcl`). |
| `logic` | command, no corners, `havring/logic_bench.py` | Synthesises the logic (no latch, cell count) and runs its cocotb cases on the committed tables in `tests/cases/` (made by `tests/cases/make_tables.py`). |
| `spur` | command, `havring/spur_bench.py` | Measures the ring's gain at the band and control voltage that lock 1.0 GHz, locks the real detector, pump and filter to a reference with the ring and divider behavioural at that gain, and gives the reference spur from the control voltage's ripple at the first three reference harmonics (`havring/spur.py`). It also gives the pump's source against sink current over 0.40 to 0.75 V at every code from 8 to 63 (the codes in use run from 10 at ss_hot to 22 at ff_cold), and the phase offset at which detector and pump deliver no net charge, which the five mismatch samples judge. |
| `drawn` | command in `signoff/twinring.toml`, `havring/drawn_bench.py` | Band 0 at vmid on the extracted ring and on its bare schematic, each biased by the real bias block and loaded by the real driver, and their ratio. |
| `phwin` | deck, `bench/phwin.sp` | The phase window's four thresholds, driven by the real detector and the running divider and loaded by the real pump. |
| `pfd`, `cp`, `pfdcp`, `lpf`, `vwin`, `bias`, `mmd`, `div8`, `drv` | decks in `bench/` | Block benches, each driven and loaded by its real neighbours, run by hand while designing. |

The whole transistor loop with the phase window in the deck runs at about 26 ms of one thread a 20 ps step and needs about 35 minutes a corner to settle the step, over the specification's 30, so the loop bench takes the specification's two-run form, and each loop figure above names its run. Lock is held when, over the last 20 reference cycles of the settling run, every feedback edge lies within 150 ps of its own reference edge with as many feedback as reference edges, the offsets vary by less than 10 ps and the ring runs within 100 ppm of 20 times the reference, and when the transistor run shows 20 ring cycles between successive feedback edges and a vctrl that rises against fb early. model_match is the largest difference of phase error between the model and the settling run at each reference edge after the step, over the step's size.

The measurements live in `havring/measure.py`, `havring/tuning.py`, `havring/loopmeasure.py` and `havring/blocks.py`, with their tests in `tests/`.

## Documents

- `doc/datasheet.rst`: the integration guide, with the operating conditions, ports, registers, power-up sequence, software procedures, performance and limitations.
- `doc/design_review.rst`: the faults found in the plan and what covers each.
- `doc/design_notes.rst`: design failures met while building, with cause and fix.
- `doc/corner_crossings.rst`: the block benches, and the ring and loop benches on the extracted ring, at the crossings of the supply, temperature and passive ranges.
- `doc/logic.rst`: the logic's power-up sequence, rules and registers.
- `doc/tuning_curves.png` and `doc/lock_transient.png`: drawn by `scripts/plot_tuning.py` and `scripts/plot_lock.py` (`make plots`) from the tt runs of the ring and loop benches in run (A), on the extracted ring. The lock transient is the settling run's.
- `doc/layout.png`: the twin ring's layout, drawn by `scripts/plot_layout.py` (`make layout_picture`).

## Continuous integration

`.ci/run` installs what it uses, runs `make test` with an empty home folder, prints each bench's CPU time and `signoff/pending`, and fails on SIGNOFF FAIL or ERROR of either configuration. The four planted faults are patches in `tests/faults/`, each applied to a copy by the sign-off: a pump DAC bit halved, which the model's bandwidth catches at the typical corner (own row bw_low_tt, so that the fault reruns the model bench at one corner); a sink cell of the pump drawn short, which the spur bench's offset samples catch; the logic's err2 mask dropped, which the logic bench catches; and in the layout a switch gate left off its band line, which LVS catches.
