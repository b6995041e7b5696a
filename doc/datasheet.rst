havring datasheet
=================

havring is an integer-N charge-pump PLL hard macro in IHP SG13G2 that clocks the core and bus of a system on chip. It multiplies a 50 MHz reference by N = 16 to 20 and drives 800 MHz to 1.0 GHz, in 50 MHz steps, into a 0.5 pF clock tree at ``clk_out``. You give it a reference, a reset and an APB register port on the reference clock, and it powers itself up, chooses its band, locks and then raises ``lock`` and releases ``clk_out``.

The loop is a phase-frequency detector, a 6-bit charge pump, a passive filter, a twin ring oscillator and a multi-modulus divider. The twin ring is two three-stage rings joined by a merging NAND and loaded by switched MIM capacitors between the rings. Thirty-two bands are set by the switches (band 0 is the fastest), and four analog-gated load slices in each stage, driven by the filter, tune within a band. Raising the control voltage adds load and slows the ring. A Johnson prescaler divides the ring by 8 for the logic's frequency counts, a phase window flags phase errors over about 1 ns (``err1``) and 2 ns (``err2``), and two clocked comparators report when the filter's capacitor leaves its window (``vc_high`` above vth, ``vc_low`` below vtl).

The logic runs on ``ref_clk``. At power-up it counts every band, searches for the band that holds the target, sets the pump current from that band's measured slope, closes the loop and declares lock. While locked it watches for loss of lock, steps the band if the control voltage stays out of its window, and measures the output frequency against limits that you program. The logic is synthesisable SystemVerilog, and the logic bench of run (G) mapped it onto 5,352 sg13g2_stdcell cells. ``doc/logic.rst`` describes its internals.

Loop design
-----------

The filter is R = 15 kΩ in rppd in series with C1 = 40 pF, with C2 = 1.2 pF across both, the capacitors in cap_cmim. The pump's LSB is 2.5 µA nominal (2.44, 2.11 and 3.04 µA at code 16 at tt, ss_hot and ff_cold, measured on the schematic by the model bench of run (E)). After the band is chosen, the logic counts that band over 32 reference cycles with the filter preset to vlo and to vhi and sets the pump code to

   icp_trim = round(GAIN × N / (count at vlo − count at vhi))

held to 1 to 63, with 63 taken if the slope is zero or negative. GAIN resets to 60, which centres the bandwidth over the three corners in the loop model.

The twin ring is the one drawn block (``layout/twinring.py``, 31.2 by 209.0 µm). Each stage carries three fine cells of one unit, seven coarse cells of four units and the four analog slices. A saturated header of 112 fingers (2 µm by 1 µm) starves both rings from a current that the bias block's cascoded reference sets. The header's gate (vhdr) is fed from the bias block's diode through a low-pass of 300 kΩ and 30 pF to vdda, with a time constant near 10 µs, which keeps the bias block's own noise off the ring. A bypass across the resistor holds vhdr on the diode from bias_en until the sequencer raises ``hdr_rel``, 64 reference cycles after ring_en, so that the 32 pF's slew and the ring's start settle before the filter is let in.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supplies vdda and vddd
     - 1.2 V ±5%
   * - Junction temperature
     - -40 to 125 °C
   * - Reference ``ref_clk``
     - 50 MHz, CMOS levels on vddd
   * - Divide ratio N
     - 16 to 20
   * - Output ``clk_out``
     - 800 MHz to 1.0 GHz in 50 MHz steps, into 0.5 pF
   * - Devices
     - sg13_lv_nmos, sg13_lv_pmos, rppd, rsil, cap_cmim and sg13g2_stdcell

The sign-off corners are tt (1.2 V, 27 °C), ss_hot (1.14 V, 125 °C, passives wcs) and ff_cold (1.26 V, -40 °C, passives bcs). The ring runs fastest at fast transistors and 125 °C, so its slowest band is also held at or below 800 MHz there, at 1.14 V and 1.26 V with bcs passives (``signoff/ring_hot.toml``).

Macro ports
-----------

The vdda domain holds the bias, pump, filter, window comparators and ring. The vddd domain holds the detector, phase window, divider, prescaler, output driver and logic.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - Port
     - Direction
     - Domain
     - Function
   * - vdda, vssa
     - supply
     - vdda
     - Analog supply and ground
   * - vddd, vssd
     - supply
     - vddd
     - Digital supply and ground
   * - ref_clk
     - in
     - vddd
     - 50 MHz reference. It also clocks the logic, the registers and the window comparators, which sit on vdda.
   * - rst_n
     - in
     - vddd
     - Asynchronous reset, active low. Its release is synchronized to ``ref_clk`` in two cycles and starts the power-up sequence.
   * - psel, penable, pwrite
     - in
     - vddd
     - APB control, sampled on the rising edge of ``ref_clk``
   * - paddr[5:0]
     - in
     - vddd
     - APB byte address. Only paddr[5:2] is decoded.
   * - pwdata[15:0]
     - in
     - vddd
     - APB write data
   * - prdata[15:0]
     - out
     - vddd
     - APB read data, driven while psel is high and pwrite is low, zero otherwise
   * - pready
     - out
     - vddd
     - Tied high, so every transfer completes without wait states
   * - clk_out
     - out
     - vddd
     - Output clock into 0.5 pF. It is held low while ``out_en`` is low, that is until lock and across every relock.
   * - lock
     - out
     - vddd
     - Loop locked, from a flip-flop on ``ref_clk``
   * - fault
     - out
     - vddd
     - Sticky frequency monitor fault, the mon_fault bit of STATUS

