havring datasheet
=================

havring is an integer-N charge-pump PLL hard macro for IHP SG13G2. It multiplies a 50 MHz reference by N = 16 to 20 and gives 800 MHz to 1.0 GHz at clk_out, into a 0.5 pF clock-tree load. The oscillator is a twin ring with 32 switched-MIM bands and an analog-gated load per stage that the loop filter drives.

This release contains the analog part on transistors with the twin ring drawn and extracted, the logic in SystemVerilog and the edge-by-edge loop model. The jitter estimate and the logic's stock flow are not built yet. Every figure below says whether it comes from the extracted ring, the schematic or the model with the logic.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supplies vdda, vddd
     - 1.2 V ±5%
   * - Junction temperature
     - -40 to 125 °C
   * - Reference
     - 50 MHz, CMOS levels
   * - Output
     - 800 MHz to 1.0 GHz, 50 MHz steps, into 0.5 pF
   * - Devices
     - sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim

Macro ports
-----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - Ring, bias, pump, filter and comparators
   * - vddd, vssd
     - supply
     - Driver, dividers and logic
   * - ref_clk
     - in
     - 50 MHz reference, also the register clock
   * - rst_n
     - in
     - Asynchronous reset, active low; its release starts the power-up sequence
   * - psel, penable, pwrite, paddr[5:0], pwdata[15:0]
     - in
     - APB register port on ref_clk (registers in the logic guide)
   * - prdata[15:0], pready
     - out
     - APB read data and ready
   * - clk_out
     - out
     - Output clock, held low until lock
   * - lock, fault
     - out
     - Lock, and the monitor's sticky fault

Performance
-----------

