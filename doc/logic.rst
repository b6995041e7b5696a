Logic
=====

The havring logic is the SystemVerilog module ``havring_logic`` in ``logic/``. It runs on ``ref_clk`` and maps onto sg13g2_stdcell. It powers the loop up, walks and searches the 32 bands, trims the pump for the chosen band, detects lock and loss of lock, steps the band when the control voltage leaves its window, and measures the output frequency. Only the prescaler's wrap counter runs in another domain, clocked by ``div8``, and a three-bit binary counter of feedback edges runs on ``fb``. The register groups that hold still most of the time take ``ref_clk`` through clock gates (see Clock gating).

Each function is one module:

================== ==========================================================================
File               Function
================== ==========================================================================
havring_logic.sv   Top level, reset synchronizer, band thermometer code
clock_gate.sv      Clock gate on the kit's integrated gating cell sg13g2_lgcp_1
sequencer.sv       Power-up, walk, search, trim, close, lock, relock and backstop steps
wrap_counter.sv    Wrap count on the rising edge of div8 and its copy on the falling edge
phase_sampler.sv   Samples ph[3:0] and both copies, decodes the Johnson phase
ring_window.sv     Ring cycles between two reference edges
band_search.sv     Walk counts, walk flags and the binary search
trim_divider.sv    Pump trim from the measured slope
slip_detector.sv   Counts feedback edges in each reference cycle
lock_detector.sv   Lock qualification and loss of lock from err1, err2 and slips
backstop.sv        Counts cycles with vc_high or vc_low held
freq_monitor.sv    1,024-cycle frequency reading against MON_LO and MON_HI
apb_regs.sv        APB register block
synth.tcl          Yosys script onto sg13g2_stdcell
================== ==========================================================================

Ports
-----

================================== ====== =====================================================
Port                               Dir    Use
================================== ====== =====================================================
ref_clk                            in     50 MHz reference, clock of everything but the counters
rst_n                              in     Asynchronous reset, released on ref_clk inside
psel, penable, pwrite              in     APB control
paddr[5:0], pwdata[15:0]           in     APB byte address (paddr[5:2] decoded) and write data
prdata[15:0], pready               out    APB read data, ready (always high, no wait states)
fb                                 in     Divider output
div8, ph[3:0]                      in     Prescaler output and its Johnson phases
vc_high, vc_low                    in     Window comparators on vc1, sampled on ref_clk
err1, err2                         in     Phase window flags (over about 1 ns and 2 ns)
lock, fault                        out    Loop locked, monitor fault (sticky)
fine_on[2:0], coarse_on[6:0]       out    Band b = 4 × coarse + fine as thermometer codes
icp_trim[5:0]                      out    Pump code
n_sel[3:0]                         out    N − 16
mmd_rst, ring_en, bias_en          out    Divider reset, ring enable, bias enable
hdr_rel                            out    Header filter in (low keeps its start-up bypass on)
preset, preset_sel[1:0]            out    Filter preset and its tap (0 vlo, 1 vmid, 2 vhi)
pump_en, out_en                    out    Pump enable, clk_out gate
================================== ====== =====================================================

Every output except ``prdata``, ``pready``, ``icp_trim`` and the thermometer code comes straight from a flip-flop clocked by ``ref_clk``, so the analog controls change only just after a reference edge. ``icp_trim`` and the band code are decoded from registers and are static between edges.

Power-up sequence
-----------------

The sequence starts when ``rst_n`` is released. The reset synchronizer takes two cycles. The cycles below are those of a run on the typical synthetic tables at N = 20, counted from the release of ``rst_n``.

=============== ========================================================================= ======== =========
Step            Action                                                                    Cycles   Ends at
=============== ========================================================================= ======== =========
Bias            bias_en high, preset to vmid, ring, pump and out_en off                   32       34
Divider         mmd_rst held, n_sel loaded                                                2        36
Header          ring_en high, header filter bypassed (hdr_rel low)                        64       100
Ring            hdr_rel high; these two cycles are the discarded first count window       2        102
Walk            every band at vmid, 2 cycles to settle and 14 counted                     512      614
Search          last window stored, 5 search steps and the nearer of the bracketing pair  11       625
Lower bound     band 0 at vlo, 24 cycles of preset settling and 14 counted                38       663
Trim at vlo     chosen band at vlo, 2 to settle and 32 counted                            34       697
Upper bound     band 31 at vhi, 24 cycles of preset settling and 14 counted               38       735
Trim at vhi     chosen band at vhi, 2 to settle and 32 counted                            34       769
Check           last window stored, bounds compared with the target                       4        773
Preset and trim preset back to vmid for 24 cycles while the trim is divided               25       798
Close           preset low, mmd_rst released and pump_en high on one edge                 1        799
Acquire         loop closed until 32 successive clean cycles                              88       887
=============== ========================================================================= ======== =========

