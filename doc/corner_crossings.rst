Corner crossings
================

The three sign-off corners (tt, ss_hot and ff_cold) pair slow transistors with heat and low supply, and fast transistors with cold and high supply. The crossings below pair them the other way, and pair each transistor corner with the opposite passives. Every block bench was run once at each crossing that applies to it, on the schematics, outside CI, with ``signoff sim`` on one thread. Once the twin ring was drawn, the ring bench on the extracted ring and the loop bench were run at four crossings (see The drawn ring and the loop at the crossings). The block benches' figures below are of the schematics as they stood before the ring's header, the bias reference and the drawing changed, and were not run again.

Running a crossing
------------------

The supply and temperature points are reached with ``--at`` on a sign-off corner, so they keep that corner's passives (ss_hot has res, cap and hbt wcs, ff_cold has them bcs). You run them from the project root like this (the recorded runs were made from the scratch root described below, which gives the same decks for these three points):

.. code-block:: sh

   signoff sim signoff/havring.toml BENCH -j 1 --corner ss_hot --at temp=-40 --at vdd=1.14
   signoff sim signoff/havring.toml BENCH -j 1 --corner ss_hot --at temp=-40 --at vdd=1.26
   signoff sim signoff/havring.toml BENCH -j 1 --corner ff_cold --at temp=125 --at vdd=1.14

For the ring, add ``--samples 0``.

``--at`` cannot change the res or cap corner. The passive crossings were therefore run from a scratch copy of the configuration outside the repository, whose limits file has these two extra corners. Each keeps the supply and temperature of the sign-off corner with the same transistors. hbt follows res and cap, and no sg13_lv block uses it.

.. code-block:: toml

   [[corner]]
   name = "ss_bcs"
   process = "ss"
   vdd = 1.14
   temp = 125
   res = "bcs"
   cap = "bcs"
   hbt = "bcs"

   [[corner]]
   name = "ff_wcs"
   process = "ff"
   vdd = 1.26
   temp = -40
   res = "wcs"
   cap = "wcs"
   hbt = "wcs"

The scratch root holds a copy of ``signoff/`` and links to ``analog/``, ``bench/``, ``havring/``, ``model/`` and ``scripts/``. From there you run, for example, ``signoff sim signoff/havring.toml cp -j 1 --corner ss_bcs``.

The points carry these names in the tables.

.. list-table::
   :header-rows: 1

   * - Point
     - Transistors
     - res, cap
     - Supply
     - Temperature
     - Benches
   * - ss_cold_low
     - ss
     - wcs
     - 1.14 V
     - -40 °C
     - every block bench, ring
   * - ss_cold_high
     - ss
     - wcs
     - 1.26 V
     - -40 °C
     - every block bench
   * - ff_hot_low
     - ff
     - bcs
     - 1.14 V
     - 125 °C
     - every block bench, ring
   * - ss_bcs
     - ss
     - bcs
     - 1.14 V
     - 125 °C
     - bias, pfd, cp, lpf
   * - ff_wcs
     - ff
     - wcs
     - 1.26 V
     - -40 °C
     - bias, pfd, cp, lpf

Every figure below was printed by the run at the point named beside it, either on the ``signoff sim`` summary line or in the run's ngspice log (``run.log``, or ``command.log`` for the ring). ``signoff sim`` shortens long summary lines, so the cp and lpf figures were read from the log.

Points not run
--------------

The ring bench was not run at ss_cold_high, ss_bcs or ff_wcs, and the loop bench was not run at any crossing, because this pass was limited to the block benches and two ring points. The ring contains rppd and MIM capacitors, so its passive crossings are still open. No mismatch samples were run. vwin, mmd, div8 and drv have no rppd or MIM capacitor, so they were not run at ss_bcs or ff_wcs.

The three vwin runs failed and were not repeated, because the decks are deterministic and a rerun would fail in the same way. They need a change to the bench or to the comparator before they can count.

Bias
----

