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

PERFORMANCE_TABLE

Loop design
-----------

The filter is R = 15 kΩ in rppd in series with C1 = 40 pF, with C2 = 1.2 pF across it, both in cap_cmim. After the band is chosen, the logic counts that band over 32 reference cycles with the filter preset to vlo and to vhi and sets the pump code to round(60·N / (count at vlo − count at vhi)), held to 1 to 63. The gain of 60 places the bandwidth at the centre of the allowed range over the three corners in the loop model. The pump's LSB is 2.5 µA nominal (2.39, 2.79 and 2.30 µA measured at tt, ss_hot and ff_cold), and the codes in use run from about 15 at ss_hot to about 31 at ff_cold.

Lock takes about 16.5 µs from the release of rst_n, the walk of all 32 bands included. The logic's guide (``doc/logic.rst``) gives the sequence and the registers.