Lock is raised, and ``out_en`` goes high, 887 cycles (17.74 µs) after the release at N = 20 (logic bench, ``lock_n20``). Everything but the acquisition is a fixed count. The preset settling time is the parameter ``PRESET_SETTLE`` (24 cycles), which suits a tap source resistance of about 3.5 kΩ into C1. Each trim count follows a bound window at its own voltage, so the preset has settled for 40 cycles before the slope is counted. If the bias block's taps turn out slower, you must raise ``PRESET_SETTLE``, and each cycle added costs three cycles of lock time.

The header step lets the ring's header settle through the bias block's start-up bypass before its gate filter is switched in. ``hdr_rel`` rises exactly ``RELEASE_CYCLES`` cycles after ``ring_en`` (a parameter of ``havring_logic``, 64 by default, from 1 to 256), and the two discarded ring cycles then follow, so no count window starts with the bypass on. Each cycle added to ``RELEASE_CYCLES`` costs one cycle of lock time. ``hdr_rel`` is registered like the other controls and is cleared with them by reset. Only reset lowers ``ring_en`` and ``bias_en``, because the logic has no power-down, so ``hdr_rel`` stays high from its rise through the walk, trim, lock, backstop steps, relock, a change of N and a failed search, and falls with ``bias_en`` when ``rst_n`` is asserted.

A count is the number of ring cycles between two reference edges. Each band of the walk is counted over 14 cycles against a target of 14 N, and the trim and live search counts run over 32 cycles against 32 N.

Band walk and search
--------------------

The walk stores the 32 counts at vmid. A band whose count exceeds its predecessor's by two or more sets its bit in WALK0 or WALK1 and the sticky ``walk_fault`` bit. A margin of two counts is needed because each count can be one off, so a monotonic ring never raises a flag, while a reversal of three counts or more always does. Three counts are 0.5% at band 0 of the fast corner and about 3% at band 31 of the slow corner.

The search starts at band 0 and decides one bit of the band code a cycle, from the most significant. It keeps a bit when the band with that bit set still counts at least the target, so it ends on the slowest band that is not slower than the target. It then takes the next slower band instead if that one is nearer. A target faster than band 0 at vmid gives band 0.

The search fails, and the loop stays open with ``out_en`` low, when the target count exceeds band 0 at vlo or falls below band 31 at vhi. ``search_fail`` is then set in STATUS. A target between band 0 at vmid and band 0 at vlo is inside the range and locks at band 0.

Pump trim
---------

The trim follows the ring's measured gain. The chosen band is counted at vlo and at vhi, and

   icp_trim = round(TRIM_GAIN × N / (count_vlo − count_vhi))

is computed by a restoring divider in 18 cycles and clamped to 1 to 63. A slope of zero or less gives 63. ``TRIM_GAIN`` is the GAIN register, whose reset value is the parameter ``TRIM_GAIN`` of ``havring_logic`` (60, the value that centres the bandwidth over the three corners in the loop model on the block tables measured at tt, ss_hot and ff_cold). At tt and 1.0 GHz the slope is about 73 counts and the code 16.

Lock and loss of lock
---------------------

Once the loop is closed, lock is declared after 32 successive cycles with ``err1`` low and exactly one feedback edge in each reference cycle. The feedback edges are counted in binary on ``fb``, encoded in Gray code by gates after the counter and sampled on the falling edge of ``ref_clk``, half a cycle away from the feedback edges of a locked loop. Because the code is formed after the counter, a sample that meets a feedback edge can read a mixed code, which can only happen far from lock. A cycle with no edge or two edges is a slip.

Loss of lock is a slip, or ``err2`` high on four successive cycles. It sets the sticky ``lost_lock`` bit and drops ``lock`` and ``out_en``. With ``auto_relock`` set (the reset value) the loop is opened and the live search runs. Without it the loop stays closed and lock is qualified again.

