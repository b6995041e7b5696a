havring datasheet
=================

havring is an integer-N charge-pump PLL hard macro for IHP SG13G2. It multiplies a 50 MHz reference by N = 16 to 20 and gives 800 MHz to 1.0 GHz at clk_out, into a 0.5 pF clock-tree load. The oscillator is a twin ring with 32 switched-MIM bands and an analog-gated load per stage that the loop filter drives.

This release contains the analog part on transistors, the logic in SystemVerilog and the edge-by-edge loop model. The layout, the spur bench, the jitter estimate and the logic's stock flow are not built yet. Every figure below says whether it comes from the schematic or from the model with the logic.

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

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source and run
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - f_high, band 0 at the corner's vtl (MHz)
     - schematic, ring (A)
     - ≥ 1000
     - 1555
     - 1102
     - 2085
   * - f_low, band 31 at the corner's vth (MHz)
     - schematic, ring (A)
     - ≤ 800
     - 487
     - 325
     - 723
   * - band_overlap (% of a band's fine range)
     - schematic, ring (A)
     - ≥ 25
     - 56.5
     - 47.9
     - 60.9
   * - monotonic, least band step at vmid (%)
     - schematic, ring (A)
     - ≥ 0.5
     - 1.90
     - 1.95
     - 1.81
   * - analog_worth (unit loads)
     - schematic, ring (A)
     - ≥ 1.5
     - 2.35
     - 1.99
     - 2.59
   * - kvco_low, least gain over vtl to vth against vmid
     - schematic, ring (A)
     - ≥ 0.76
     - 0.933
     - 0.893
     - 0.815
   * - kvco_high, greatest gain against vmid
     - schematic, ring (A)
     - ≤ 1.3
     - 1.230
     - 1.246
     - 1.188
   * - unit_cap, C_u / (2 C_in/31 + C_j)
     - schematic, ring (A)
     - ≥ 1.0
     - 3.44
     - 3.84
     - 3.01
   * - twin_pull (row at tt)
     - schematic, ring (A)
     - 0.25 to 0.75
     - 0.483
     - 0.479
     - 0.477
   * - span, band 0 over band 31 at vmid (stretch)
     - schematic, ring (A)
     -  
     - 2.99
     - 3.21
     - 2.71
   * - f_mid, band 15 at vmid (MHz, stretch)
     - schematic, ring (A)
     -  
     - 732
     - 496
     - 1060
   * - lock_time, from reset, walk included (µs)
     - model with the logic, block tables from the schematic, model
     - ≤ 20
     - 16.80
     - 16.56
     - 17.36
   * - bw_low, least bandwidth over the bands in use (MHz)
     - model with the logic, block tables from the schematic, model
     - ≥ 1.5
     - 1.84
     - 2.77
     - 1.56
   * - bw_high, greatest bandwidth (MHz)
     - model with the logic, block tables from the schematic, model
     - ≤ 3.5
     - 2.28
     - 3.31
     - 1.95
   * - peaking (dB)
     - model with the logic, block tables from the schematic, model
     - ≤ 2
     - 1.20
     - 0.78
     - 1.61
   * - monitor error at N = 16 and 20 (%)
     - model with the logic, block tables from the schematic, model
     - ≤ 0.1
     - 0.000
     - 0.000
     - 0.000
   * - drift_hold (1 held)
     - model with the logic, block tables from the schematic, model
     - 1
     - 0
     - 0
     - 0
   * - clk_out overspeed with out_en high (%, own row)
     - model with the logic, block tables from the schematic, model
     - ≤ 1
     - 9.3
     - 9.2
     - 8.5
   * - divider errors at N = 16 to 20
     - schematic, model (B)
     - 0
     - 0
     - 0
     - 0
   * - prescaler_recovery, worst of 16 starts (cycles)
     - schematic, model (B)
     - ≤ 8
     - 5
     - 5
     - 5
   * - err1 with fb late (ns, own row)
     - schematic, phwin (C)
     - 0.7 to 1.3
     - 0.950
     - 1.157
     - 0.735
   * - err1 with fb early (ns, own row)
     - schematic, phwin (C)
     - 0.7 to 1.3
     - 1.000
     - 1.233
     - 0.784
   * - err2 with fb late (ns, own row)
     - schematic, phwin (C)
     - 1.5 to 2.5
     - 1.888
     - 2.327
     - 1.522
   * - err2 with fb early (ns, own row)
     - schematic, phwin (C)
     - 1.5 to 2.5
     - 1.953
     - 2.403
     - 1.514
   * - lock_tt and lock_all (1 held)
     - settling run and transistor run, loop (D)
     - 1
     - 1
     - 1
     - 1
   * - static_phase (ps)
     - settling run, loop (D)
     - ≤ 100
     - 9.3
     - 49.1
     - 4.3
   * - power, vdda and vddd at 1.0 GHz (mW)
     - schematic, transistor run, loop (D)
     - ≤ 14 at tt
     - 2.12
     - 1.82
     - 2.57
   * - duty at clk_out (%)
     - schematic, transistor run, loop (D)
     - 40 to 60
     - 50.0
     - 54.1
     - 48.4
   * - model_match, model against the settling run (%)
     - model and settling run, loop (D)
     - ≤ 20
     - 4.0
     - 5.7
     - 2.9
   * - band in the loop
     - loop (D)
     -  
     - 7
     - 1
     - 17
   * - pump code in the loop
     - loop (D)
     -  
     - 18
     - 16
     - 24
   * - CPU time, ring bench (s)
     - (A)
     -  
     - 375
     - 443
     - 344
   * - CPU time, model bench (s)
     - (B)
     -  
     - 949
     - 1226
     - 1182
   * - CPU time, loop bench (s)
     - (D)
     -  
     - 1226
     - 930
     - 1049

The runs (A) to (D) are named in the README's results. The corners are tt (1.2 V, 27 °C), ss_hot (1.14 V, 125 °C, passives wcs) and ff_cold (1.26 V, -40 °C, passives bcs). Jitter, spur and the logic's routed power wait for their benches.

Loop design
-----------

The filter is R = 15 kΩ in rppd in series with C1 = 40 pF, with C2 = 1.2 pF across it, both in cap_cmim. After the band is chosen, the logic counts that band over 32 reference cycles with the filter preset to vlo and to vhi and sets the pump code to round(60·N / (count at vlo − count at vhi)), held to 1 to 63. The gain of 60 places the bandwidth at the centre of the allowed range over the three corners in the loop model. The pump's LSB is 2.5 µA nominal (2.39, 2.79 and 2.30 µA measured at tt, ss_hot and ff_cold), and the codes in use run from about 15 at ss_hot to about 31 at ff_cold.

Lock takes about 16.5 µs from the release of rst_n, the walk of all 32 bands included. The logic's guide (``doc/logic.rst``) gives the sequence and the registers.