Pins between the analog part and the logic
------------------------------------------

These pins are internal to the macro. Their direction is given from the analog part (``analog/havring_analog.sp``), and the domain is that of the analog block on the pin. The logic drives every control from a flip-flop on ``ref_clk``, except ``icp_trim`` and the band code, which are decoded from registers and are static between reference edges.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - Pin
     - Direction
     - Domain
     - Function
   * - bias_en
     - in
     - vdda
     - Enables the bias reference and its taps (vhdr, vlo, vtl, vmid, vth, vhi)
   * - hdr_rel
     - in
     - vdda
     - Low holds the ring header's gate (vhdr) on the bias diode through the start-up bypass, high lets in the header's gate filter. It must be low when ring_en rises and rise RELEASE_CYCLES = 64 reference cycles later. While bias_en is low the bypass holds whatever hdr_rel does.
   * - preset
     - in
     - vdda
     - Ties C1 to the tap that preset_sel picks and switches in the filter's own preset string
   * - preset_sel0, preset_sel1
     - in
     - vdda
     - Preset tap, 0 for vlo, 1 or 3 for vmid, 2 for vhi
   * - pump_en
     - in
     - vdda
     - Enables the charge pump
   * - icp_trim0 to icp_trim5
     - in
     - vdda
     - Pump code, 2.5 µA nominal an LSB
   * - fine_on0 to fine_on2
     - in
     - vdda
     - Fine load switches, a thermometer code of band[1:0]
   * - coarse_on0 to coarse_on6
     - in
     - vdda
     - Coarse load switches, a thermometer code of band[4:2]. Each switch that is on slows the ring, so band b = fine count + 4 × coarse count.
   * - ring_en
     - in
     - vdda
     - Starts the ring through the merging NAND
   * - n_sel0 to n_sel3
     - in
     - vddd
     - Divide ratio, N − 16
   * - mmd_rst
     - in
     - vddd
     - Holds the divider in reset with ``fb`` low
   * - out_en
     - in
     - vddd
     - Output gate. The driver retimes it through two flip-flops on the ring's own clock, so the gate opens and closes only while the ring's output is low and never shortens a pulse.
   * - fb
     - out
     - vddd
     - Divider output, the detector's feedback input
   * - div8
     - out
     - vddd
     - Prescaler output (ph3), the clock of the logic's wrap counter
   * - ph0 to ph3
     - out
     - vddd
     - Johnson phases of the prescaler, sampled on ``ref_clk``
   * - vc_high, vc_low
     - out
     - vdda
     - C1 above vth or below vtl, decided on the rising edge of ``ref_clk``
   * - err1, err2
     - out
     - vddd
     - Phase error over about 1 ns and 2 ns, from the phase window
   * - up, dn
     - out
     - vddd
     - Detector outputs, brought out for the benches. The logic does not use them.

Registers
---------

The register port is an APB slave clocked by ``ref_clk``, so the bus that drives it must run on the reference clock or cross into it. ``paddr`` is a byte address. The logic decodes ``paddr[5:2]`` and ignores ``paddr[1:0]``, so the ten registers lie 4 bytes apart from 0x00 to 0x24, each in the low 16 bits of its word. Addresses 0x28 to 0x3C read zero and ignore writes. A write takes effect on the ``ref_clk`` edge that ends its access phase and replaces every field of its register, so you should change a field of CTRL by reading, modifying and writing the whole register. The port has no pslverr, pstrb or pprot. The registers leave reset with the synchronized reset, so a write within two ``ref_clk`` cycles of the release of ``rst_n`` is lost.

Bits not listed read zero. Sticky STATUS bits are set by hardware and cleared by writing one to them. A set takes precedence over a clear in the same cycle.