Writing a new N to CTRL while the loop is closed, or after a failed search, also starts the live search, without setting ``lost_lock``.

Live search
-----------

The live search runs on a relock and on a change of N, and skips the walk. It counts band 0 at vlo and band 31 at vhi over 32 cycles at the new N, and sets ``search_fail`` if the target lies outside them. It then runs a binary search of five 32-cycle counts at vmid, keeping the slowest band that still counts at least 32 N, counts that band at vlo and at vhi after 40 cycles of preset settling each, and closes the loop as at power-up. A relock after a forced loss of lock on the typical tables took 11.9 µs.

Backstop
--------

While locked, ``vc_high`` or ``vc_low`` held on the same side for 256 successive cycles steps the band one unit toward vmid. ``vc_high`` means the filter holds the ring near its greatest analog load, so the band is too fast and the next slower band (b + 1) is taken. ``vc_low`` takes the next faster band (b − 1). Nothing is stepped beyond band 0 or band 31.

For 80 cycles after a step ``err2`` is ignored, while a slip still counts as loss of lock. A step toward a faster band would overspeed ``clk_out`` by up to one unit, so ``out_en`` is held low from that step until ``err1`` has been seen high and then low again, or has stayed low for 16 cycles. The sticky ``fast_step`` bit records such a step. ``lock`` stays high across the hold. A step toward a slower band leaves ``out_en`` high.

On the drifting synthetic tables (8% over 82.5 K) a ramp to 125 °C took two faster steps, each holding ``out_en`` low for 48 and 53 cycles, and a ramp to -40 °C took four slower steps. The hold is longer than the 15 cycles that the plan expected, because the phase error after a 4.4% step stays above 1 ns for about 50 cycles. The highest ``clk_out`` with ``out_en`` high was 1.0051 times the target.

Counting ring cycles
--------------------

