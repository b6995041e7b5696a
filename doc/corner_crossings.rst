Corner crossings
================

The three sign-off corners (tt, ss_hot and ff_cold) pair slow transistors with heat and low supply, and fast transistors with cold and high supply. The crossings below pair them the other way, and pair each transistor corner with the opposite passives. Every block bench was run once at each crossing that applies to it, on the schematics, outside CI, with ``signoff sim`` on one thread. The ring bench was run at two of them with ``--samples 0``.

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

The start-up holds at every point. The unit current follows the rppd corner and the transistors together, from 6.28 µA at ss_cold_low to 16.29 µA at ff_hot_low, that is 37% below and 63% above the 10 µA target. The taps are ratiometric. Each tap divided by the supply agrees within 0.1% of the supply across the five points (v_mid is 0.478 to 0.480 of vdd).

.. list-table::
   :header-rows: 1

   * - Point
     - t_start_ns
     - i_unit_ua
     - i_unitp_ua
     - i_hdr_ua
     - v_lo
     - v_mid
     - v_hi
     - i_off_na
   * - ss_cold_low
     - 111.89
     - 6.2814
     - 6.3149
     - 25.729
     - 0.37989
     - 0.54612
     - 0.71235
     - 0.07061
   * - ss_cold_high
     - 106.73
     - 6.7854
     - 6.7607
     - 28.987
     - 0.42008
     - 0.60389
     - 0.7877
     - 0.099923
   * - ff_hot_low
     - 90.771
     - 16.289
     - 16.284
     - 66.808
     - 0.37995
     - 0.54623
     - 0.7125
     - 754.87
   * - ss_bcs
     - 92.07
     - 15.212
     - 15.408
     - 59.501
     - 0.37933
     - 0.54534
     - 0.71134
     - 79.576
   * - ff_wcs
     - 102.67
     - 7.3658
     - 7.2285
     - 33.664
     - 0.42046
     - 0.60444
     - 0.78842
     - 1.2577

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

R, C1 and C2 follow the passives alone. They read 32.6 kΩ, 22.1 pF and 0.711 pF with wcs and 27.5 kΩ, 18.1 pF and 0.592 pF with bcs. Leakage and injection stay far inside their limits. The largest leakage is 0.66 nA at ff_hot_low.

.. list-table::
   :header-rows: 1

   * - Point
     - r_kohm
     - c1_pf
     - c2_pf
     - i_leak_na
     - q_inject_mv
     - q_inject_lo_mv
     - q_inject_hi_mv
     - t_settle_mid_ns
   * - ss_cold_low
     - 32.6318
     - 22.1294
     - 0.711494
     - 0.000428879
     - 0.0115
     - 0.0126
     - 0.0274
     - 2440.17
   * - ss_cold_high
     - 32.6318
     - 22.1293
     - 0.711494
     - 0.000588418
     - 0.0288
     - -0.0254
     - 0.0315
     - 2168.94
   * - ff_hot_low
     - 27.5082
     - 18.1468
     - 0.591845
     - 0.660483
     - 0.0457
     - -0.0131
     - 0.067
     - 1794.48
   * - ss_bcs
     - 27.508
     - 18.147
     - 0.59185
     - 0.49685
     - 0.0195
     - 0.0034
     - 0.0431
     - 1913.9
   * - ff_wcs
     - 32.632
     - 22.129
     - 0.71149
     - 0.0068794
     - -0.0076
     - -0.033
     - 0.0367
     - 2094.6

Window comparator
-----------------

Every vwin run failed, so vwin has no valid figure at any crossing.

At ss_cold_low and ss_cold_high the ramp run completed, but in the overdrive run ``od_low`` never fell after the eighth reference edge, with the input 2 mV above the mean of the measured low trips. The log ends with:

.. code-block:: text

   Error: measure  o8  when(WHEN) : out of interval
    meas tran o8 when v(od_low)=5.700000e-01 fall=1 td=140n failed!

so t_resolve_ns was not printed. At ss_cold_high the same message reads ``v(od_low)=6.300000e-01``. At both points the low comparator's rising trip lies below its falling trip (467.737 and 469.991 mV at ss_cold_low, 466.62 and 470.091 mV at ss_cold_high), so the 2 mV step from their mean may not cross the falling trip at all. Whether the comparator or the bench's step size is at fault has not been checked.

At ff_hot_low the ramp transient stopped at 6.0 µs:

.. code-block:: text

   doAnalyses: TRAN:  Timestep too small; time = 6.00541e-06, timestep = 1.25e-21: trouble with node "xbref.net1"
   tran simulation(s) aborted

The node is inside the reference clock buffer of the bench, not the comparator.

The figures that these failed runs printed before they stopped are listed below for reference only. None of them counts as a pass.

.. list-table::
   :header-rows: 1

   * - Point
     - offset_high_mv
     - offset_low_mv
     - q_kick_fc
     - t_resolve_ns
     - Run
   * - ss_cold_low
     - -0.2194
     - -1.13605
     - 2.78966
     - not printed
     - failed (measure o8)
   * - ss_cold_high
     - 0.3114
     - -1.64405
     - 2.93275
     - not printed
     - failed (measure o8)
   * - ff_hot_low
     - -0.34045
     - not printed
     - not printed
     - not printed
     - failed (timestep too small)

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

Twin ring
---------

Both ring runs completed, and ``signoff sim`` returned 1 only because rows were missed. The frequency plan holds at both points. The gain flatness does not. At ss_cold_low the tuning curve is nearly flat from 0.475 to 0.525 V in every band, where the frequency moves by at most 0.22% (band 0 reads 1455.9 and 1454.8 MHz in the run's ``tuning.csv``), so kvco_min_ratio falls to 0.0024.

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