.. list-table::
   :header-rows: 1
   :widths: 8 11 13 7 7 9 45

   * - Address
     - Register
     - Field
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0x00
     - CTRL
     - N
     - [4:0]
     - RW
     - 20
     - Divide ratio. Bits [3:0] are written and bit 4 always reads one, so N can be set from 16 to 31. The specified range is 16 to 20.
   * - 0x00
     - CTRL
     - auto_relock
     - [5]
     - RW
     - 1
     - After a loss of lock, open the loop and search again. When low, the loop stays closed and lock is qualified again.
   * - 0x00
     - CTRL
     - walk_en
     - [6]
     - RW
     - 1
     - Walk the 32 bands at power-up. When low, power-up runs the live search instead. It is read once, at the end of the ring step.
   * - 0x00
     - CTRL
     - band_override
     - [7]
     - RW
     - 0
     - Apply BAND value in place of the searched band while the loop is closed
   * - 0x00
     - CTRL
     - trim_override
     - [8]
     - RW
     - 0
     - Apply TRIM value as the pump code at once
   * - 0x04
     - STATUS
     - lock
     - [0]
     - R
     - 0
     - Loop locked. This bit rises and falls one ``ref_clk`` cycle ahead of the ``lock`` pin.
   * - 0x04
     - STATUS
     - lost_lock
     - [1]
     - R/W1C
     - 0
     - Lock was lost
   * - 0x04
     - STATUS
     - search_fail
     - [2]
     - R/W1C
     - 0
     - The target frequency lies outside band 0 at vlo to band 31 at vhi
   * - 0x04
     - STATUS
     - walk_fault
     - [3]
     - R/W1C
     - 0
     - The walk found a band faster than its predecessor (see WALK0 and WALK1)
   * - 0x04
     - STATUS
     - phase_fault
     - [4]
     - R/W1C
     - 0
     - An illegal prescaler phase was sampled
   * - 0x04
     - STATUS
     - mon_fault
     - [5]
     - R/W1C
     - 0
     - A monitor reading in lock fell outside MON_LO to MON_HI. This bit drives the ``fault`` pin.
   * - 0x04
     - STATUS
     - fast_step
     - [6]
     - R/W1C
     - 0
     - The backstop stepped to a faster band
   * - 0x08
     - BAND
     - value
     - [4:0]
     - RW
     - 0
     - Override band
   * - 0x08
     - BAND
     - in use
     - [12:8]
     - R
     - 0
     - Band applied to the ring
   * - 0x0C
     - TRIM
     - value
     - [5:0]
     - RW
     - 16
     - Override pump code
   * - 0x0C
     - TRIM
     - in use
     - [13:8]
     - R
     - 16
     - Pump code applied to the pump
   * - 0x10
     - MON_LO
     - limit
     - [15:0]
     - RW
     - 0x0000
     - Lower monitor limit, in prescaler cycles per 1,024 reference cycles
   * - 0x14
     - MON_HI
     - limit
     - [15:0]
     - RW
     - 0xFFFF
     - Upper monitor limit
   * - 0x18
     - MON_COUNT
     - reading
     - [15:0]
     - R
     - 0x0000
     - Last monitor reading, 128 N in lock
   * - 0x1C
     - WALK0
     - flags
     - [15:0]
     - R
     - 0x0000
     - Walk flags of bands 0 to 15, bit b for band b
   * - 0x20
     - WALK1
     - flags
     - [15:0]
     - R
     - 0x0000
     - Walk flags of bands 16 to 31
   * - 0x24
     - GAIN
     - gain
     - [9:0]
     - RW
     - 60
     - Pump trim gain. The reset value is the parameter ``TRIM_GAIN`` of ``havring_logic``.

After reset CTRL reads 0x0074 (N = 20 with auto_relock and walk_en) and TRIM reads 0x1010.

Power-up sequence
-----------------

The sequence starts when ``rst_n`` is released and runs without software. The steps and their cycle counts are those of ``logic/sequencer.sv``, counted from the release of ``rst_n`` at N = 20 with walk_en set, and the times are at 50 MHz. Every step but the acquisition is a fixed count.

.. list-table::
   :header-rows: 1
   :widths: 14 50 9 9 9

   * - Step
     - Action
     - Cycles
     - Ends at
     - µs
   * - Reset release
     - Two-stage synchronizer
     - 2
     - 2
     - 0.04
   * - Bias
     - bias_en high, preset to vmid, ring, pump and ``out_en`` off
     - 32
     - 34
     - 0.68
   * - Divider
     - mmd_rst held, n_sel loaded
     - 2
     - 36
     - 0.72
   * - Header
     - ring_en high with the header gate filter bypassed (``hdr_rel`` low)
     - 64
     - 100
     - 2.00
   * - Ring
     - ``hdr_rel`` high, and the first count window is discarded
     - 2
     - 102
     - 2.04
   * - Walk
     - Each band at vmid, 2 cycles to settle and 14 counted
     - 512
     - 614
     - 12.28
   * - Search
     - Last window stored, five search steps and the nearer of the bracketing pair
     - 11
     - 625
     - 12.50
   * - Lower bound
     - Band 0 at vlo, 24 cycles of preset settling and 14 counted
     - 38
     - 663
     - 13.26
   * - Trim at vlo
     - Chosen band at vlo, 2 to settle and 32 counted
     - 34
     - 697
     - 13.94
   * - Upper bound
     - Band 31 at vhi, 24 to settle and 14 counted
     - 38
     - 735
     - 14.70
   * - Trim at vhi
     - Chosen band at vhi, 2 to settle and 32 counted
     - 34
     - 769
     - 15.38
   * - Check
     - Last window stored, bounds compared with the target
     - 4
     - 773
     - 15.46
   * - Preset and trim
     - Preset back to vmid for 24 cycles while the pump code is divided
     - 25
     - 798
     - 15.96
   * - Close
     - Preset low, mmd_rst released and pump_en high on one edge
     - 1
     - 799
     - 15.98
   * - Acquire
     - Loop closed until 32 successive clean cycles, then ``lock`` and ``out_en`` rise together
     - 32 or more
     -
     -

