# havring

havring is an integer-N ring PLL hard macro in IHP SG13G2 that clocks the core and bus of a system on chip. It multiplies a 50 MHz reference by N = 16 to 20 to give 800 MHz to 1.0 GHz in 50 MHz steps, from sg13_lv devices at 1.2 V ±5% over -40 to 125 °C. Its oscillator is a twin ring: two identical three-stage rings joined by a merging NAND, loaded by switched MIM capacitors between the rings whose off state all but vanishes. Thirty-two bands are set by the switches, and an analog-gated load in each stage, driven by the loop filter, closes the loop. That load is four slices of staggered switches rather than the single cell that the specification names, because one cell cannot hold the gain window in every band (see `doc/design_notes.rst` and `signoff/pending`).

```
 ref_clk ─┬─► PFD ─up/dn─► pump ──► filter ──vctrl──┬─► twin ring ──► driver ──► clk_out (0.5 pF)
          │    ▲   faster/slower ▲ preset_sel        │    ▲ band       │ out_en │
          │    └─ fb ◄── MMD ÷N ◄┼───────────────────┼────┼────────────┘ mon_tap└─► ÷8 prescaler ─► div8, ph[3:0]
          │         n_sel[3:0]   │ vlo vmid vhi      └─► window comparators ─► vc_high, vc_low
 bias ────┴─► pump mirrors, ring header, reference taps
 logic (ref_clk): sequencer, band search, trim, lock detector, monitor, APB   (not built yet)
```

Raising vctrl switches in load and slows the ring, so the oscillator gain is negative. The detector's up (feedback late) therefore drives the pump's sink, and the pump's inputs are named by their effect, `faster` and `slower`.

## Results