The tap string now carries about 50 µA at 1.2 V (24 kΩ in all), vtl and vth carry 2 pF of decoupling each, and the enable inverter is sized for the 20 µm string switch. The bias bench now loads the taps with the real filter (preset low) and the real comparators (reference held low), and it was rerun at all five points. The start-up holds everywhere, within 91 to 112 ns of the enable edge. The unit current still follows the rppd corner and the transistors together, as in the first run. i_string_ua is the supply current less the two core branches and the header sinks.

The taps stay within 0.1% of their fractions of the supply at -40 °C. At 125 °C they sit low, by 0.8 to 1.6 mV at ss_bcs and by 3.2 to 3.6 mV at ff_hot_low (v_lo 0.3768 V against 0.380 V, v_hi 0.7089 V against 0.7125 V). The filter's NMOS links to its preset string have their gate and the string side at 0 V while preset is low, so they leak from the taps into the string when hot.

.. list-table::
   :header-rows: 1

   * - Point
     - t_start_ns
     - i_unit_ua
     - i_hdr_ua
     - i_string_ua
     - v_lo
     - v_tl
     - v_mid
     - v_th
     - v_hi
     - i_off_na
   * - ss_cold_low
     - 111.908
     - 6.28143
     - 25.7291
     - 43.9961
     - 0.379969
     - 0.446419
     - 0.54611
     - 0.645802
     - 0.712251
     - 0.300666
   * - ss_cold_high
     - 106.741
     - 6.78535
     - 28.9867
     - 48.7219
     - 0.42021
     - 0.493697
     - 0.603946
     - 0.714195
     - 0.787682
     - 0.43605
   * - ff_hot_low
     - 90.7808
     - 16.2886
     - 66.8075
     - 53.326
     - 0.376821
     - 0.443002
     - 0.542283
     - 0.642272
     - 0.708926
     - 1625.72
   * - ss_bcs
     - 92.0756
     - 15.2117
     - 59.5013
     - 51.9934
     - 0.379212
     - 0.445549
     - 0.545062
     - 0.644586
     - 0.71093
     - 144.632
   * - ff_wcs
     - 102.658
     - 7.36578
     - 33.6642
     - 48.8951
     - 0.420688
     - 0.494258
     - 0.604633
     - 0.715009
     - 0.788579
     - 4.86256

Phase detector
--------------

Each flop of the detector is set only by a rising edge of its input and cleared only by the reset, so a pulse no longer ends when its own input falls. The reset loop is three gates and an rppd and MIM delay. The RC part does not follow the transistor corner, which narrows the spread of the reset pulse enough to hold 150 to 250 ps.

The pfd bench clocks the divider at 1 GHz with N = 20 through a stdcell buffer, so fb is the divider's own pulse of about 2 ns. The reference comes through a stdcell buffer, and the detector drives the pump at code 16 with the bias block feeding it and the pump's output held at 0.575 V. The bench steps fb from 15 ns early to 15 ns late over 17 reference cycles and integrates the pump's charge in each. ``gain_error_max_ps`` is the largest difference, up to 4 ns, between the phase error and the charge of a cycle divided by the pump current of its side. ``gain_error_pct`` is the same difference beyond 4 ns as a share of the phase error. ``q_wrong_sign_fc`` is the largest charge of the wrong sign at 0.3 ns and beyond, and ``offset_ps`` is the phase error at which the net charge is zero.

At the sign-off corners the reset pulse is 195 ps at tt, 247 ps at ss_hot and 152 ps at ff_cold, and no cycle gives charge of the wrong sign. The gain error has two parts. When fb is more than its own 2 ns pulse early, the dn flop's clock is low at the reset and the flop clears about 25 to 30 ps sooner than with its clock high. Close to zero the charge also steps by more than the phase error, because the later flop's output is still rising when the reset starts (about ±16 ps at tt and ±40 ps at ss_hot at 0.3 ns). Neither changes the sign, and the zero of the net charge stays within 11 ps.

At the crossings the reset pulse stays within 150 to 250 ps except at ss_cold_low, where it is 254 ps. The near-zero step of the charge grows with slow transistors, to 76 ps at ss_cold_low and 81 ps at ss_bcs, because they lengthen the flop's clock-to-output delay more than the reset loop. No point gives charge of the wrong sign.