The fixed part therefore takes 799 cycles (15.98 µs). The lock_time row of the performance table gives the whole time to lock. With walk_en low the ring step is followed by the live search of a relock, and the fixed part is 605 cycles (12.10 µs). The preset settling time is the parameter ``PRESET_SETTLE`` (24 cycles) of ``havring_logic``, and each cycle added to it costs three cycles of lock time.

The header step lets the ring's header settle through the start-up bypass of its gate filter before the filter is switched in. ``hdr_rel`` rises exactly ``RELEASE_CYCLES`` reference cycles after ``ring_en``, and the two discarded ring cycles follow it, so no count is taken with the bypass on. ``RELEASE_CYCLES`` is a parameter of ``havring_logic`` (64 cycles, 1.28 µs, from 1 to 256), and each cycle added to it costs one cycle of lock time. Only reset lowers ``ring_en`` and ``bias_en``, so ``hdr_rel`` then stays high through the walk, the trim, lock, backstop steps, relock, a change of N and a failed search. It falls together with ``bias_en`` and ``ring_en`` when ``rst_n`` is asserted.

While ``rst_n`` is low, the bias, ring, pump and output are off and the header filter's bypass is on, but ``preset`` is high, so the filter's preset string draws current (see Limitations).

Using the macro
---------------

Power-up and lock
~~~~~~~~~~~~~~~~~

1. Bring up vdda and vddd, start ``ref_clk`` and hold ``rst_n`` low.
2. Release ``rst_n``. The sequence then runs on its own.
3. To lock at an N other than 20, write CTRL with the new N between the third cycle after the release and the end of the walk at cycle 582 (11.64 µs). To skip the walk, clear walk_en in the same write before the ring step ends at cycle 70 (1.40 µs). An N written after the walk is taken when the loop closes, and the live search of a relock then runs first.
4. Wait for the ``lock`` pin or STATUS bit 0. ``clk_out`` starts with ``lock``, within two ring cycles, because the driver retimes ``out_en`` on the ring's clock.
5. Read STATUS. If search_fail is set, the target lies outside the ring's range, the loop stays open and ``clk_out`` stays low. The logic leaves this state only when you write another N or assert ``rst_n``. walk_fault with the set bits of WALK0 and WALK1 names a band that counted two or more counts faster than its predecessor, and phase_fault an illegal prescaler phase, which spoils the window it falls in and makes that window run again.
6. Program MON_LO and MON_HI (see Frequency monitor).

Loss of lock and relock
~~~~~~~~~~~~~~~~~~~~~~~

Once the loop is closed, lock is declared after 32 successive reference cycles in which ``err1`` is low and exactly one feedback edge arrives. A three-bit binary counter clocked by ``fb`` counts the feedback edges. Gates encode its value in Gray code, two flip-flops on the falling edge of ``ref_clk`` sample it, and on each rising edge the decoded count is compared with the previous one. A difference other than one is a slip. Note that the Gray code is formed after the counter rather than held in it, so a sample that meets a feedback edge can read a mixed code. In lock the feedback edges lie half a reference period from the sample, so this can only happen far from lock.

Lock is lost on a slip, or when ``err2`` is high on four successive cycles. On the next reference edge ``lock`` and ``out_en`` fall and lost_lock is set. With auto_relock set, the loop is opened and the live search runs. It counts band 0 at vlo and band 31 at vhi over 32 cycles, searches the bands by five 32-cycle counts at vmid, counts the chosen band at vlo and at vhi after 40 cycles of preset settling each, and closes the loop as at power-up. This takes a fixed 503 cycles (10.06 µs) from the edge that opens the loop to the close, followed by the acquisition. With auto_relock clear, the loop stays closed on the same band and pump code, ``out_en`` stays low, and lock is qualified again after 32 clean cycles.

To handle a loss of lock, read STATUS, wait for ``lock`` to return, and then clear lost_lock by writing 0x0002 to STATUS.

Changing N
~~~~~~~~~~

1. Write CTRL with the new N and the other fields unchanged. On the next reference edge ``lock`` and ``out_en`` fall, and the live search runs at the new N. lost_lock is not set.
2. Write the monitor limits for the new N. Write them after CTRL, because a window judged at the old N against the new limits would set mon_fault.
3. Wait for ``lock``, about 503 cycles (10.06 µs) plus the acquisition, or read search_fail if the new N lies outside the ring's range.

The same write also restarts a loop that failed its search.

Backstop band step
~~~~~~~~~~~~~~~~~~

While locked, the logic steps the band by one when ``vc_high`` or ``vc_low`` has been high on the same side for 256 successive reference cycles (5.12 µs), which brings the control voltage back toward vmid after a drift of temperature or supply. ``vc_high`` means that the filter holds the ring near its greatest analog load, so the band is too fast and band b + 1 is taken. ``vc_low`` takes band b − 1. No step is taken beyond band 0 or band 31. For 80 cycles (1.6 µs) after either step ``err2`` is ignored, while a slip still ends lock.

