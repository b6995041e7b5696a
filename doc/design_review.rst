Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and worked from the specification and the plan alone. A second reading of the plan and the specification added cases 13 to 16, a review of the first transistor loop added cases 17 to 31, a review after the ring was drawn added cases 32 to 47, of which the table carries those already covered, a review of the noise changes added cases 48 to 57, and a ring run at fast transistors and heat added case 58. Each row gives the failing case, its severity, the fix that the design carries, and the test or run that covers it. Where that test belongs to a part that is not built yet, the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - Kvco is negative, because raising vctrl switches in load and slows the ring. With the detector's up wired to the pump's source, a late feedback edge slows the ring further and vctrl runs to a rail.
     - The pump's inputs are named ``faster`` and ``slower``. The detector's up drives ``faster``, which turns on the sink.
     - ``loop`` bench (rows lock_tt and lock_all). The model takes its sign from the ring table, and ``tests/test_model_loop.py`` checks that a late fb speeds the ring up.
   * - 2
     - high
     - A plain four-stage Johnson counter has a second closed cycle of eight illegal states. Without a reset, about half of the start-ups count three times too fast, so the search fails and the monitor faults.
     - The first stage takes D0 = NOR(q3, q2·¬q1), so every start state joins the count within five input cycles. The logic flags illegal phase codes and discards the first window.
     - ``model`` bench (prescaler_recovery, the transistor prescaler started in each of its 16 states). ``logic`` bench (illegal start states).
   * - 3
     - high
     - The first filter (20 kΩ, 12 pF, 1 pF) was sized from the open-loop crossover, while the rows judge the closed-loop bandwidth. It gave 3.4 to 3.6 MHz and 1.8 to 1.9 dB at nominal gain and failed bw_high or peaking at 12 to 30% gain error.
     - R 30 kΩ, C1 20 pF, C2 0.6 pF, about 2.25 MHz and 1.0 dB at nominal gain. The pump code is set from the measured ring gain.
     - ``model`` bench (bw_low, bw_high and peaking in every band). The bandwidth measure's pytest (``tests/test_loopmeasure.py``).
   * - 4
     - high
     - The slow and fast corners lie 1.26 to 1.47 times from typical, a spread of 1.6 to 2.3 at a fixed code. A span of 2.34 missed 1.0 GHz at ss_hot and 0.8 GHz at ff_cold, before extraction shrank it further.
     - Bank span of at least 2.9 with C_u about 4 fF, from the unit-capacitor condition generalised to the fixed load. Band 0 targets at least 1.55 GHz and band 31 at most 0.50 GHz at tt.
     - ``ring`` bench: rows f_low, f_high, unit_cap at every corner and the span_over_spread goal. The extracted ring bench is not yet built (layout).
   * - 5
     - high
     - With R 20 kΩ the top bands need 170 to 270 µA, beyond the 6-bit DAC's 157.5 µA, so they lose bandwidth and peak at 2.2 to 2.8 dB.
     - R 30 kΩ, so the trim spans about 35 to 133 µA. Band 31 must need no more than code 53.
     - The trim is now computed by the logic from the band's counts at vlo and vhi and clamped to 1 to 63. ``model`` bench (codes 16 to 33 over every band and corner in use). ``tests/test_model_response.py``.
   * - 6
     - high
     - The wrap counter lags the Johnson phase by 0.5 to 1 ns. A reference edge inside that lag reads a count eight cycles off in 12 to 24% of windows.
     - A copy of the wrap counter on the falling edge of div8. The sampled phase picks the copy that last changed at least four ring cycles earlier, and the lag is constrained in the flow.
     - ``logic`` bench (reference edges inside a 2 ns lag), and the ``flow`` bench's wrap_lag_slow and wrap_lag_fast rows, which hold the routed lag under four ring periods of band 0 at ss_hot and ff_cold.
   * - 7
     - high
     - At a fixed band the ring drifts about 0.1%/K while the analog cell covers about ±1%, so lock is lost after 10 to 20 K of warming, and a relock searches with the loop open while clk_out still runs.
     - Header bias for at most ±3% drift, an analog cell worth about four units, band steps from the window comparators as a backstop, and clk_out gated by out_en until lock.
     - ``ring`` bench (analog_worth). ``model`` bench (drift_hold). ``logic`` bench (relock and backstop cases).
   * - 8
     - medium
     - The search judges "outside every band" at vmid, while f_high and f_low are judged at the window's ends, so at ss_hot 1.0 GHz can pass f_high and still never lock.
     - The walk also counts band 0 at vlo and band 31 at vhi, and search_fail is raised only beyond those.
     - ``logic`` bench (logic_out_of_band, and a target between band 0 at vmid and at vlo).
   * - 9
     - medium
     - At 1.14 V and 125 °C a cascoded pump has 0.29 V for its source stack at vctrl 0.85 V, against 0.30 to 0.39 V needed.
     - Control window 0.40 to 0.75 V, and the analog cell's range fitted inside it.
     - ``cp`` block bench over 0.40 to 0.75 V at every corner, and the ``spur`` bench's pump_match row.
   * - 10
     - medium
     - Eight-cycle walk counts at the slowest band of ss_hot resolve only 1.5 to 2.2%, coarser than a band step, and raised false walk flags.
     - Fourteen-cycle counts per band at power-up, the band chosen by binary search over them, live search only on relock.
     - ``model`` bench (lock_time). ``logic`` bench (a monotonic table at the slowest corner raises no walk flag, a folded one does).
   * - 11
     - medium
     - The loop gain also moves with vctrl inside a band, which the bandwidth budget did not count.
     - The ring's gain must stay within 0.76 to 1.3 of its value at vmid over 0.475 to 0.675 V.
     - ``ring`` bench: rows kvco_low and kvco_high in every band.
   * - 12
     - high
     - With clk_out gated until lock, a prescaler on clk_out sees no clock during the walk and search, so every count is zero.
     - The MMD and the prescaler tap the driver after its pre-driver, ahead of the gate.
     - ``drv`` block bench (taps run with out_en low). ``model`` bench (lock_time, with the walk run while out_en is low).
   * - 13
     - high
     - A one-band backstop step at lock moves the period by about 3.9%, the phase error then peaks near 3 ns and stays above 2 ns for about 23 cycles, so the four-cycle loss-of-lock rule drops out_en.
     - For 80 reference cycles after a backstop step the logic ignores err2, while a cycle slip still counts as loss of lock.
     - ``logic`` bench (backstop case each way). ``model`` bench (drift_hold, with one forced step each way and a 5% supply step after lock). The planted fault that drops the mask must fail the ``logic`` bench.
   * - 14
     - high
     - The logic sees only samples of the raw up and dn on ref_clk, so it cannot tell a 0.5 ns error from a 5 ns error.
     - The ``phwin`` block samples up and dn on ref and fb delayed by 1 ns and 2 ns through rppd and MIM stages, and hands err1 and err2 to the logic.
     - ``phwin`` bench (thresholds each way at every corner, the project's own rows). The model uses those thresholds (``model`` bench).
   * - 15
     - high
     - f_high taken at 0.40 V passes at ss_hot while the loop must lock near 0.44 V, below the gain window, where bandwidth is not held.
     - f_high at band 0 and f_low at band 31 are taken at the ends of the gain window.
     - ``ring`` bench (f_high and f_low at every corner). Bandwidth at each band's own lock voltage: ``model`` bench.
   * - 16
     - medium
     - A span taken from band 0 at 0.40 V to band 31 at 0.75 V counts the analog cell's swing, so the goal passes while the bank alone falls short of 1.25 times the spread.
     - span_ratio is band 0 over band 31, both at vmid.
     - ``ring`` bench (span_tt and the span_over_spread goal).
   * - 17
     - high
     - The first detector's precharged latch ended each output when its own input fell. fb is a 2 ns pulse, so with fb early by 2 to 4 ns the detector gave -153 fC a cycle of the wrong sign.
     - Edge-triggered flip-flops whose state is cleared only by the reset.
     - ``pfd`` bench driven by the real divider and loaded by the real pump over ±15 ns both ways at every corner. ``loop`` bench with its 2 ns step taken with fb early.
   * - 18
     - high
     - At pump code 8 a 200 ps source pulse delivered 1.68 fC against 3.84 fC ideal, a net -98 ps from the pump alone.
     - A source handover as fast as the sink's, and no skew trim.
     - ``cp`` bench (pulse charge from the lowest code in use, driven by the real detector). ``loop`` bench (static_phase).
   * - 19
     - high
     - With the crossover held by the trim, the static phase error does not depend on the code, and at R 30 kΩ it came to 89 ps at tt.
     - R 15 kΩ, C1 40 pF and C2 1.2 pF, with 60 ps nominal allowed at every corner.
     - ``loop`` bench (static_phase at every corner).
   * - 20
     - high
     - The spreads of 1/R and of the gain across the window already span most of the loop-gain range that the bandwidth rows allow, and the trim's rounding and the pump's absolute current were not budgeted.
     - The trim follows the ring's gain at each corner: the logic counts the chosen band at vlo and vhi and sets the code from that slope, with its gain constant placed at the geometric centre of the allowed range.
     - ``model`` bench (bw_low, bw_high and peaking in every band at every corner).
   * - 21
     - high
     - The taps are fractions of vdda, while the gain window and the range rows were taken at fixed voltages and the vwin and lpf benches used ideal taps.
     - Every window figure is taken at the taps' own voltages at the corner's supply, and the benches take their taps from the real bias block.
     - ``ring`` bench (kvco_low, kvco_high, f_high, f_low). ``vwin`` and ``lpf`` benches.
   * - 22
     - high
     - A backstop step toward a faster band, taken with out_en high, overspeeds clk_out by one unit, 6.3% at ss_hot band 1.
     - out_en is held low across such a step until err1 is low again, and a STATUS bit records it.
     - ``logic`` bench (backstop case). ``model`` bench (drift_hold, and the highest clk_out frequency while out_en is high, the project's own row).
   * - 23
     - medium
     - A live search of five counts cannot place the target among 32 bands and also decide that it lies outside them, so an out-of-band N written after power-up never raised search_fail.
     - The live search counts band 0 at vlo and band 31 at vhi at the new N first.
     - ``logic`` bench (out-of-band N written after lock).
   * - 24
     - medium
     - The transistor loop took 29 to 34 minutes of one thread a corner.
     - The ring is measured as fast as the ring bench measures it, the loop starts at the closed-loop lock point, and the run stops by count once 20 locked cycles are judged.
     - ``loop`` bench (its CPU time printed at every corner).
   * - 25
     - medium
     - The closed loop locked 45 to 50 mV below the open-loop ring table, because the table lacked the loop's loads, measured too early after start-up and used another time step.
     - One ring measurement with the loop's own loads, bias and time step, taken after start-up has settled, serves the ring bench, the model and the loop bench.
     - ``loop`` bench (lock voltage against the table's prediction, and model_match).
   * - 26
     - high
     - The ring's header sits in deep triode with 54 mV across it, so the ring follows vdda like a bare inverter ring.
     - A header of 112 fingers of 2u/1u copying a 16-finger diode at about 0.12 V of overdrive, so it stays saturated, and the frequency benched against vdda.
     - ``ring`` bench at every corner on the extracted ring: header_headroom (least drop across the header over the sweep, own row) and supply_pushing (own row); drift_hold in the ``model`` bench.
   * - 27
     - medium
     - The comparators put 3.2 to 3.7 fC onto about 0.78 pF at vctrl on every reference edge, a spur near -40 dBc.
     - The comparators watch the top plate of C1 (vc1), where the same kick moves 40 pF by about 0.1 mV.
     - ``vwin`` bench, and the ``spur`` bench at ss_hot.
   * - 28
     - medium
     - Block benches were not driven or loaded by their real neighbours, stopped short of the fastest band, and the mmd bench printed its own test frequency.
     - Every bench drives and loads its block with the real neighbours up to the fastest band and prints only results.
     - Every block bench (``pfd``, ``cp``, ``lpf``, ``vwin``, ``phwin``, ``mmd``, ``div8``, ``drv``, ``ring``).
   * - 29
     - medium
     - lock_held returned held with one feedback edge missing or one extra in the last 20 reference cycles.
     - The last 20 reference edges are judged, each paired, with as many feedback edges as reference edges.
     - pytest cases with a missing and an extra edge (``tests/test_measure.py``).
   * - 30
     - low
     - The crossing search had no hysteresis, so ringing across the level doubled a measured frequency.
     - Hysteresis in the crossing search.
     - pytest case with ringing (``tests/test_measure.py``).
   * - 31
     - low
     - The plan's bound on the fixed load was too loose, because the unit-capacitor condition leaves about 14.8 C_u even with no C_in or C_j.
     - The extracted span governs the drawn wiring, and the condition's terms are measured on the drawn ring.
     - ``ring`` bench on the extracted ring at every corner: span_ratio, f_high, f_low, unit_cap, and the terms c_unit_ff, c_in_ff, c_j_ff and c_fixed_ff; the ``drawn`` bench of ``signoff/twinring.toml`` (drawn_ratio).
   * - 32
     - high
     - ``make loop``, the README's main job, stopped on a fresh clone because no target drew the layout that its bench simulates.
     - The targets that simulate the ring (``loop``, ``model``, ``ring``, ``bench``) draw it first.
     - pytest cases that run ``make -n`` on each of them beside no build folder (``tests/test_makefile.py``), and ``make loop`` on a fresh clone with an empty home.
   * - 34
     - high
     - model_match compared the model with the settling run, whose ring is the same table interpolated the same way and whose divider is ideal, so an error of the table against the real ring counted 0%.
     - model_match compares the model's step with the transistor run edge by edge, at every corner, and the figure against the settling run stands as its own row, model_match_settling.
     - ``loop`` bench at every corner (rows model_match and model_match_settling). On commit e8ecd84 with the machine loaded (``signoff sim signoff/havring.toml loop --corner C``), the model's step differed from the transistor run by 2.2, 11.1 and 3.6% at tt, ss_hot and ff_cold, and from the settling run by 8.3, 6.0 and 7.6%. The whole transistor loop from the 2 ns step, started from the settled ring's saved state (``signoff sim signoff/havring.toml whole_loop --corner C`` on commit 2591bc4, outside CI), held lock at every corner, and the model's step differed from it by 7.5, 19.9 and 6.3% over the edges from the step to lock (design notes, Whole transistor loop).
   * - 35
     - high
     - The agreement figure, the largest difference of phase error over the step's size, passed a loop gain from 0.68 to 1.5 times the truth.
     - sqrt(Σd²/Σe²) over the compared edges, with d the model's phase error less the transistors' and e the transistors'. The two records carry their reference edges' times, and a record that drops or adds an edge fails.
     - pytest cases (``tests/test_loopmeasure.py``): the model's 0.5 ns step on synthetic tables with 1.5 times the pump current gives 27.7% and fails, with 1.1 times 6.7% and passes, identical records give 0, and missing, garbled, short or misaligned records fail.
   * - 37
     - medium
     - The divider was benched only up to 1.3 GHz, and the driver and prescaler at their fastest only on the ring's full rail, while band 0 runs faster than that at ss_hot and ff_cold with its swing cut by the header, and the band override releases mmd_rst in any band.
     - The ring bench runs the extracted ring at band 0's fastest point (vlo, or 0.40 V where vlo lies above it) with the divider and prescaler on the driver's taps and the 0.5 pF tree on clk_out. The detector, the phase window and the logic's flops load fb, ph and div8 as their input capacitances, measured on them at the corner. The divider is released from reset at N = 16, 19 and 20 in turn. Every block passed at every corner, so no block was changed and the override keeps every band. ``signoff sim signoff/havring.toml ring --corner C --samples 0 -j 1`` on commit 2f8d48b ran the ring at 1724.4 MHz at tt, 1457.1 MHz at ss_hot and 2173.4 MHz at ff_cold, with 0.386, 0.318 and 0.451 V across its header and a clk_out duty of 44.9, 48.7 and 44.0%. On commit 659b294 ff_cold also ran vlo (0.42 V, 2149.7 MHz), and every block passed there.
     - ``ring`` bench at every corner: rows fast_divider, fast_prescaler and fast_driver, with the figures fast_f_mhz, fast_header_v and fast_duty_pct. pytest cases of the judging (``tests/test_fastband.py``): a divider that miscounts at one N, a stuck prescaler phase, a clk_out at half rate, with a short duty or a cut swing, and a stopped ring.
   * - 38
     - low
     - The model's pump table held codes 1, 2, 4, 8, 12 and 16 and above in steps of four or eight, so the codes in use (10 to 22) were interpolated, and a fault in bit 0 or 1 of the pump's DAC never reached the bandwidth rows.
     - The model bench measures the pump at every code from 1 to 63, stepping the code inside one DC sweep for each state, in less CPU time than the sparse table took.
     - ``pump`` bench at every corner: the least and largest step from one code to the next of the faster and slower currents (at least 0.5 and at most 1.5 LSB) and their monotonicity, with the detector driving the pump, and the planted fault with bit 4 halved, which must fail pump_monotonic. pytest cases for the code decoder, the sweep's parsing and the step reduction (``tests/test_pump.py``).
   * - 39
     - low
     - The crossing search took 10% of the swing as hysteresis, so a 1 GHz, 1.2 V clock that dips to 0.42 V for 30 ps after every rise still measured at twice its frequency (2.05 GHz and 47.0% duty over 0.5 to 19.5 ns of the synthetic record in ``tests/test_measure.py``, with the search before the fix).
     - With the default band, the frequency, period and duty measurements raise MeasureError when a period, high time or low time in the window is under half the longest of its kind. A clock with a glitch is refused and never counted twice. A caller who gives the hysteresis still sets what counts as an edge.
     - pytest cases (``tests/test_measure.py``): the 30 ps dip to 0.42 V after every rise, for the frequency, the periods and the duty, a glitch early and late in the high and in the low half of the period over three windows, a shallow dip that keeps the fundamental, and a clean clock of 4% pulses.
   * - 40
     - low
     - The loop response took a signed oscillator gain silently. At 40 µA, N = 20, 15 kΩ, 40 pF, 1.2 pF and 50 MHz, -332 MHz/V gave 1.10 MHz and 0 dB in place of the 2.16 MHz and 1.03 dB of +332 MHz/V (model, the closed loop before the fix).
     - The loop gain and the closed loop, and the band rows through them, raise ResponseError on a gain, current, divide ratio, filter value or reference frequency that is not positive and finite.
     - pytest cases (``tests/test_model_response.py``): -332 MHz/V refused and +332 MHz/V at 2.16 MHz and 1.03 dB, each of the seven values at zero, negative, NaN, infinite, text, none and boolean for the sampled and the continuous loop, and the band rows of a pump without current.
   * - 41
     - low
     - The filter stand-in that closes the loop by hand held 30 kΩ, 20 pF and 0.6 pF and had no vc1 pin, against the macro's 15 kΩ, 40 pF and 1.2 pF with vc1 as its second pin, so a loop closed by hand with it tested another filter than the macro's. The script that closes the loop by hand also left out the phase window, so its settling run stopped on an unknown subcircuit.
     - The stand-in carries the macro's pins in the macro's order, an ideal 15 kΩ, 40 pF and 1.2 pF, and ideal switches from vc1 to vlo, vmid and vhi decoded from preset and preset_sel as in the macro. The window comparator's stand-in names its input vc1, and the script takes the phase window's transistors.
     - The loop run by hand with the filter stand-in, ``bash scripts/loop_by_hand.sh lpf`` at tt on commit 8e50043, with every other block on its schematic. It held lock (lock_held, count_right and correction_right 1) in band 11 at trim code 12, settling after 86 reference cycles at 0.5913 V with the last 20 offsets spanning 8.46 ps and the ring 35.5 ppm slow. Its static phase was 7.16 ps, model_error_pct 10.3, duty 43.9% and power 2.06 mW, and the filter fit through the stand-in gave 15.00 kΩ, 40.00 pF and 1.283 pF.
   * - 45
     - low
     - For the jitter estimate the model gave only the loop gain and the low-pass from reference to output, while the ring's noise needs the sampled high-pass 1/(1+L), the pump's noise a transfer weighted by its on-time, and the filter resistor's noise its own path through C1/(C1+C2).
     - ``model/jitter.py`` carries the three transfers and the pump's duty, and the model bench takes every source through them.
     - pytest cases with known answers (``tests/test_jitter.py``): the high-pass inside and outside the bandwidth and against one minus the low-pass, the pump transfer at 2πN/Icp, the resistor path through C1/(C1+C2) and its pole, and the integration of flat, 1/f² and spur spectra with the band's edges. The sources as the estimate sums them: the ring's density through the sampled high-pass at 10 kHz, the pump's density weighted by its on-time times the reference frequency (twice the on-time gives twice the density, and an on-time outside the reference period raises), and the resistor's 4kTR through C1/(C1+C2) and the control transfer at 10 kHz.
   * - 46
     - low
     - Joining the twin ring stages' two-finger devices in the extracted netlist moved band 0 by 8.7%, though joining parallel fingers with summed widths and junctions should be exact, so the joining code and its reading of Magic's junctions were not understood.
     - The junctions were joined correctly. The kit's model card divides the outer fringe capacitance by ng, so a device joined with a larger ng kept the fringe of one finger only, and the header lost 45 fF on vhdr. Fingers are now joined with their own width and ng and a multiplier m, with the mean of their junctions, which gives band 0 within 0.001% of the unjoined ring with the stages joined as well.
     - pytest cases that the join keeps ng and counts the fingers in m (``tests/test_merge_fingers.py``), and the scratch deck of the design notes (section Fringe capacitance of joined fingers).
   * - 47
     - high
     - The ten-cycle transistor run "from lock" started the ring at 1 ns and the reference 0.5 ns after the first feedback edge near 19 ns, while the ring was still settling from ring_en, so it showed the ring's start-up and not the loop's response.
     - The whole analog part runs 300 ns with the pump and reference off, the settled state is kept with ngspice's ``wrnodev``, and the check run starts from it with the reference 0.5 ns behind the next feedback edge, the detector cleared and the pump enabled (design notes, Transistor check from a ring still starting).
     - ``loop`` bench at every corner: the figure ring_settle_drift_ppm (the feedback period's change over the last eight periods of the 300 ns), and model_match on the check run. pytest cases of the settled period and the snapshot (``tests/test_loop_bench.py``).
   * - 48
     - high
     - The ring's jitter estimate took each frozen stage's total output noise as one source, so the NMOS's flicker (falling edge, one sign of the ISF) and the PMOS's (rising edge, the other sign) cancelled where they add in power, to zero for balanced edges. The PMOS's noise returns through vring, not ground, and the load switches were left out.
     - Each device's own noise from ngspice's noise analysis is taken through its own ISF and summed in power: an NMOS through its node's ISF, a PMOS through its node's less vring's, with vring's ISF from its own charge kicks. The analog slices at the lock voltage and the fine and coarse switches as the band sets them are sources too (design notes, Ring noise device by device).
     - pytest cases with known answers (``tests/test_ringnoise.py``): a balanced two-lobe ISF with equal independent sources gives twice one lobe's share, a single device gives the lumped form's figure, and a flat vring ISF given as samples gives the flat form's. The ``model`` bench at every corner prints the ring's share by device group (stage NMOS, stage PMOS, merging NAND, analog slices, band switches).
   * - 49
     - medium
     - The budget's ring line (7 ps with the load switches) is spent before the switches count, and the stated RSS of the budget was wrong.
     - Separate budget lines for the ring's devices (6 ps) and the load switches (3 ps), with the ring's scale chosen from the corrected estimate against the ring's 4 mW power line.
     - Not covered yet: the ring scaled for its noise is a later part, listed in ``signoff/pending`` (ring_scaling). The corrected estimate that it starts from is in place (case 48).
   * - 50
     - high
     - Starting every ring deck from bias_en through a bypass held for microseconds would add thousands of seconds of CPU a corner to the benches, and a ring scaled with many fingers would make the extracted netlist several hundred devices long.
     - The sequencer raises hdr_rel RELEASE_CYCLES = 64 reference cycles after ring_en (logic guide, Power-up sequence). Each bench starts the ring in the macro's order once for each corner, supply and temperature it needs, keeps the state with ngspice's ``wrnodev`` and resumes every ring deck from it. The benches hold the bypass for 16 cycles, and the ring bench runs the sequencer's own 64-cycle start once a corner beside it (design notes, Full start in the power-up order). Joining the scaled ring's finger groups belongs to the ring's scaling.
     - ``logic`` bench (header_release at 64 and 32 cycles). ``ring`` bench at every corner: the own row resume_match (a resumed ring within 0.01% of its start's period) and the figure hold_start_error_pct. ``model`` bench: resume_match_model. The benches' CPU figures in CI. The finger join is listed in ``signoff/pending`` (ring_scaling).
   * - 51
     - medium
     - Through a filter cap to vdda the header's channel-length modulation returns above the filter's corner (16 to 19 %/V of ring frequency against 3.1 to 6.7 %/V at DC), so a 5% supply step overspeeds the ring by more than the model, fed from DC tables, can see.
     - The model bench steps vdda by 5% each way on the transistor ring, resumed at the loop's band with the filter in, and measures the header's settling after the step on the bias block. The model's drift case jumps by the transistor step's own pushing, which decays to the DC rate over that time (design notes, Supply step on transistors). The header was not resized for 10 %/V, because its gate leakage through the filter resistor bars a longer header (design notes, Header gate filter).
     - ``model`` bench at every corner: the figures step_up_pct_per_v, step_down_pct_per_v and step_settle_us, and the rows clk_out_overspeed and drift_lock_held through the drift case. The ``pushing`` deck bench gives the same step on the schematic. The AC pushing near 10 %/V is listed in ``signoff/pending`` (ac_pushing).
   * - 52
     - medium
     - The first filter's bypass hold and boost were sized for a smaller gate node, so at its short end the bypass opened with about 6% of header current still to settle over tens of microseconds, and the walk would count a ring about one band unit fast.
     - The release is a sequencer output 64 reference cycles (1.28 µs) after ring_en, sized from the last exit of the header's current from 0.25% of its settled value at ss_hot (954 ns after ring_en in the bias bench). The boost and the self-timed bypass were dropped.
     - ``bias`` bench at tt, ss_hot and ff_cold: the own row header_release (header current at the release within 0.25% of its settled value, with the twin ring started in the macro's order).
   * - 53
     - low
     - The filter resistor's thermal noise does not fall with the ring's scale, so the header and bias line of the budget had no margin.
     - The filter is sized from the whole gate node (300 kΩ and 30 pF with the header's own 1.8 pF), and the estimate's header deck holds the whole bias block, the filter resistor included.
     - ``model`` bench at every corner: the header and bias term of the jitter estimate (5.7, 6.5 and 4.9 ps at tt, ss_hot and ff_cold in the design notes, Header gate filter, against the budget's 4 ps, which stays open with the jitter row).
   * - 54
     - low
     - The fixed load on the merging NAND's output does not scale with the ring, so band 0 speeds up by 1.2 to 5.1% and the fast-band runs move.
     - Rerun the fast-band benches of the divider, prescaler and driver once the ring is scaled.
     - Not covered yet: the ring scaled for its noise is a later part, listed in ``signoff/pending`` (ring_scaling). Today's rows fast_divider, fast_prescaler and fast_driver hold on the ring as drawn.
   * - 55
     - medium
     - The built header filter and the fourth kvco_low attempt were kept on branches that are not in the repository, so the design notes cited commits that do not exist.
     - A design that is not adopted is recorded in the design notes with the lines needed to rebuild it, and no document cites a commit that the main line does not hold.
     - Reading: the design notes give the first header filter's element lines (Header gate filter) and the fourth kvco_low attempt's lines (Gain window at ff_cold), and every commit named in the documents was checked against the main line's history before release.
   * - 56
     - medium
     - In the transistor check at ss_hot the first corrections after the 0.5 ns step were 57, 88 and 93 ps against the model's 71, 99 and 100 ps, and model_match was 12.3% against 3.4% at tt and ff_cold.
     - Two causes, both carried now. The loop bench's swept ring curve read each point 2.5 ns after a control step, which put the lock point where the transistor ring ran 980 ppm fast, so each curve point is now its own held run. The later side's reset-width pulse delivers less charge than the pump table's current over its width, so the model ends it early by the width measured at the loop's code and lock point (design notes, Model against the check run at ss_hot).
     - ``loop`` bench at every corner: model_match (1.14% at ss_hot and 2.14% at tt on commit a739899). The model bench's ring tables still sweep their points and carry no short-pulse loss, which ``signoff/pending`` lists (ring_table_settling, detector_step).
   * - 57
     - high
     - The planted DAC fault no longer moved a model row once the pump table held every code, because the codes in use at tt (12 to 15) do not set bit 4, so no circuit fault moved a model row.
     - A second DAC fault draws bit 3, which every code in use at tt sets, with bit 2's fingers (``tests/faults/dac_bit3_halved.patch``). The bit-4 fault stays as a listed miss.
     - The planted fault dac_bit3_halved, which fails bw_low_tt on the ``bandwidth`` bench (1.308 MHz against at least 1.5 at tt, patched copy of commit 568ecc2).
   * - 58
     - high
     - Band 31 ran 851 MHz at ff, 125 °C and 1.14 V, because the band plan was sized at corners pairing fast transistors with cold.
     - Bank plates and switches 1.2 times larger.
     - Row f_low_hot of ``signoff/ring_hot.toml``.