.. list-table::
   :header-rows: 1

   * - Point
     - t_reset_ps
     - up_min_ps
     - dn_min_ps
     - t_ref_up_ps
     - gain_error_max_ps
     - gain_error_pct
     - q_wrong_sign_fc
     - offset_ps
   * - ss_cold_low
     - 254.2
     - 260.1
     - 248.3
     - 277.1
     - 75.8
     - 0.3008
     - 0
     - 18.77
   * - ss_cold_high
     - 211.4
     - 214
     - 208.8
     - 216.2
     - 37.66
     - 0.2128
     - 0
     - -2.658
   * - ff_hot_low
     - 171.4
     - 171.8
     - 171.1
     - 186.4
     - 33.05
     - 0.5838
     - 0
     - 16.58
   * - ss_bcs
     - 223.7
     - 226.4
     - 221
     - 286.5
     - 80.7
     - 0.04723
     - 0
     - 9.768
   * - ff_wcs
     - 167.7
     - 168.6
     - 166.8
     - 147.4
     - 34.19
     - 0.4779
     - 0
     - -8.382

Charge pump
-----------

The pump's source drivers and on-level pass gates now repeat the sink's, and its source mirror and cascodes were made smaller, so the source hands over as fast as the sink. There is no skew trim. At code 8 a 200 ps source pulse from ideal edges delivers 3.19 fC against 3.61 fC from the sink, where it delivered 1.68 fC before.

The cp bench sweeps the DC match at every code from 8 to 63 with out at 0.40, 0.575 and 0.75 V. There the inputs are held by stdcell buffers, because the detector's held state has no unique DC operating point. The bench then drives the pump through the detector at codes 8, 11, 16, 22, 32, 45 and 63 with fb 20 ps early, on time and 20 ps late, and prints the phase at which the net charge is zero at each code (``offset_ps_cN``). ``offset_ps`` is the largest magnitude among them.

At the sign-off corners the match is within 2.7% at tt, 3.4% at ss_hot and 3.2% at ff_cold. The offset runs from -12 ps at code 8 to +38 ps at code 63 at tt, from +14 to +35 ps at ss_hot and from -16 to +34 ps at ff_cold. It rises with the code because the source's effective pulse is about 35 to 45 ps longer than the sink's, while a fixed charge of about 1 fC favours the sink.

The match holds at every crossing but ss_bcs, where the bcs resistors raise the full-scale current to 226 µA and the source falls to 215.7 µA at 0.75 V at code 63 (5.28%). Codes up to 32 stay within 2.3% there. The offset does not hold at the slow cold points, where the source's longer effective pulse grows with the slower switching. It reaches 86 ps at code 63 at ss_cold_low and spans -37 to +70 ps at ss_cold_high.

The pfdcp bench gives the same offset at codes 8, 16 and 32 and was run once at tt with five mismatch samples, from a scratch configuration with a row that asks for them. Its ``offset_ps`` (largest magnitude of the three codes) reads 24.87, 21.08, 23.70, 23.24 and 24.55 ps for seeds 1 to 5, and code 16 alone reads 2.8 to 14.3 ps.

.. list-table::
   :header-rows: 1

   * - Point
     - pump_mismatch_pct
     - offset_ps
     - offset_ps_c8
     - offset_ps_c16
     - offset_ps_c32
     - offset_ps_c63
     - i_full_ua
     - i_lsb_ua
   * - ss_cold_low
     - 3.1
     - 85.56
     - -1.725
     - 48.51
     - 82.34
     - 83.78
     - 91.81
     - 1.467
   * - ss_cold_high
     - 3.32
     - 69.77
     - -36.53
     - 15.43
     - 54.58
     - 69.77
     - 100.3
     - 1.599
   * - ff_hot_low
     - 3.927
     - 27.88
     - 20.66
     - 27
     - 27.81
     - 27.66
     - 247.3
     - 4.144
   * - ss_bcs
     - 5.284
     - 33.73
     - 27.31
     - 33.73
     - 31.01
     - 26.46
     - 225.8
     - 3.653
   * - ff_wcs
     - 3.439
     - 38.54
     - -21.77
     - -0.7132
     - 22.45
     - 38.54
     - 110.7
     - 1.766