A step toward a slower band leaves ``out_en`` and ``lock`` high, and ``clk_out`` runs on through it.

A step toward a faster band could take ``clk_out`` above its target, so ``clk_out`` is held low across it:

1. The reference edge that applies band b − 1 also drops ``out_en``. The driver closes the gate within two ring cycles, so up to two cycles of the new band can reach ``clk_out`` before it is held low.
2. ``lock`` stays high throughout, and fast_step is set in STATUS.
3. The hold ends on the first cycle in which ``err1`` is low after it has been seen high. If ``err1`` is not seen high within 16 cycles, the hold ends then. ``out_en`` rises on the next edge, so ``clk_out`` is held low for at least 18 reference cycles (0.36 µs). While ``err1`` stays high, the hold goes on.
4. A loss of lock during the hold proceeds as above.

If you need to know when ``clk_out`` was held, read and clear fast_step. BAND bits [12:8] give the band in use after the step.

With band_override set, the ring runs on BAND value, so a backstop step does not reach the ring, although a faster step still holds ``out_en`` low. A write of BAND value while band_override is set and the loop is closed moves the ring at once and does not hold ``out_en``, so you should change the override only while the loop is open.

Frequency monitor
~~~~~~~~~~~~~~~~~

The monitor counts ring cycles over every 1,024 reference cycles (20.48 µs) and rounds the count to prescaler cycles, so MON_COUNT reads 128 N in lock (2,048 at N = 16 and 2,560 at N = 20). One count is 1/(128 N) of the frequency, under 0.05%. The windows run continuously from reset, out of lock as well, and a window in which an illegal prescaler phase was sampled is dropped, so MON_COUNT keeps its previous reading.

A reading below MON_LO or above MON_HI sets mon_fault, and with it the ``fault`` pin, only when the loop stayed locked through the whole window. The limits reset to 0x0000 and 0xFFFF, so the monitor cannot fault until you program them. To use it:

1. After lock, write MON_LO and MON_HI around 128 N with the margin that your clock budget allows.
2. Watch ``fault`` or poll STATUS bit 5. The fault opens nothing, so ``clk_out`` keeps running and the response is left to software.
3. Clear mon_fault by writing 0x0020 to STATUS. If the frequency is still outside the limits, it is set again at the end of the next window judged in lock.

Pump trim override
~~~~~~~~~~~~~~~~~~

trim_override applies TRIM value to the pump at once, in place of the code from the slope, and GAIN changes the gain that the next trim uses. Normal operation needs neither.

Performance
-----------

Every figure comes from run (G), the sign-off run named in the README's results (`.ci/run` on a clean clone of commit 72d83ac, with an empty home folder, which ended SIGNOFF OPEN for `signoff/havring.toml` and SIGNOFF PASS for `signoff/twinring.toml` and `signoff/ring_hot.toml` after 71 minutes of wall time on 8 cores), and each table is printed from its logs by ``scripts/results_table.py``. The loop bench gave no figure in that run, because it ran out its 45 minutes at tt and ff_cold and stopped on its first start deck's operating point at ss_hot, so its rows read "not finished" (Limitations). The Source column names the netlist behind each row: the twin ring's Magic extraction (capacitance only), the schematics with their estimated junction, wire and bottom-plate loads, or the loop model, which is fed by block tables that the model bench measures on the extracted ring and the schematics at the same corner. In the loop bench's settling run the detector, phase window, pump, filter, comparators and bias are on transistors, and the ring and divider are behavioural, fitted to the extracted ring in the band that the search picks. Its transistor run holds the whole analog part for ten reference cycles after a 0.5 ns step, started from the ring and bias settled for 300 ns at the lock point.