Every figure comes from run (A), the sign-off run named in the README's results, and the table is printed from its logs by ``scripts/results_table.py``. The ring's rows are of the extracted ring.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - f_high, band 0 at the corner's vtl (MHz)
     - extracted ring
     - ≥ 1000
     - 1646
     - 1408
     - 2058
   * - f_low, band 31 at the corner's vth (MHz)
     - extracted ring
     - ≤ 800
     - 551
     - 451
     - 748
   * - band_overlap (% of a band's fine range)
     - extracted ring
     - ≥ 25
     - 73.3
     - 70.5
     - 73.7
   * - monotonic, least band step at vmid (%)
     - extracted ring
     - ≥ 0.5
     - 1.56
     - 1.61
     - 1.47
   * - analog_worth (unit loads)
     - extracted ring
     - ≥ 1.5
     - 4.14
     - 3.92
     - 4.21
   * - kvco_low, least gain over vtl to vth against vmid
     - extracted ring
     - ≥ 0.76
     - 0.774
     - 0.816
     - 0.687
   * - kvco_high, greatest gain against vmid
     - extracted ring
     - ≤ 1.3
     - 1.165
     - 1.045
     - 1.222
   * - unit_cap, C_u / (2 C_in/31 + C_j)
     - extracted ring
     - ≥ 1.0
     - 3.26
     - 3.68
     - 2.85
   * - C_u, unit MIM (fF)
     - kit cells
     -  
     - 4.10
     - 4.48
     - 3.71
   * - C_in, stage input (fF)
     - kit cells
     -  
     - 15.18
     - 14.42
     - 16.03
   * - C_j, unit switch junction (fF)
     - kit cells
     -  
     - 0.277
     - 0.289
     - 0.268
   * - fixed load on a stage node (fF)
     - extracted ring
     -  
     - 24.8
     - 24.7
     - 25.0
   * - twin_pull (row at tt)
     - extracted ring
     - 0.25 to 0.75
     - 0.475
     - 0.471
     - 0.479
   * - span, band 0 over band 31 at vmid (stretch)
     - extracted ring
     -  
     - 2.70
     - 2.84
     - 2.49
   * - f_mid, band 15 at vmid (MHz, stretch)
     - extracted ring
     -  
     - 818
     - 676
     - 1087
   * - supply_pushing, band 15 at vmid (%/V, own row)
     - extracted ring
     - -25 to 25
     - 14.2
     - 19.2
     - 12.7
   * - header_headroom, least drop across the header (V, own row)
     - extracted ring
     - ≥ 0.15
     - 0.320
     - 0.255
     - 0.382
   * - drawn_ratio, band 0 drawn over bare schematic (own row)
     - extracted and schematic ring
     - ≥ 0.8
     - 0.856
     - 0.842
     - 0.874
   * - band 0 at vmid, drawn (MHz)
     - extracted ring
     -  
     - 1528
     - 1314
     - 1919
   * - band 0 at vmid, bare schematic (MHz)
     - schematic ring
     -  
     - 1784
     - 1560
     - 2196
   * - lock_time, from reset, walk included (µs)
     - model
     - ≤ 20
     - 16.68
     - 16.40
     - 16.96
   * - bw_low, least bandwidth over the bands in use (MHz)
     - model
     - ≥ 1.5
     - 1.87
     - 1.98
     - 2.13
   * - bw_high, greatest bandwidth (MHz)
     - model
     - ≤ 3.5
     - 2.43
     - 2.53
     - 2.42
   * - peaking (dB)
     - model
     - ≤ 2
     - 1.17
     - 0.97
     - 1.26
   * - monitor error at N = 16 and 20 (%)
     - model
     - ≤ 0.1
     - 0.000
     - 0.000
     - 0.000
   * - drift_hold (1 held)
     - model
     - 1
     - 1
     - 1
     - 1
   * - clk_out overspeed with out_en high (%, own row)
     - model
     - ≤ 1
     - 0.84
     - 1.02
     - 0.80
   * - divider errors at N = 16 to 20
     - schematic, model bench
     - 0
     - 0
     - 0
     - 0
   * - prescaler_recovery, worst of 16 starts (cycles)
     - schematic, model bench
     - ≤ 8
     - 5
     - 5
     - 5
   * - lock_tt and lock_all (1 held)
     - settling and transistor runs
     - 1
     - 1
     - 1
     - 1
   * - static_phase (ps)
     - settling run
     - ≤ 100
     - 8.0
     - 50.2
     - 4.1
   * - power, vdda and vddd at 1.0 GHz (mW)
     - transistor run
     - ≤ 14 at tt
     - 2.07
     - 1.76
     - 2.53
   * - duty at clk_out (%)
     - transistor run
     - 40 to 60
     - 44.1
     - 47.7
     - 42.1
   * - model_match, model against the settling run (%)
     - model and settling run
     - ≤ 20
     - 4.0
     - 5.6
     - 2.9
   * - band in the loop
     - loop bench
     -  
     - 9
     - 5
     - 18
   * - pump code in the loop
     - loop bench
     -  
     - 13
     - 11
     - 16
   * - spur, reference spur (dBc, row at ss_hot)
     - extracted ring's gain, spur bench
     - ≤ -33
     - -74.2
     - -72.6
     - -72.3
   * - pump_match, source against sink over 0.40 to 0.75 V (%)
     - schematic, spur bench
     - ≤ 5
     - 2.66
     - 3.10
     - 2.95
   * - detector and pump offset, no mismatch (ps)
     - schematic, spur bench
     -  
     - 15.3
     - 37.2
     - 22.6
   * - CPU time, ring bench (s)
     -  
     -  
     - 343
     - 350
     - 340
   * - CPU time, model bench (s)
     -  
     -  
     - 805
     - 770
     - 787
   * - CPU time, loop bench (s)
     -  
     -  
     - 732
     - 650
     - 722
   * - CPU time, spur bench (s)
     -  
     -  
     - 235
     - 229
     - 240
   * - err1 with fb late (ns, own row)
     - schematic, phwin
     - 0.7 to 1.3
     - 0.950
     - 1.157
     - 0.735
   * - err1 with fb early (ns, own row)
     - schematic, phwin
     - 0.7 to 1.3
     - 1.000
     - 1.233
     - 0.784
   * - err2 with fb late (ns, own row)
     - schematic, phwin
     - 1.5 to 2.5
     - 1.888
     - 2.327
     - 1.522
   * - err2 with fb early (ns, own row)
     - schematic, phwin
     - 1.5 to 2.5
     - 1.953
     - 2.403
     - 1.514

Run (A) is named in the README's results. The corners are tt (1.2 V, 27 °C), ss_hot (1.14 V, 125 °C, passives wcs) and ff_cold (1.26 V, -40 °C, passives bcs). The jitter and the logic's routed power wait for their benches.

Twin ring
---------

The twin ring is drawn (``layout/twinring.py``, about 31 by 201 µm) and every ring, model, loop and spur figure above comes from its extraction. Each of the two stages carries three fine cells of one unit, seven coarse cells of four units and four analog slices, each a pair of MIM capacitors between the two rings' nodes over one NMOS switch. A saturated header of 112 fingers (2 µm by 1 µm) starves both rings from a current that the bias block's cascoded reference sets, so the ring pushes 14, 19 and 13 %/V at tt, ss_hot and ff_cold.

The unit capacitor must exceed 2·C_in/31 + C_j, so that a fine step is never lost to the stage input and the off switch's junction. The table gives the condition's terms and the fixed load that the drawing leaves on a stage node with every switch off, from the ``ring`` bench of run (A). The fixed load is about six units, and the bank's span over the extracted ring, band 0 over band 31 at vmid, is 2.70 at tt against a slow-to-fast spread of 1.61 (span_over_spread 1.68, goal at least 1.25).

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_hot
     - ff_cold
   * - C_u, unit MIM (fF)
     - 4.10
     - 4.48
     - 3.71
   * - C_in, stage input (fF)
     - 15.18
     - 14.42
     - 16.03
   * - C_j, unit switch junction (fF)
     - 0.277
     - 0.289
     - 0.268
   * - fixed load on a stage node (fF)
     - 24.8
     - 24.7
     - 25.0
   * - C_u / (2 C_in/31 + C_j)
     - 3.26
     - 3.68
     - 2.85
   * - span, band 0 over band 31 at vmid
     - 2.70
     - 2.84
     - 2.49

Loop design
-----------

The filter is R = 15 kΩ in rppd in series with C1 = 40 pF, with C2 = 1.2 pF across it, both in cap_cmim. After the band is chosen, the logic counts that band over 32 reference cycles with the filter preset to vlo and to vhi and sets the pump code to round(60·N / (count at vlo − count at vhi)), held to 1 to 63. The gain of 60 places the bandwidth at the centre of the allowed range over the three corners in the loop model. The pump's LSB is 2.5 µA nominal (2.44, 2.11 and 3.04 µA measured at code 16 at tt, ss_hot and ff_cold in the ``model`` bench of run (A)), and the codes in use run from 10 at ss_hot to 22 at ff_cold.

Lock takes about 16.5 µs from the release of rst_n, the walk of all 32 bands included. The logic's guide (``doc/logic.rst``) gives the sequence and the registers.