Every figure below comes from the schematic (transistors with estimated junction, wire and bottom-plate loads); nothing is drawn or extracted yet, and the loop model does not exist yet. The run that made the figures is named below the table. The sign-off itself is `signoff run signoff/havring.toml`, and only its last line SIGNOFF PASS is signed off.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| f_high, band 0 at vctrl 0.475 V (MHz) | ≥ 1000 | 1563 | 1093 | 2121 |
| f_low, band 31 at vctrl 0.675 V (MHz) | ≤ 800 | 488 | 322 | 727 |
| band_overlap (% of a band's fine range) | ≥ 25 | 56.4 | 48.2 | 60.7 |
| band_overlap_mismatch, 5 samples at tt (%) | ≥ 25 | 54.9 to 58.3 | | |
| monotonic, least band step at vmid (%) | ≥ 0.5 | 1.90 | 1.95 | 1.83 |
| monotonic_mismatch, 5 samples at tt (%) | ≥ 0.5 | 1.89 to 1.92 | | |
| analog_worth (unit loads) | ≥ 1.5 | 2.35 | 1.99 | 2.60 |
| kvco_low, least gain over 0.475 to 0.675 V against vmid | ≥ 0.76 | 0.918 | 0.834 | 0.815 |
| kvco_high, greatest gain against vmid | ≤ 1.3 | 1.214 | 1.212 | 1.271 |
| unit_cap, C_u / (2 C_in/31 + C_j) | ≥ 1.0 | 3.44 | 3.84 | 3.01 |
| twin_pull | 0.25 to 0.75 | 0.484 | | |
| span_tt, band 0 over band 31 at vmid (stretch) | | 3.01 | | |
| f_mid, band 15 at vmid (MHz, stretch) | | 734 | 493 | 1069 |
| span_over_spread goal | ≥ 1.25 | 1.39 | | |
| lock_tt and lock_all, lock held on transistors | 1 | 1 | 1 | 1 |
| static_phase (ps) | ≤ 100 | 88.7 | 9.7 | 63.2 |
| power, vdda and vddd at 1.0 GHz (mW) | ≤ 14 at tt | 1.92 | 1.66 | 2.32 |
| duty at clk_out (%) | 40 to 60 | 50.1 | 54.1 | 48.4 |
| Lock band and pump code in the loop bench | | 7, 8 | 1, 8 | 18, 11 |
| Loop bench CPU time (s) | | 1889 | 1729 | 2039 |

Every figure in the table is from the schematic, made by the `signoff run` of `.ci/run` on a clean clone (the ring and loop benches at each corner, and five fixed-seed mismatch samples of the ring at tt). The loop bench measures the ring at the corner, so its band and code differ by corner. The model rows, the spur rows and the logic's rows are not built yet.

The rows of the specification that are not met or not built yet, with their reasons, are listed in `signoff/pending`, which CI prints.

## Using the project

You need the machine's `signoff` command (the project's sign-off, `signoff help`), ngspice 45, and the IHP SG13G2 PDK under `$PDK_ROOT`. Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make loop` | Installs the Python packages, then runs the main job: the whole loop on transistors at the typical corner (`signoff sim signoff/havring.toml loop --corner tt`) |
| `make test` | Installs the Python packages, runs the unit tests (pytest) and the whole sign-off (`signoff run signoff/havring.toml`) |

`make ring`, `make bench BENCH=cp` and `CORNER=ss_hot` run one bench at one corner while you design. `make plots` draws the tuning curves and the lock transient from the last ring and loop runs. `scripts/loop_by_hand.sh` runs the loop bench outside signoff at the typical corner with behavioural stand-ins (in `model/spice/`) for any blocks named on its command line.

## Blocks

Each block is one hand-written SPICE subcircuit in `analog/`, with its bench in `bench/`. Sizes carry their reasons beside the devices.

| Block | File | Ports |
|---|---|---|
| Bias | `bias.sp` | vdda vssa bias_en ibp ibn vhdr vlo vtl vmid vth vhi |
| Phase detector | `pfd.sp` | ref fb up upb dn dnb vddd vssd |
| Charge pump | `cp.sp` | faster slower icp_trim0..5 pump_en ibp ibn out vdda vssa |
| Loop filter | `lpf.sp` | vctrl preset preset_sel0 preset_sel1 vlo vmid vhi vdda vssa |
| Window comparators | `vwin.sp` | vctrl vtl vth ref vc_high vc_low vdda vssa |
| Twin ring | `twinring.sp`, `ring_stage.sp`, `ring_load.sp`, `ring_mnand.sp` | vctrl fine_on0..2 coarse_on0..6 ring_en vhdr out vdda vssa |
| Divider | `mmd.sp`, `tspc23.sp` | in n_sel0..3 mmd_rst fb vddd vssd |
| Prescaler | `div8.sp` | in ph0..3 div8 vddd vssd |
| Output driver | `drv.sp` | in out_en out mmd_tap mon_tap vddd vssd |

`analog/havring_analog.sp` joins them into the macro's analog part, which the loop bench includes. The loop filter has a vdda pin beyond the plan's list, because its preset transmission gates need inverted gate drive.

## Benches

The `ring` bench (`havring/ring_bench.py`) sweeps the twin ring over its 32 bands and vctrl from 0.40 to 0.75 V. It takes f_high at band 0 with vctrl at 0.475 V and f_low at band 31 with 0.675 V, the ends of the gain window, and span_ratio at vmid. The `loop` bench (`havring/loop_bench.py`) measures the ring at the corner, picks the band nearest 1.0 GHz at vmid, sets the pump code from the measured gain for a 1.6 MHz crossover, and runs the whole transistor loop for 3 µs from the lock voltage with a 2 ns phase step. Lock is held when, over the last 20 reference cycles, every feedback edge lies within 150 ps of its reference edge, the offsets vary by less than 10 ps, and the output is within 100 ppm of 20 times the reference. The measurements live in `havring/measure.py` and `havring/tuning.py`, with their tests in `tests/`.

## Documents

- `doc/datasheet.rst`: operating conditions, ports and measured performance.
- `doc/design_review.rst`: the faults found in the plan and what covers each.
- `doc/design_notes.rst`: design failures met while building, with cause and fix.
- `doc/corner_crossings.rst`: the block benches at the crossings of the supply, temperature and passive ranges.
- `doc/logic.rst`: rules for the logic, which is not built yet.
- `doc/tuning_curves.png` and `doc/lock_transient.png`: drawn by `scripts/plot_tuning.py` and `scripts/plot_lock.py` (`make plots`) from the tt runs of the ring and loop benches in the sign-off run whose figures are in the table above.

## Continuous integration

`.ci/run` installs what it uses, runs `make test` with an empty home folder, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR.