.. list-table:: Performance at the sign-off corners
   :header-rows: 1
   :widths: 40 24 10 9 9 9

   * - Parameter
     - Source
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - f_high, band 0 at the corner's vtl (MHz)
     - Extracted layout, ring bench
     - ≥ 1000
     - 1606
     - 1373
     - 1995
   * - f_low, band 31 at the corner's vth (MHz)
     - Extracted layout, ring bench
     - ≤ 800
     - 493
     - 403
     - 667
   * - band_overlap (% of a band's fine range)
     - Extracted layout, ring bench
     - ≥ 25
     - 68.0
     - 64.4
     - 68.5
   * - monotonic, least band step at vmid (%)
     - Extracted layout, ring bench
     - ≥ 0.5
     - 1.65
     - 1.69
     - 1.57
   * - analog_worth (unit loads)
     - Extracted layout, ring bench
     - ≥ 1.5
     - 3.53
     - 3.33
     - 3.61
   * - kvco_low, least gain over vtl to vth against vmid
     - Extracted layout, ring bench
     - ≥ 0.76
     - 0.772
     - 0.815
     - 0.706
   * - kvco_high, greatest gain against vmid
     - Extracted layout, ring bench
     - ≤ 1.3
     - 1.222
     - 1.137
     - 1.231
   * - unit_cap, C_u / (2 C_in/31 + C_j)
     - Schematic cells, ring bench
     - ≥ 1.0
     - 3.73
     - 4.19
     - 3.26
   * - C_u, unit MIM (fF)
     - Schematic cells, ring bench
     -  
     - 4.87
     - 5.34
     - 4.41
   * - C_in, stage input (fF)
     - Schematic cells, ring bench
     -  
     - 15.18
     - 14.42
     - 16.03
   * - C_j, unit switch junction (fF)
     - Schematic cells, ring bench
     -  
     - 0.329
     - 0.343
     - 0.318
   * - fixed load on a stage node (fF)
     - Extracted layout, ring bench
     -  
     - 25.4
     - 25.2
     - 25.5
   * - twin_pull (row at tt)
     - Extracted layout, ring bench
     - 0.25 to 0.75
     - 0.476
     - 0.477
     - 0.484
   * - span, band 0 over band 31 at vmid (stretch)
     - Extracted layout, ring bench
     -  
     - 2.95
     - 3.12
     - 2.71
   * - f_mid, band 15 at vmid (MHz, stretch)
     - Extracted layout, ring bench
     -  
     - 746
     - 614
     - 990
   * - supply_pushing, band 15 at vmid (%/V, own row)
     - Extracted layout, ring bench
     - -25 to 25
     - 3.1
     - 7.7
     - 4.6
   * - header_headroom, least drop across the header (V, own row)
     - Extracted layout, ring bench
     - ≥ 0.15
     - 0.317
     - 0.253
     - 0.381
   * - band 0's fastest point, fast-band run (MHz)
     - Extracted layout with schematic neighbours, ring bench
     -  
     - 1682
     - 1419
     - 2123
   * - header drop in the fast-band run (V)
     - Extracted layout with schematic neighbours, ring bench
     -  
     - 0.386
     - 0.318
     - 0.451
   * - fast_divider, N = 16, 19, 20 exact there (own row)
     - Schematic on the extracted ring, ring bench
     - 1
     - 1
     - 1
     - 1
   * - fast_prescaler, div8 and Johnson count there (own row)
     - Schematic on the extracted ring, ring bench
     - 1
     - 1
     - 1
     - 1
   * - fast_driver, clk_out there (own row)
     - Schematic on the extracted ring, ring bench
     - 1
     - 1
     - 1
     - 1
   * - drawn_ratio, band 0 drawn over bare schematic (own row)
     - Extracted layout over schematic, drawn bench
     - ≥ 0.8
     - 0.851
     - 0.837
     - 0.869
   * - band 0 at vmid, drawn (MHz)
     - Extracted layout, drawn bench
     -  
     - 1493
     - 1282
     - 1864
   * - band 0 at vmid, bare schematic (MHz)
     - Schematic, drawn bench
     -  
     - 1753
     - 1532
     - 2146
   * - lock_time, from reset, walk included (µs)
     - Model, model bench
     - ≤ 20
     - 17.96
     - 17.74
     - 18.16
   * - bw_low, least bandwidth over the bands in use (MHz)
     - Model, model bench
     - ≥ 1.5
     - 1.81
     - 2.08
     - 2.10
   * - bw_high, greatest bandwidth (MHz)
     - Model, model bench
     - ≤ 3.5
     - 2.42
     - 2.57
     - 2.43
   * - peaking (dB)
     - Model, model bench
     - ≤ 2
     - 1.20
     - 0.94
     - 1.27
   * - monitor error at N = 16 and 20 (%)
     - Model, model bench
     - ≤ 0.1
     - 0.000
     - 0.000
     - 0.000
   * - drift_hold (1 held)
     - Model, model bench
     - 1
     - 1
     - 1
     - 1
   * - clk_out overspeed with out_en high (%, own row)
     - Model, model bench
     - ≤ 1
     - 0.79
     - 0.84
     - 0.82
   * - divider errors at N = 16 to 20
     - Schematic, model bench
     - 0
     - 0
     - 0
     - 0
   * - prescaler_recovery, worst of 16 starts (cycles)
     - Schematic, model bench
     - ≤ 8
     - 5
     - 5
     - 5
   * - lock_tt and lock_all (1 held)
     - Schematic with the extracted ring, loop bench
     - 1
     - not finished
     - not finished
     - not finished
   * - static_phase (ps)
     - Schematic with a fitted ring, loop bench
     - ≤ 100
     - not finished
     - not finished
     - not finished
   * - power, vdda and vddd at 1.0 GHz (mW)
     - Schematic with the extracted ring, loop bench
     - ≤ 14 at tt
     - not finished
     - not finished
     - not finished
   * - duty at clk_out (%)
     - Schematic with the extracted ring, loop bench
     - 40 to 60
     - not finished
     - not finished
     - not finished
   * - model_match, model against the transistor run's 0.5 ns step (%)
     - Model against schematic with the extracted ring, loop bench
     - ≤ 20
     - not finished
     - not finished
     - not finished
   * - model_match_settling, model against the settling run's 2 ns step (%, own row)
     - Model against schematic with a fitted ring, loop bench
     - ≤ 20
     - not finished
     - not finished
     - not finished
   * - band in the loop
     - Model on the extracted layout, loop bench
     -  
     - not finished
     - not finished
     - not finished
   * - pump code in the loop
     - Model on the extracted layout, loop bench
     -  
     - not finished
     - not finished
     - not finished
   * - spur, reference spur (dBc, row at ss_hot)
     - Schematic with the extracted ring's gain, spur bench
     - ≤ -33
     - -73.3
     - -71.2
     - -71.5
   * - pump_match, source against sink over 0.40 to 0.75 V (%)
     - Schematic, spur bench
     - ≤ 5
     - 2.66
     - 3.10
     - 2.95
   * - pump_step_min_faster (LSB, own row)
     - Schematic, pump bench
     - ≥ 0.5
     - 0.989
     - 0.989
     - 0.989
   * - pump_step_max_faster (LSB, own row)
     - Schematic, pump bench
     - ≤ 1.5
     - 1.009
     - 1.013
     - 1.007
   * - pump_step_min_slower (LSB, own row)
     - Schematic, pump bench
     - ≥ 0.5
     - 0.978
     - 0.909
     - 0.988
   * - pump_step_max_slower (LSB, own row)
     - Schematic, pump bench
     - ≤ 1.5
     - 1.022
     - 1.045
     - 1.014
   * - pump_monotonic, codes 1 to 63 (own row)
     - Schematic, pump bench
     - 1
     - 1
     - 1
     - 1
   * - detector and pump offset, no mismatch (ps)
     - Schematic, spur bench
     -  
     - 15.3
     - 37.2
     - 22.6
   * - err1 with fb late (ns, own row)
     - Schematic, phwin deck
     - 0.7 to 1.3
     - 0.950
     - 1.157
     - 0.735
   * - err1 with fb early (ns, own row)
     - Schematic, phwin deck
     - 0.7 to 1.3
     - 1.000
     - 1.233
     - 0.784
   * - err2 with fb late (ns, own row)
     - Schematic, phwin deck
     - 1.5 to 2.5
     - 1.888
     - 2.327
     - 1.522
   * - err2 with fb early (ns, own row)
     - Schematic, phwin deck
     - 1.5 to 2.5
     - 1.953
     - 2.404
     - 1.514
   * - CPU time, ring bench (s)
     - Run log
     -  
     - 1168
     - 1091
     - 1331
   * - CPU time, model bench (s)
     - Run log
     -  
     - 2399
     - 1925
     - 2102
   * - CPU time, loop bench (s)
     - Run log
     -  
     - not finished
     - not finished
     - not finished
   * - CPU time, spur bench (s)
     - Run log
     -  
     - 1118
     - 1009
     - 1189

The ring runs fastest at fast transistors and 125 °C, so ``signoff/ring_hot.toml`` holds its slowest band there, with bcs passives, at 1.14 V (ff_hot_low) and 1.26 V (ff_hot_high).

.. list-table:: Slowest band at fast transistors and 125 °C
   :header-rows: 1
   :widths: 40 24 10 13 13

   * - Parameter
     - Source
     - Limit
     - ff_hot_low
     - ff_hot_high
   * - f_low, band 31 at the point's vth (MHz)
     - Extracted layout, ring bench
     - ≤ 800
     - 768.4
     - 763.4
   * - band 31 at the point's vhi (MHz)
     - Extracted layout, ring bench
     -  
     - 758.9
     - 756.7
   * - CPU time, ring bench (s)
     - Run log
     -  
     - 352
     - 349

Jitter (estimate)
~~~~~~~~~~~~~~~~~

The random jitter at 1.0 GHz, integrated from 10 kHz to 25 MHz, is an estimate from the extracted ring's impulse sensitivity and the blocks' ``.noise`` runs, taken through the loop model's transfers at the lock point of each corner, because ngspice has no periodic noise analysis. The ring's noise is taken device by device, each through its own sensitivity. The header's gate filter keeps the bias block's noise off the ring, and the header and bias term, which the header's own channel noise sets, is still the largest. The table is generated by ``scripts/results_table.py`` from the model bench of run (G).

.. list-table:: Random jitter by source (estimate)
   :header-rows: 1
   :widths: 40 24 10 9 9 9

   * - Parameter
     - Source
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - jitter, 10 kHz to 25 MHz at 1.0 GHz (ps rms)
     - Model with .noise and the extracted ring's ISF, model bench (estimate)
     - ≤ 12
     - 7.36
     - 7.80
     - 6.04
   * - ring devices (ps)
     - Model with .noise and the extracted ring's ISF, model bench (estimate)
     -  
     - 3.61
     - 4.29
     - 2.99
   * - ring devices, stage NMOS (ps)
     - Model with .noise and the extracted ring's ISF, model bench (estimate)
     -  
     - 1.28
     - 1.68
     - 1.04
   * - ring devices, stage PMOS (ps)
     - Model with .noise and the extracted ring's ISF, model bench (estimate)
     -  
     - 2.21
     - 2.59
     - 1.73
   * - ring devices, merging NAND (ps)
     - Model with .noise and the extracted ring's ISF, model bench (estimate)
     -  
     - 2.40
     - 2.80
     - 2.13
   * - ring devices, analog slices (ps)
     - Model with .noise and the extracted ring's ISF, model bench (estimate)
     -  
     - 0.66
     - 0.80
     - 0.42
   * - ring devices, band switches (ps)
     - Model with .noise and the extracted ring's ISF, model bench (estimate)
     -  
     - 0.53
     - 0.62
     - 0.43
   * - header and bias (ps)
     - Model with .noise and the extracted ring's ISF, model bench (estimate)
     -  
     - 6.22
     - 6.18
     - 5.14
   * - filter and control node (ps)
     - Model with .noise and the extracted ring's ISF, model bench (estimate)
     -  
     - 1.12
     - 1.54
     - 0.65
   * - pump (ps)
     - Model with .noise and the extracted ring's ISF, model bench (estimate)
     -  
     - 1.103
     - 1.352
     - 0.798
   * - divider (ps)
     - Model with .noise and the extracted ring's ISF, model bench (estimate)
     -  
     - 0.086
     - 0.143
     - 0.057
   * - detector (ps)
     - Model with .noise and the extracted ring's ISF, model bench (estimate)
     -  
     - 0.073
     - 0.122
     - 0.048

Logic implementation (stock flow)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flow bench routes the logic through the stock OpenROAD flow for sg13g2_stdcell and times the routed design at the platform's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) corners with a 5% derate. The wrap counter's lag behind the Johnson phase is held to four ring periods of band 0 (2.84 and 1.94 ns), and the power is taken at the typical corner with ref_clk and fb at 50 MHz, div8 at 125 MHz and data inputs switching 0.1 times a reference period. The idle register groups are clock-gated by the kit's sg13g2_lgcp_1 (logic guide, Clock gating).

.. list-table:: Routed logic
   :header-rows: 1
   :widths: 40 30 12 18

   * - Parameter
     - Source
     - Limit
     - Figure
   * - logic bench, failed cases
     - RTL in Icarus, logic bench
     - 0
     - 0
   * - out-of-band target flagged (1 raised)
     - RTL in Icarus, logic bench
     - 1
     - 1
   * - unknown outputs after reset
     - RTL in Icarus, logic bench
     - 0
     - 0
   * - cells after synthesis
     - Yosys, logic bench
     -  
     - 5352
   * - route_violations
     - Routed logic, flow bench
     - 0
     - 0
   * - setup_slack, worst of slow and fast (ns)
     - Routed logic, flow bench
     - ≥ 0
     - 0.433
   * - hold_slack, worst of slow and fast (ns)
     - Routed logic, flow bench
     - ≥ 0
     - 0.092
   * - logic_power at the typical corner (mW)
     - Routed logic, flow bench
     - ≤ 1.5
     - 1.487
   * - wrap counter lag, slow corner (ns, own row)
     - Routed logic, flow bench
     - ≤ 2.84
     - 0.916
   * - wrap counter lag, fast corner (ns, own row)
     - Routed logic, flow bench
     - ≤ 1.94
     - 0.384
   * - CPU time, logic bench (s)
     - Run log
     -  
     - 67
   * - CPU time, flow bench (s)
     - Run log
     -  
     - 808

The table is from run (G).

Limitations
-----------

This release does not yet meet or contain the following.

* kvco_low is missed at ff_cold (0.706 against at least 0.76, run (G), extracted layout). The low gains are in bands 0 and 1, which run near 2 GHz and lie above the bands in use at that corner.
* The loop bench gave no figure in run (G). It ran out its 45 minutes at tt and ff_cold under CI's own load, and at ss_hot its first start deck found no operating point and the bench stopped, so lock on transistors, the static phase error, power, duty and the model's match to the transistors are not shown for this release (``signoff/pending``, lock_tt).
* There is no reference-loss detector. The logic is clocked by ``ref_clk``, so if the reference stops, ``lock`` and ``out_en`` stay high and ``clk_out`` runs on while the loop drifts.
* There is no power-down. ``preset`` is high in reset, through the open-loop steps and after a failed search, and the filter's preset string draws current whenever it is.
* There is no top-level netlist with the ports of this datasheet yet. The analog part and the logic have not been simulated together on transistors. The logic runs against the loop model, and the loop bench drives the logic's pins from sources.
* The power row covers the analog part alone. The routed logic's power is given by the flow bench on its own.
* The jitter is an estimate from the ring's impulse sensitivity and the blocks' noise runs, not a measurement.
* The specification names one analog-gated load cell a stage. The ring carries four slices a stage, because one cell cannot hold kvco_low over the span of the bands.
* Some blocks are outside their targets at crossings of supply, temperature and passive corners beyond the three sign-off corners (``doc/corner_crossings.rst``).
* The spread-spectrum mode is for a later release.

``signoff/pending`` lists every open item with its reason.
