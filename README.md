# havring

havring is an integer-N ring PLL hard macro in IHP SG13G2 that clocks the core and bus of a system on chip. It multiplies a 50 MHz reference by N = 16 to 20 to give 800 MHz to 1.0 GHz in 50 MHz steps, from sg13_lv devices at 1.2 V ±5% over -40 to 125 °C. Its oscillator is a twin ring: two identical three-stage rings joined by a merging NAND, loaded by switched MIM capacitors between the rings whose off state all but vanishes. Thirty-two bands are set by the switches, and one analog-gated load per stage, driven by the loop filter, closes the loop.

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

Every figure below comes from the schematic (transistors with estimated junction, wire and bottom-plate loads); nothing is drawn or extracted yet, and the loop model does not exist yet. The run that made each figure is named in the last column. The sign-off itself is `signoff run signoff/havring.toml`, and only its last line SIGNOFF PASS is signed off.

RESULTS_TABLE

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

- `doc/design_review.rst`: the faults found in the plan and what covers each.
- `doc/design_notes.rst`: design failures met while building, with cause and fix.
- `doc/tuning_curves.png` and `doc/lock_transient.png`: made by `make plots`.

## Continuous integration

`.ci/run` installs what it uses, runs `make test` with an empty home folder, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR.