Loop filter
-----------

The filter is now R 15 kΩ, C1 40 pF and C2 1.2 pF. While preset is high, a second resistor string in the filter (about 4.4 kΩ, with the ratios of the bias string) is switched in and joined to vlo, vmid and vhi, so the selected tap drives C1 through about 1.2 kΩ. The lpf bench takes its taps from the real bias at the point's supply, with the real pump held off at code 20, the stopped ring and the comparators (held in reset) on its nodes. Each preset starts from the far end of the range (vdda for vlo and for sel 11, 0 V for vmid and vhi). Its settling time is counted from bias_en to the last exit of vctrl from 2 mV about the tap, against the bias step of 640 ns. q_inject_mv is the largest step of vctrl when preset falls, i_leak_hot_na is the off-switch leakage at 125 °C with the point's transistors and passives, and i_preset_string_ua is the filter's supply current while preset is high.

R, C1 and C2 follow the passives alone. Every preset settles inside the bias step except at ff_hot_low, and the slowest is vhi from 0 V at ss_cold_low (629 ns). At ff_hot_low vctrl settles within 1.4 to 2.2 mV of the tap but no closer, so the settling time of vhi was not found (printed as 0). The filter's own off-switch leakage is about 7 nA there, so the offset comes from other current into vctrl, about 150 nA through R, from the pump held off or the ring's analog gates (this bench does not separate them). With links of 20 µm and the vmid switch at 30 µm and 16 µm, ss_cold_low took 701 ns for vmid and 679 ns for vhi. The release step reached 1.03 mV at ff_cold before the string's enables were delayed behind the tap switches.

.. list-table::
   :header-rows: 1

   * - Point
     - r_kohm
     - c1_pf
     - c2_pf
     - t_settle_lo_ns
     - t_settle_mid_ns
     - t_settle_hi_ns
     - q_inject_mv
     - i_leak_na
     - i_leak_hot_na
     - i_preset_string_ua
   * - ss_cold_low
     - 16.3299
     - 44.1031
     - 1.36473
     - 512.041
     - 594.906
     - 628.531
     - 0.1655
     - 0.00589164
     - 4.78319
     - 236.27
   * - ss_cold_high
     - 16.3299
     - 44.1024
     - 1.36473
     - 436.286
     - 435.016
     - 485.803
     - 0.1486
     - 0.00905831
     - 5.32522
     - 261.593
   * - ff_hot_low
     - 13.6813
     - 36.3844
     - 1.12595
     - 248.941
     - 334.578
     - 0
     - 0.3133
     - 5.15871
     - 7.1241
     - 280.891
   * - ss_bcs
     - 13.7633
     - 36.1678
     - 1.12602
     - 322.594
     - 297.876
     - 358.186
     - 0.1567
     - 4.77287
     - 4.78368
     - 278.614
   * - ff_wcs
     - 16.3299
     - 44.1018
     - 1.36473
     - 374.058
     - 361.192
     - 386.506
     - 0.2089
     - 0.0914876
     - 8.59796
     - 262.547

Window comparator
-----------------

The comparators now watch vc1, the top plate of C1. The vwin bench takes vtl and vth from the real bias at the point's supply, ramps vc1 with the real pump at code 1 through the real filter (preset first to vlo, then to vhi), clocks the comparators from a 50 MHz reference through a stdcell buffer, and loads their outputs with stdcell gates. Each decision is sampled 15 ns after its reference edge. Each trip point is the mean of vc1 at the two edges around the first change on a ramp, so it is known to within half a sample step (about 0.6 mV). The offsets are taken against the tap voltages at the same edges, and the hysteresis is the falling-ramp trip less the rising-ramp trip. decision_changes counts every change over the four ramps (4 when no decision dithers).

The first run failed at all three points for two reasons:

- The vtl comparator had an NMOS input pair, whose gates sit at vtl (0.45 to 0.49 V). At ss and -40 °C this is near the pair's threshold. In a rerun at ss_cold_low it took 8.4 ns to resolve 12 mV, against the 10 ns for which the clock is high, and with 2 mV of overdrive it did not resolve at all, which is why ``od_low`` never fell. The vtl comparator now has a PMOS input pair, which keeps about 0.65 V of gate drive there. The vth comparator keeps its NMOS pair, whose gates sit at 0.65 V or more.
- The transient stopped with timestep too small (at ff_hot_low in the reference buffer). The reworked bench met the same stop, at varying times and nodes (static stdcell buffer nodes, the bias enable, the taps), whenever the comparators were clocked. It now runs with Gear integration, 10 aF and 1 TΩ on every node, control lines through 1 kΩ and the bias enabled from the start. These settings were found by trial, and the lpf bench holds the comparators in reset for the same reason.

The bench was rerun at ss_cold_low, ss_cold_high and ff_hot_low, and not at ss_bcs or ff_wcs. At ss_cold_low and ff_hot_low the run completed. The trip points sit within 0.5 mV of the taps at ss_cold_low. At ff_hot_low the vtl comparator trips 1.9 mV above vtl, with 4.8 mV between its rising and falling trips, as it does at the sign-off corner ff_cold (2.8 mV above vtl). Its PMOS pair kicks vtl by 2.7 mV peak to peak there, through the tap's 2 pF and about 6 kΩ, while vc1 moves by under 0.1 mV.

.. list-table::
   :header-rows: 1

   * - Point
     - trip_low_mv
     - v_tl_mv
     - offset_low_mv
     - hyst_low_mv
     - trip_high_mv
     - v_th_mv
     - offset_high_mv
     - hyst_high_mv
     - decision_changes
     - t_resolve_ns
     - q_kick_fc
     - v_kick_vc1_uv
     - v_kick_tap_uv
   * - ss_cold_low
     - 446.75
     - 446.252
     - 0.4975
     - -0.536
     - 645.749
     - 645.806
     - -0.0575
     - 0.056
     - 4
     - 1.117
     - 1.70165
     - 61.6
     - 1485.5
   * - ff_hot_low
     - 445.702
     - 443.778
     - 1.9235
     - -4.768
     - 643.69
     - 643.141
     - 0.5485
     - 0.185
     - 4
     - 0.613
     - 1.9739
     - 92.8
     - 2696

At ss_cold_high the run stopped with timestep too small at 8.99 µs (node xbias.en_b), inside the last ramp, so only the vtl side counts there: trip_low_mv = 493.949 against v_tl_mv = 493.491 (offset_low_mv = 0.458, hyst_low_mv = 3.616), with 15 decision changes on the three completed ramps. The run was not repeated.

Modulus divider
---------------

The divider counts every ratio from 16 to 20 at each point. The bench picks its top input frequency from the supply (f_high_mhz is 1300 at 1.14 V and 1600 at 1.26 V).

.. list-table::
   :header-rows: 1

   * - Point
     - divider_errors
     - ratio_n16 to ratio_n20
     - f_high_mhz
     - t_in_fb_ps
     - i_avg_ua
   * - ss_cold_low
     - 0
     - 16, 17, 18, 19, 20
     - 1300
     - 181.523
     - 32.7955
   * - ss_cold_high
     - 0
     - 16, 17, 18, 19, 20
     - 1600
     - 133.873
     - 36.6512
   * - ff_hot_low
     - 0
     - 16, 17, 18, 19, 20
     - 1300
     - 107.138
     - 37.7429

Prescaler
---------

.. list-table::
   :header-rows: 1

   * - Point
     - div8_recover_cycles
     - div8_ratio
     - div8_ratio_slow
     - i_avg_ua
   * - ss_cold_low
     - 5
     - 8
     - 8
     - 35.2904
   * - ss_cold_high
     - 5
     - 8
     - 8
     - 39.3216
   * - ff_hot_low
     - 5
     - 8
     - 8
     - 37.9516

Output driver
-------------

The duty cycle stays within 40 to 60% at every point and swing. With the 0.85 V ring swing it drops below the 45% aim at the slow cold points, to 43.8% at 1.6 GHz at ss_cold_low and 41.2% at 0.5 GHz at ss_cold_high.