The wrap counter counts rising edges of ``div8`` (the prescaler's ph3), and a copy of it is taken on each falling edge. Both copies and ``ph[3:0]`` are sampled on the same reference edge. The Johnson phase p (0 to 7, with ph3 rising at p = 4) picks the copy: for p of 0 to 3 the rising count, which changed at least four ring cycles before, and for p of 4 to 7 the falling copy. The ring position is then 8 × copy + p, and a count is the difference of two positions. The wrap counter's clock tree and clock-to-output must therefore stay under four ring periods at the fastest band (1.9 ns at 2.1 GHz). The copies agree only after the first falling edge of ``div8``, which the discarded ring step covers.

The eight legal codes of ``ph[3:0]`` are 0000, 0001, 0011, 0111, 1111, 1110, 1100 and 1000. A sample of any other code after the ring step sets the sticky ``phase_fault`` bit and spoils the window it falls in. A spoiled window is counted again from its own settling, and a spoiled monitor window is dropped. A prescaler that never reaches its count therefore stops the sequence, rather than giving a wrong band.

Frequency monitor
-----------------

The monitor counts ring cycles over every 1,024 reference cycles and rounds the count to prescaler cycles, so MON_COUNT reads 128 N in lock (2,048 to 2,560 over the range, one count being under 0.05%). A reading below MON_LO or above MON_HI, in a window during which the loop stayed locked, sets the sticky ``mon_fault`` bit, which drives ``fault``. The limits reset to 0 and 0xFFFF, so the monitor faults only once you program them.

Registers
---------

The registers are 16 bits wide and 4 bytes apart: ``paddr`` is a byte address, ``paddr[5:2]`` selects the register and ``paddr[1:0]`` is ignored. Sticky STATUS bits are cleared by writing one. The reset column gives the writable fields.

======= =========== ======= =========== =============================================================
Address Register    Access  Reset       Fields
======= =========== ======= =========== =============================================================
0x00    CTRL        RW      0x0074      [4:0] N (bit 4 is held at one, so N runs from 16 to 31),
                                        [5] auto_relock, [6] walk_en, [7] band override, [8] trim override
0x04    STATUS      R/W1C   0x0000      [0] lock (read only), [1] lost_lock, [2] search_fail,
                                        [3] walk_fault, [4] phase_fault, [5] mon_fault, [6] fast_step
0x08    BAND        RW      0x0000      [4:0] override value, [12:8] band in use (read only)
0x0C    TRIM        RW      0x0010      [5:0] override value, [13:8] pump code in use (read only)
0x10    MON_LO      RW      0x0000      Lower monitor limit, prescaler cycles in 1,024 reference cycles
0x14    MON_HI      RW      0xFFFF      Upper monitor limit
0x18    MON_COUNT   R       0x0000      Last monitor reading
0x1C    WALK0       R       0x0000      Walk flags of bands 0 to 15
0x20    WALK1       R       0x0000      Walk flags of bands 16 to 31
0x24    GAIN        RW      TRIM_GAIN   [9:0] TRIM_GAIN
======= =========== ======= =========== =============================================================

The reset value of CTRL sets N = 20 with auto_relock and walk_en. To power up at another N, write CTRL after the second cycle from the release of reset and before the walk ends (cycle 582). A write in the first two cycles is lost, because the registers leave reset with the synchronised reset. With walk_en low the power-up runs the live search instead of the walk. The band override replaces the searched band when the loop is closed, and the trim override replaces the computed pump code at once.

Clock gating
------------

Eight groups of registers take ``ref_clk`` through a clock gate, the module ``clock_gate``. It holds one instance of the kit's integrated gating cell sg13g2_lgcp_1, whose latch follows the enable while ``ref_clk`` is low and holds it while ``ref_clk`` is high, so a rising edge passes only if the enable was high before it. Each enable is high before every edge on which a register of its group can load, so the group takes the same values as on ``ref_clk``. The registers keep their asynchronous reset. In lock, with no APB write, every gate stays closed except the monitor's, which opens once in 1,024 cycles.

================ ============= ========= ===================================================
Group            Module        Registers Enable
================ ============= ========= ===================================================
Walk store       band_search   351       clear or write (the counts and the walk flags)
Search           band_search   9         search or busy
Divider          trim_divider  77        start or busy
Settings         apb_regs      61        APB write (psel, penable and pwrite high)
Window ends      ring_window   33        start or stop
Monitor reading  freq_monitor  29        last cycle of the window (cycles = 1023)
Window tags      sequencer     18        counted or window_stop
Window results   sequencer     59        done and window_valid
================ ============= ========= ===================================================

The register counts are those left after synthesis, which removes constant bits. The tags change only on the edge that sets ``counted``, so each stage of the tag pipeline can load only on the cycle after ``counted`` or after ``window_stop``.

The other 201 registers on ``ref_clk`` are clocked in every reference cycle: the sequencer's state machine, timers and registered controls, the phase sampler, the monitor's cycle counter, the lock detector, the backstop, the slip detector's compare, the sticky STATUS bits and the reset synchronizer.

The flow builds a clock tree below each gate. OpenSTA propagates ``ref_clk`` through the cell and times each enable as a clock gating check, with the cell's own setup and hold against the rising edge, so the constraints create no clock on a gate's output.

The kit's Liberty marks sg13g2_lgcp_1 don't-use, as it marks the fill, decap and antenna cells, sg13g2_sighold and the obsolete sg13g2_sdfbbp_1, and the flow's platform repeats the mark. Neither the kit's release notes nor the platform give a defect of the cell. Its Liberty describes a complete gating cell (``clock_gating_integrated_cell`` latch_posedge, a state table, and setup and hold of GATE to the rising edge of CLK), its transistor netlist is a latch open while CLK is low followed by a NAND and an inverter, and the platform's own clock-gate map uses it. The mark is therefore read as keeping synthesis and the resizer from using the cell in data logic or inserting it on their own. The project instantiates the cell by hand in ``clock_gate.sv`` and leaves the mark in place, so no tool adds, removes or resizes a gate.

Synthesis
---------

``logic/synth.tcl`` reads the RTL with ``read_slang``, maps it onto the typical sg13g2_stdcell library and checks that no latch and no undriven net remain. The clock gates pass through as sg13g2_lgcp_1 cells, which Yosys reads from the Liberty. Run it from the project root with ``yosys -c logic/synth.tcl``; set ``SYNTH_STAT`` to a file name to keep the statistics. The logic bench prints the cell count after synthesis (the ``cells`` figure).

Verification
------------

The logic bench (``signoff sim signoff/havring.toml logic``, command ``python3 -m havring.logic_bench``) synthesizes the RTL and runs the cocotb cases of ``havring/logic_cases.py`` in Icarus against the loop model. Icarus compiles the RTL together with the kit's Verilog models of the standard cells (``sg13g2_stdcell.v`` and ``sg13g2_udp.v`` under ``$PDK_ROOT``), without their specify blocks, so the clock gates run on the kit's own model of sg13g2_lgcp_1. The harness steps the model once a reference period with the logic's outputs as they stand after the edge, and drives ``fb``, ``div8``, ``err1``, ``err2``, ``vc_high`` and ``vc_low`` at the model's times. ``ph[3:0]`` is driven at each edge of ``div8`` and 10 ps before each reference edge, and ``div8`` lags the phase by 0.6 ns as the wrap counter's clock would. Every output is checked for unknown bits at every reference edge from the assertion of reset on.

The tables are synthetic, written by ``tests/cases/make_tables.py``. The bench prints ``failures``, ``out_of_band_flagged``, ``unknown_outputs``, ``cells`` and ``cpu_s``.

=============== =========================== =====================================================================
Tables          Case                        Checks
=============== =========================== =====================================================================
typical         lock_n16 to lock_n20        lock within 20 µs, frequency within 0.1%, clk_out with out_en high
                                            within 1% of the target, no flag
typical         relock                      a 12 ns phase kick sets lost_lock, drops out_en, and the loop relocks
typical         change_n                    N changed from 20 to 18 after lock: out_en low through the live search,
                                            lock at 900 MHz, no lost_lock
typical         no_walk                     walk_en low at power-up: lock through the live search, no walk flag
typical         hold_closed                 auto_relock low: the loop stays closed through a kick and lock is
                                            qualified again; writing one clears lost_lock
typical         reset_in_walk, _search      a reset in the walk or in the search, then lock
typical         illegal_start               each of the eight illegal prescaler states gives the same band, no
                                            walk flag and no phase_fault
typical         phase_glitch                an illegal phase sampled in the walk and in a monitor window sets
                                            phase_fault, and the same band, flags and reading follow
typical         wrap_lag                    div8 lagging the phase by 2 ns (465 reference edges inside the lag):
                                            no flag, lock, monitor within 1 count
typical         monitor                     reading within 0.1% and no fault inside the limits, fault outside
typical         header_release              hdr_rel rises RELEASE_CYCLES after ring_en and 4 cycles before the
                                            first window start, holds through lock and a relock, and is low with
                                            bias_en on a reset in lock and on one inside the bypass; lock within
                                            20 µs after each power-up
typical, 32     header_release              the same with RELEASE_CYCLES = 32
drifting        backstop                    steps each way, out_en held across faster steps until the phase
                                            error is under 1 ns, no loss of lock
slow_monotonic  walk_flags                  monotonic slowest-corner ring with 0.5% steps raises no walk flag
slow_monotonic  out_of_band                 N = 24 beyond band 0 at vlo: search_fail, out_en never high
slow_monotonic  out_of_band_after_lock      lock at N = 20, then N = 24: search_fail and out_en low
folded          walk_flags                  band 12 faster than band 11 by 4% raises exactly its flag
between         between                     1.0 GHz between band 0 at vmid and at vlo locks at band 0
=============== =========================== =====================================================================

Every other case but illegal_start, monitor and walk_flags also checks that ``hdr_rel`` rose exactly ``RELEASE_CYCLES`` after ``ring_en`` and stayed high until the end of the case.

All 23 cases pass, with no unknown output, in about one minute of one thread (60 s of CPU on commit 97ca2c3).

Another script can run any case on its own tables file, measured at a corner:

.. code-block:: python

   from havring.cosim import run_cases
   results = run_cases("tables.json", ["lock_n16", "lock_n20", "monitor", "drift"], "build/cosim")
   results["lock_n20"]["lock_time_us"], results["monitor"]["monitor_error_pct"]

or ``python3 -m havring.cosim tables.json lock_n20 monitor --option ramp_cycles=3000``. Each case returns ``passed``, its misses and its figures, among them ``lock_time_us``, ``max_clk_out_hz`` (the highest cycle frequency with ``out_en`` high), ``mon_count`` and ``monitor_error_pct``. The ``drift`` case ramps the temperature from the corner's own to -40 °C, to 125 °C and back over ``ramp_cycles`` each, then steps the supply by ``vdd_step`` (5%), and returns ``drift_lock_held``. The monitor error in these cases is taken against 128 N, which a locked loop gives exactly.
