havring datasheet
=================

havring is an integer-N charge-pump PLL hard macro for IHP SG13G2. It multiplies a 50 MHz reference by N = 16 to 20 and gives 800 MHz to 1.0 GHz at clk_out, into a 0.5 pF clock-tree load. The oscillator is a twin ring with 32 switched-MIM bands and an analog-gated load per stage that the loop filter drives.

This release contains the analog part on transistors and its benches. The logic, the loop model and the layout are not built yet, so the logic's outputs are held at their closing state in the loop bench, and every figure below is from the schematic.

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
     - Asynchronous reset, active low (logic, not built yet)
   * - psel, penable, pwrite, paddr[5:0], pwdata[15:0]
     - in
     - APB register port (logic, not built yet)
   * - prdata[15:0], pready
     - out
     - APB read data and ready (logic, not built yet)
   * - clk_out
     - out
     - Output clock, held low until lock
   * - lock, fault
     - out
     - Lock and the monitor's sticky fault (logic, not built yet)

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Highest frequency, band 0 at vctrl 0.475 V
     - at least 1000 MHz
     - 1563 MHz
     - 1093 MHz
     - 2121 MHz
   * - Lowest frequency, band 31 at vctrl 0.675 V
     - at most 800 MHz
     - 488 MHz
     - 322 MHz
     - 727 MHz
   * - Least band step at vmid
     - at least 0.5%
     - 1.90%
     - 1.95%
     - 1.83%
   * - Least band overlap
     - at least 25%
     - 56.4%
     - 48.2%
     - 60.7%
   * - Ring gain over 0.475 to 0.675 V against vmid
     - 0.76 to 1.3
     - 0.92 to 1.21
     - 0.83 to 1.21
     - 0.81 to 1.27
   * - Lock held at N = 20 after a 2 ns phase step
     - held
     - held
     - held
     - held
   * - Static phase error
     - at most 100 ps
     - 88.7 ps
     - 9.7 ps
     - 63.2 ps
   * - Power of vdda and vddd at 1.0 GHz
     - at most 14 mW (tt)
     - 1.92 mW
     - 1.66 mW
     - 2.32 mW
   * - Duty cycle at clk_out into 0.5 pF
     - 40 to 60%
     - 50.1%
     - 54.1%
     - 48.4%

The corners are tt (1.2 V, 27 °C), ss_hot (1.14 V, 125 °C, passives wcs) and ff_cold (1.26 V, -40 °C, passives bcs). Every figure is from the schematic, made by the sign-off run of the ``ring`` and ``loop`` benches. Jitter, spur, bandwidth, lock time and the monitor's error wait for the spur bench and the loop model.

Loop design
-----------

The filter is R = 30 kΩ in rppd in series with C1 = 20 pF, with C2 = 0.6 pF across it, both in cap_cmim. The pump current is set for an open-loop crossover Icp·R·|Kvco|/(2π·N) of 1.6 MHz from the ring gain measured in the chosen band. The pump's LSB is 2.5 µA nominal (2.38 to 2.43 µA measured), and its codes run from 1 to 63.