.. list-table::
   :header-rows: 1

   * - Point
     - duty_pct_min
     - duty_pct_max
     - duty_pct_1g
     - runt_count
     - gated_low_ok
     - t_in_out_ps
   * - ss_cold_low
     - 43.8435
     - 49.472
     - 49.2917
     - 0
     - 1
     - 645.936
   * - ss_cold_high
     - 41.232
     - 46.7778
     - 46.6811
     - 0
     - 1
     - 534.382
   * - ff_hot_low
     - 48.5885
     - 53.7909
     - 53.0566
     - 0
     - 1
     - 414.249

Twin ring, first schematic
--------------------------

These two runs are of the first ring, with its triode header and its schematic wire estimates. Both ring runs completed, and ``signoff sim`` returned 1 only because rows were missed. The frequency plan holds at both points. The gain flatness does not. At ss_cold_low the tuning curve is nearly flat from 0.475 to 0.525 V in every band, where the frequency moves by at most 0.22% (band 0 reads 1455.9 and 1454.8 MHz in the run's ``tuning.csv``), so kvco_min_ratio falls to 0.0024.

.. list-table::
   :header-rows: 1

   * - Point
     - f_high_mhz
     - f_low_mhz
     - overlap_min_pct
     - step_min_pct
     - analog_units
     - kvco_min_ratio
     - kvco_max_ratio
     - c_unit_margin
     - twin_pull
     - f_mid_mhz
   * - ss_cold_low
     - 1455.93
     - 375.25
     - 28.1841
     - 2.1419
     - 1.38386
     - 0.00237328
     - 1.38389
     - 3.92441
     - 0.488548
     - 600.155
   * - ff_hot_low
     - 1495.59
     - 529.602
     - 49.3008
     - 1.80679
     - 1.91937
     - 0.418851
     - 1.53337
     - 2.9915
     - 0.479733
     - 768.771

Figures outside their targets
-----------------------------

The bias target gives no tolerance on the unit current, so every point is listed where the current is more than 25% from 10 µA.

.. list-table::
   :header-rows: 1

   * - Block
     - Point
     - Figure
     - Target
   * - bias
     - ss_cold_low
     - i_unit_ua = 6.2814
     - near 10
   * - bias
     - ss_cold_high
     - i_unit_ua = 6.7854
     - near 10
   * - bias
     - ff_hot_low
     - i_unit_ua = 16.289
     - near 10
   * - bias
     - ss_bcs
     - i_unit_ua = 15.212
     - near 10
   * - bias
     - ff_wcs
     - i_unit_ua = 7.3658
     - near 10
   * - pfd
     - ss_cold_low
     - t_reset_ps = 254.2 (up_min_ps = 260.1, dn_min_ps = 248.3)
     - 150 to 250
   * - pfd
     - ss_cold_low
     - gain_error_max_ps = 75.8 (charge step near zero phase)
     - no wrong sign, small step
   * - pfd
     - ss_bcs
     - gain_error_max_ps = 80.7 (charge step near zero phase)
     - no wrong sign, small step
   * - cp
     - ss_bcs
     - pump_mismatch_pct = 5.28 (code 63, out 0.75 V)
     - at most 5
   * - cp
     - ss_cold_low
     - offset_ps = 85.56 (offset_ps_c63 = 83.78, offset_ps_c16 = 48.51)
     - loop's nominal static phase error within 60
   * - cp
     - ss_cold_high
     - offset_ps = 69.77 (offset_ps_c8 = -36.53)
     - loop's nominal static phase error within 60
   * - vwin
     - ss_cold_low
     - run failed (measure o8), t_resolve_ns not printed
     - resolves
   * - vwin
     - ss_cold_high
     - run failed (measure o8), t_resolve_ns not printed
     - resolves
   * - vwin
     - ff_hot_low
     - run failed (timestep too small at 6.0 µs), no trip, kick or resolve figure for the low side
     - offsets, kick, resolves
   * - drv
     - ss_cold_low
     - duty_pct_min = 43.8435
     - aim 45 to 55 (limit 40 to 60 met)
   * - drv
     - ss_cold_high
     - duty_pct_min = 41.232
     - aim 45 to 55 (limit 40 to 60 met)
   * - ring
     - ss_cold_low
     - analog_units = 1.38386
     - at least 1.5
   * - ring
     - ss_cold_low
     - kvco_min_ratio = 0.00237328
     - at least 0.76
   * - ring
     - ss_cold_low
     - kvco_max_ratio = 1.38389
     - at most 1.3
   * - ring
     - ff_hot_low
     - kvco_min_ratio = 0.418851
     - at least 0.76
   * - ring
     - ff_hot_low
     - kvco_max_ratio = 1.53337
     - at most 1.3

Every other figure named by a block target is inside it at every point where the bench ran. lpf, mmd and div8 have no figure outside their targets.

The drawn ring and the loop at the crossings
--------------------------------------------

The ring bench (``--samples 0``) and the loop bench were run once at four crossings on the circuits of commit 6a60c53, with the extracted twin ring, outside CI. The runs at ss_cold_low and ff_hot_low used ``--at`` on ss_hot and ff_cold, and those at ss_bcs and ff_wcs the scratch configuration above. A dash marks a figure inside its row.

.. list-table::
   :header-rows: 1

   * - Point
     - f_high_mhz
     - f_low_mhz
     - overlap_min_pct
     - analog_units
     - kvco_min_ratio
     - kvco_max_ratio
     - supply_pushing_pct_per_v
     - header_vds_min_v
   * - ss_cold_low
     - 1355.4
     - 393.8
     - 73.3
     - 3.87
     - 0.470
     - 1.085
     - 24.8
     - 0.218
   * - ff_hot_low
     - 2152.3
     - 862.2
     - 68.4
     - 3.85
     - 0.763
     - 1.210
     - 17.4
     - 0.324
   * - ss_bcs
     - 1944.1
     - 709.9
     - 67.2
     - 3.60
     - 0.752
     - 1.000
     - 62.2
     - 0.181
   * - ff_wcs
     - 1426.6
     - 457.4
     - 76.1
     - 4.49
     - 0.688
     - 1.330
     - 11.7
     - 0.450

Out of their rows are kvco_min_ratio at ss_cold_low, ss_bcs and ff_wcs, kvco_max_ratio at ff_wcs, f_low at ff_hot_low and supply_pushing at ss_bcs, where the header has the least drop across it (0.181 V). The monotonic, unit_cap and twin_pull rows hold at every point (step_min_pct 1.41 to 1.73, c_unit_margin 2.87 to 3.69, twin_pull 0.468 to 0.479).

f_low at fast transistors and 125 °C is now a row of its own configuration, ``signoff/ring_hot.toml``, judged at 1.14 V and 1.26 V with bcs passives in every CI run. The bank's unit was enlarged for it (design notes, Slowest band at fast transistors and heat), and the other points of this table were not run again on the enlarged bank.

.. list-table::
   :header-rows: 1

   * - Point
     - Loop bench
     - lock_held
     - static_phase_ps
     - power_mw
     - duty_pct
     - model_error_pct
     - Band, code
   * - ss_cold_low
     - stopped at the model comparison
     - settling run locked (last edge +3.0 ps)
     - 
     - 
     - 
     - 
     - 3, 10
   * - ff_hot_low
     - completed
     - 1
     - 34.0
     - 2.23
     - 46.2
     - 4.7
     - 24, 24
   * - ss_bcs
     - completed
     - 1
     - 27.1
     - 2.14
     - 48.5
     - 6.4
     - 16, 20
   * - ff_wcs
     - stopped at the transistor run's operating point
     - settling run locked (last edge -35.1 ps, spread 1.8 ps)
     - 
     - 
     - 
     - 
     - 5, 9

At ss_cold_low the settling run ended one edge past the model's 150 cycles, and the comparison refused the unequal lists. The bench now compares the edges both have (commit d15f5b0), and the point was not run again. At ff_wcs the settling run locked, but the operating point of the transistor run's first probe failed with a time step too small on ref_clk, also without gmin stepping, so the transistor run at that point is open.

