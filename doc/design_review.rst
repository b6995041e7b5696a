Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and worked from the specification and the plan alone. A second reading of the plan and the specification added the cases at the end of the table. Each row gives the failing case, its severity, the fix that the design carries, and the test or run that covers it. Where that test belongs to a part that is not built yet, the row says so, and the part stands in ``signoff/pending``.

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
     - ``loop`` bench (rows lock_tt and lock_all). The model test that reads the sign from the ring table is not yet built.
   * - 2
     - high
     - A plain four-stage Johnson counter has a second closed cycle of eight illegal states. Without a reset, about half of the start-ups count three times too fast, so the search fails and the monitor faults.
     - The first stage takes D0 = NOR(q3, q2·¬q1), so every start state joins the count within five input cycles. The logic flags illegal phase codes and discards the first window.
     - ``div8`` block bench, started in each of the 16 states. The prescaler_recovery row (model bench) and the cocotb case with illegal codes are not yet built.
   * - 3
     - high
     - The first filter (20 kΩ, 12 pF, 1 pF) was sized from the open-loop crossover, while the rows judge the closed-loop bandwidth. It gave 3.4 to 3.6 MHz and 1.8 to 1.9 dB at nominal gain and failed bw_high or peaking at 12 to 30% gain error.
     - R 30 kΩ, C1 20 pF, C2 0.6 pF, about 2.25 MHz and 1.0 dB at nominal gain. The pump code is set from the measured ring gain.
     - bw_low, bw_high and peaking rows and the bandwidth measure's pytest, not yet built (model).
   * - 4
     - high
     - The slow and fast corners lie 1.26 to 1.47 times from typical, a spread of 1.6 to 2.3 at a fixed code. A span of 2.34 missed 1.0 GHz at ss_hot and 0.8 GHz at ff_cold, before extraction shrank it further.
     - Bank span of at least 2.9 with C_u about 4 fF, from the unit-capacitor condition generalised to the fixed load. Band 0 targets at least 1.55 GHz and band 31 at most 0.50 GHz at tt.
     - ``ring`` bench: rows f_low, f_high, unit_cap at every corner and the span_over_spread goal. The extracted ring bench is not yet built (layout).
   * - 5
     - high
     - With R 20 kΩ the top bands need 170 to 270 µA, beyond the 6-bit DAC's 157.5 µA, so they lose bandwidth and peak at 2.2 to 2.8 dB.
     - R 30 kΩ, so the trim spans about 35 to 133 µA. Band 31 must need no more than code 53.
     - ``loop`` bench prints the code it uses. The test that the generated trim table stays within its codes is not yet built (logic).
   * - 6
     - high
     - The wrap counter lags the Johnson phase by 0.5 to 1 ns. A reference edge inside that lag reads a count eight cycles off in 12 to 24% of windows.
     - A copy of the wrap counter on the falling edge of div8. The sampled phase picks the copy that last changed at least four ring cycles earlier, and the lag is constrained in the flow.
     - Not yet built (logic, flow).
   * - 7
     - high
     - At a fixed band the ring drifts about 0.1%/K while the analog cell covers about ±1%, so lock is lost after 10 to 20 K of warming, and a relock searches with the loop open while clk_out still runs.
     - Header bias for at most ±3% drift, an analog cell worth about four units, band steps from the window comparators as a backstop, and clk_out gated by out_en until lock.
     - ``ring`` bench (analog_worth). ``vwin`` and ``drv`` block benches. The drift_hold row and the cocotb case that out_en stays low through relock are not yet built.
   * - 8
     - medium
     - The search judges "outside every band" at vmid, while f_high and f_low are judged at the window's ends, so at ss_hot 1.0 GHz can pass f_high and still never lock.
     - The walk also counts band 0 at vlo and band 31 at vhi, and search_fail is raised only beyond those.
     - Not yet built (logic: logic_out_of_band row and its cocotb case).
   * - 9
     - medium
     - At 1.14 V and 125 °C a cascoded pump has 0.29 V for its source stack at vctrl 0.85 V, against 0.30 to 0.39 V needed.
     - Control window 0.40 to 0.75 V, and the analog cell's range fitted inside it.
     - ``cp`` block bench over 0.40 to 0.75 V at every corner. The pump_match row belongs to the spur bench, not yet built.
   * - 10
     - medium
     - Eight-cycle walk counts at the slowest band of ss_hot resolve only 1.5 to 2.2%, coarser than a band step, and raised false walk flags.
     - Fourteen-cycle counts per band at power-up, the band chosen by binary search over them, live search only on relock.
     - Not yet built (logic: lock_time row and the cocotb case at the slowest corner).
   * - 11
     - medium
     - The loop gain also moves with vctrl inside a band, which the bandwidth budget did not count.
     - The ring's gain must stay within 0.76 to 1.3 of its value at vmid over 0.475 to 0.675 V.
     - ``ring`` bench: rows kvco_low and kvco_high in every band.
   * - 12
     - high
     - With clk_out gated until lock, a prescaler on clk_out sees no clock during the walk and search, so every count is zero.
     - The MMD and the prescaler tap the driver after its pre-driver, ahead of the gate.
     - ``drv`` block bench (taps run with out_en low). ``loop`` bench. The lock_time row is not yet built.
   * - 13
     - high
     - A one-band backstop step at lock moves the period by about 3.9%, the phase error then peaks near 3 ns and stays above 2 ns for about 23 cycles, so the four-cycle loss-of-lock rule drops out_en. A supply step after lock is not exercised either.
     - The logic must ignore the 2 ns test, but not cycle slips, for about 80 cycles after a backstop step. The model bench must force one step in each direction at every corner, with a supply step after lock.
     - Not yet built (logic, model).
   * - 14
     - high
     - The logic sees only the raw up and dn on ref_clk, so it cannot tell a 0.5 ns error from a 5 ns error. A delay in the RTL passes simulation and is dropped by synthesis.
     - A circuit block that compares the up and dn widths with 1 ns and 2 ns delays and hands latched flags to the logic, with its thresholds benched at every corner and used in the model.
     - Not yet built (a new analog block; listed in ``signoff/pending``).
   * - 15
     - high
     - f_high taken at 0.40 V passes at ss_hot while the loop must lock near 0.44 V, below the gain window, where bandwidth is not held.
     - The ``ring`` bench takes f_high at band 0 with vctrl 0.475 V and f_low at band 31 with 0.675 V, the ends of the gain window, and the ring is sized for that.
     - ``ring`` bench (rows f_high and f_low at every corner). Bandwidth at each band's own lock voltage is for the model, not yet built.
   * - 16
     - medium
     - A span taken from band 0 at 0.40 V to band 31 at 0.75 V counts the analog cell's swing, so the goal passes while the bank alone falls short of 1.25 times the spread.
     - span_ratio is band 0 over band 31, both at vmid, the same point at which the spread is taken.
     - ``ring`` bench (span_tt and the span_over_spread goal).
