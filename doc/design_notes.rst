Design notes
============

Each note records a failure met while the design was built, its cause and its fix. The figures come from the runs named in each note.

Loop bench
----------

Ring measurement window too short for the slow bands
   The loop bench's first open-loop run of the ring measured 16 periods in a 32 ns transient. Bands above about 20 of the behavioural ring ran past the end, so the measure failed. The bench now measures 8 periods in 40 ns, which covers a 4 ns period.

Repeated time points in the written waveforms
   ngspice writes a time point twice at some breakpoints, and the crossing search rejects a time axis that does not increase. The bench drops the repeated rows before it measures.

Residual phase wander of the stand-in loop
   With every block a behavioural stand-in (``scripts/loop_by_hand.sh`` with all nine blocks named), the loop settled from the 2 ns step to within about ±10 ps in 2.2 µs, but its last 20 offsets spanned 32 ps, so lock_held read 0. The stand-ins pass their edges through XSPICE bridges, which add up to one time step (20 ps) of timing error to each edge. The transistor loop has no bridge, so the stand-in figure is kept only as a check that the bench closes the loop.

Bias
----

Mirror into the NMOS unit diode
   A plain PMOS copy of the ibp diode ran about 0.23 V higher in drain voltage than the diode, so the ibn and ibp currents differed by 1.2% at tt and about 4% at ss_hot. A PMOS cascode with its gate on vssa now holds the copy's drain near the diode's level, and the two currents agree within 1.4% at every corner (``bias`` bench).

False slow start in the bench
   Trapezoidal integration rang on the bench's replica drains and reported an 810 ns start at ff_cold. The bench uses Gear integration, and the start is 92 to 107 ns at every corner.

Start-up branch current
   With a 10 µm pull-up the start-up branch drew 0.96 µA at ff_cold once running. A 20 µm pull-up brings it to 0.48 µA.

Header current of the first bias
   The kit's NMOS output conductance barely improves with length, and the first bias put no cascode below vhdr because it did not fit at ss_hot with the old 0.26 µm diode, so its header sinks were plain. vhdr carried 42 µA at tt, 46 µA at ss_hot and 43 µA at ff_cold against the 40 µA aimed at. The present sinks are cascoded (see Bias reference against the supply).

Phase detector
--------------

Inverter-only reset delay
   A chain of inverters gave a minimum pulse of 386 ps at ss_hot and 207 ps at ff_cold, a 1.87 spread against the 1.67 that 150 to 250 ps allows. The reset path is now an rppd and MIM delay, and the rising edge of each output pulse is lagged by a starved stage whose delay varies more over the corners, so the difference stays within 182 to 222 ps (``pfd`` bench).

Floating node behind the reset resistor
   The node after the rppd had no other DC path, and the operating point settled at -1e15 V at tt. A weak PMOS keeper gives it one.

Gain error from shared kickback
   The shared reset NAND kicked the lag chain through a common node when both sides fired together, which put 8 ps of error on a 100 ps phase step. The output path now has its own driver inverter. A long-channel first lag stage also loaded its drive node by state and gave 9 ps at ss_hot, which a series always-on long NMOS removed.

Charge pump
-----------

Width-dependent threshold
   A single 96 µm finger needed 0.27 V more gate drive than the 6 µm diode at the same current density. Fingers are kept at 6 µm (PMOS) and 2 to 4 µm (NMOS) with ng.

Node named gnd
   ngspice takes ``gnd`` inside a subcircuit as global ground, which shorted the sink's dump gate and stopped the DAC. The node is now ``gn_dump``.

Sink and source mismatch
   The NMOS reference cascode ran in triode at ss_hot and the sink ran 3% above the source. The sink cells are now copies of the DAC cells, biased by a regulated cascode, so only the PMOS side is mirrored. Mismatch is 2.1 to 2.3% over codes 14 to 63 and 0.40 to 0.75 V (``cp`` bench).

Floating cascode source
   Series switches between the mirror and its cascode left the cascode source floating while off, and its recharge swamped a 200 ps pulse (84 ps offset). The current is now steered at the cascode gates with a 0.4 V swing from pass gates, with a MIM across each pair of levels. The offset is -27, +10 and -26 ps at tt, ss_hot and ff_cold at code 32.

Loop filter and window comparators
----------------------------------

Comparator hysteresis
   An SR latch of NAND gates loaded the StrongARM outputs by its stored state, which gave about ±12 mV of hysteresis and wrong decisions at 2 mV. Two matched inverters now sit between the StrongARM and a NOR latch, and the offsets are under 0.3 mV (``vwin`` bench).

Time step failures on clock nodes
   The vwin bench stopped with "timestep too small" on clock edges. It now sets rshunt, trapezoidal integration, a 1 ns maximum step and 100 ps input edges.

Kickback measured by integration
   Integrating the current into vctrl gave 22 fC with 2 ns steps and 2 fC with 1 ns steps. The bench now feeds a current-controlled source into 1 pF and reads the charge before and after each decision (3.2 to 3.7 fC for both comparators).

Inline marker comments
   ngspice rejects ``* est. wire`` after an element's value as an unknown parameter. Every marker stands on its own comment line above its element.

Preset switch position
   The preset switches tie the top plate of C1, not vctrl, so their charge lands on 20 pF (0.04 mV) and R drops out of the settling. Settling from 0 V still takes 1.6 to 2.6 µs because of the 15 kΩ tap resistance. This is listed as open in ``signoff/pending``.

Twin ring
---------

Folding tuning curve
   One 4 C_u analog cell with a 1.2 µm switch made the frequency rise slightly before the switch turned on, at 0.65 to 0.8 V. The curve folded (kvco_min_ratio -0.64), overlap fell to 13% and the cell was worth 1.27 units.

Gain window with one analog cell
   A cell's load passes from off to C as the switch conductance passes about ω·2C, and the gain stays within 0.76 of its peak only over about a 5:1 range of conductance. The ring frequency alone spans 3.3:1 from band 0 to band 31, so one cell per stage cannot hold the gain window in every band. Eight designs were tried (one cell with a long switch, one with a degenerated switch, searched single cells, three and six slices). The ring carries four slices per stage of 2, 1, 1 and 1 C_u with staggered switches, which gave kvco_min_ratio 0.92, 0.83 and 0.82 at tt, ss_hot and ff_cold over the fixed window of 0.475 to 0.675 V (the last slice is now about 1.1 C_u, below). The specification names one analog-gated cell per stage, so this stands in ``signoff/pending``.

Coarse cells short of four units
   cap_cmim has a perimeter term of about 0.04 fF/µm, so a 3.2 µm square came out 3% short of four fine units of 1.6 µm, and the coarse cells took a 3.25 µm side. With the fine unit at 1.75 µm (Slowest band at fast transistors and heat, below) they take 3.55 µm.

Header in triode
   The first header, 40 fingers of 2u/0.26u on a 2u/0.26u diode, had 0.64 V of gate drive and only 31 to 56 mV across it, so it acted as a resistor and the ring pushed +159 %/V at tt and +176 %/V at ss_hot. The header is now 112 fingers of 2u/1u, and the bias diode is 16 fingers of the same size (``analog/bias.sp``). At about 2.6 µA a finger the diode's overdrive is near 0.12 V, so a header finger carries 87 to 92% of its saturated current with 0.15 V across it and 94 to 95% with 0.2 V (DC sweeps of one finger at the three corners). A 1 µm header on the old 0.26 µm diode was tried first, but its overdrive was near 0.3 V at ss_hot, and 60 fingers still sat at 64 to 107 mV. The figures in this note and the next two come from few-point runs of the ring table (``havring/ringtable.py``) on the schematic with the stage-node wire raised to 12 fF and the out wire to 6 fF, unless a ring bench run is named.

Starved ring speed
   With the rings starved, their speed follows the header current, and vring settles where the stages draw it. The stages were moved to 0.13 µm with wider devices, so that band 0 stays far above 1.0 GHz at ss_hot with vring near 0.9 V. With the same header a 0.18 µm stage lost 13% of band 0 and 6% of span at ss_hot, and a 0.26 µm stage gave 904 MHz at vtl, so the stages stay at minimum length and their flicker noise is left to the jitter estimate. The ring now runs at nearly the same speed at every corner (band 15 at vmid 815 MHz at ss_hot and 861 MHz at ff_cold in the ring bench with the raised wire), against 496 and 1060 MHz with the old header and the 5 fF estimates (run A of the README).

Slow start of the header's gate
   After the ring starts, the period settles with a time constant near 10 ns, set by the header's gate node, and reaches 0.01% of its final value only after about 65 ns at ss_hot. With the table's first window at 32 ns, each run's first point read about 0.3% fast and folded the gain in two bands (kvco_min_ratio 0.58). Every run of the table now starts 70 ns ahead of its first point.

Gain window at ff_cold (open)
   The analog slices were staggered for a ring that ran 2.2 times faster at ff_cold than at ss_hot, and the faster ring needed more switch conductance, which moved their turn-on up at ff_cold. The starved ring runs at nearly the same speed at every corner, while the switches' threshold is lower at ff_cold and the control window, a fraction of vdda, sits higher. At ff_cold the slices are then nearly all on before vth, and the gain falls across the window. The ring bench with the raised wire gives kvco_min_ratio 0.47 and kvco_max_ratio 1.37 at ff_cold, with 0.90 and 1.23 at ss_hot. Three attempts were made:

   * More header current raises the ring's speed at every corner. With 96, 112 and 128 fingers kvco_min_ratio at ff_cold was 0.40, 0.47 and 0.56, but analog_worth at ss_hot fell to 1.76, 1.58 and 1.44 (ring bench, raised wire), so 112 fingers is the most that keeps the row at ss_hot.
   * With 96 header fingers, weaker switches in every slice (lsw doubled) and a weaker last slice (0.15u/0.4u) both moved more of the gain below vtl at ff_cold: kvco_max_ratio 2.1 and 2.5 at band 31.
   * With 96 header fingers, a larger last slice (2.2 µm side, 0.15u/0.3u switch) gave kvco ratios of 0.51 and 1.46 at band 31, and weaker stages (1.5u and 3.75u) gave a least ratio of 0.44.

   The same squeeze shows at ss_hot, where a faster ring leaves less of the analog cell inside the window. On the schematic with the 5 fF wire estimates the ring runs faster than with the raised ones, and analog_worth at ss_hot is 1.44 (ring bench), against 1.58 with the raised estimates.

   The slices must be restaggered for a corner-independent ring speed, so that their turn-on follows the switches' threshold and the taps rather than the ring frequency. Until then kvco_low and kvco_high are missed at ff_cold, and analog_worth at ss_hot on the schematic's own wire estimates.

Slices restaggered for the starved ring
   A switch turns on at a lower vctrl at ff_cold than at ss_hot, while the taps sit about 0.06 V higher there, so a slice that holds the window at one corner lies outside it at the other. DC sweeps of single switches at 0.4 V drain, read at 10 µA, put the shift from ss_hot to ff_cold near -0.1 V for 0.2u/0.13u, -0.17 V for 0.5u/1u and -0.01 V for 2u/0.13u, so long or narrow switches move most. The slices now span both corners' windows in turn, with wide switches at the low end: 1.8 µm with 3.4u/0.35u, 1.8 µm with 1.6u/0.2u, 2.0 µm with 1.0u/0.16u and 3.0 µm with 0.58u/0.13u, about 7.5 units in all. Each attempt was first screened on bands 0, 4 to 28 in steps of 4, and 31 at ff_cold and ss_hot (ring bench on the schematic with the raised wire, kvco_min_ratio, kvco_max_ratio and analog_units):

   * Minimum-length switches in the three upper slices (0.7u, 0.3u and 0.2u), over a 6u/0.2u low slice, turned on together: 0.33, 1.10 and 2.9 at ff_cold, and 0.36, 3.05 and 2.5 at ss_hot.
   * Spreading the capacitors to 1.3 to 2.9 µm with 4u/0.35u, 1u/0.26u, 0.5u/0.13u and 2u/0.7u gave 0.74, 1.20 and 4.0 at ff_cold, but at ss_hot the gain rose across the window (0.51, 1.54 and 2.2).
   * A 2u/0.2u low slice in place of the 4u/0.35u one lifted ss_hot to 0.53, 1.18 and 3.6, but put too much gain at vtl at ff_cold (0.69 and 1.64).
   * Nine further sets, screened at one or both corners, traded the gain at vtl in the fast bands at ss_hot against that at vth in the slow bands at ff_cold, and each left the least ratio at 0.66 or below at one corner. The final set widens the low slice's switch to 3.4u on a 1.8 µm capacitor, which lifts the gain at vtl at ss_hot, and sets the top switch to 0.58u. With 0.65u the slow bands at ff_cold fell short at vth (0.62 at band 31).

   The full ring bench with the raised wire gives kvco_min_ratio 0.788, 0.841 and 0.762 and kvco_max_ratio 1.231, 1.060 and 1.271 at ff_cold, ss_hot and tt, with analog_worth 4.30, 3.57 and 4.01 and band_overlap 77.9, 71.8 and 76.1%. The margins are thin at tt, where the top slice reaches vth in the slow bands and lies above it in the fast ones. With the 5 fF estimates and no wire on out the ring runs faster, and ff_cold gives 0.759 and 1.247 (band 0), just short of the kvco_low row, so the extracted ring must be run before the sizes are taken as final. The analog worth is about 1.7 times its old value at ff_cold and 2.3 times at ss_hot, and the gain at vmid rises with it (band 16 at ss_hot from 120 to 251 MHz/V), so the trim rule will pick lower pump codes. The ``model`` and ``loop`` benches have not been rerun with these slices.

Supply pushing
   The supply_pushing row holds the ring within ±25 %/V. The drift_hold case steps vdda by 5% (about 60 mV), and for a type-II loop with a damping near 0.7 a frequency step Δf/f gives a peak time error near 0.46·(Δf/f)/ωn at the detector. With the loop's bandwidth between 1.5 and 2.25 MHz (ωn near 4.6 to 6.9 Mrad/s), 25 %/V gives 1.5% and a peak of 1.0 to 1.5 ns, under the 2 ns err2 threshold that drops lock, and the step stays within about one band unit of the analog window. The saturated header gives 68 to 89 %/V (ring bench, raised wire) and 68 to 90 %/V on the schematic's own estimates, against the old +159 to +176 %/V. The bias reference sets most of it: over ±5% of vdda the ibn current rises 48 to 56 %/V at the three corners (DC sweeps of the bias alone), because the voltage across the reference resistor (node src) rises with vdda, and the header sinks, whose drains sit at vhdr, add 21 to 23 %/V. The ring turns a current change into about 0.72 of that change in frequency. Three header designs were tried: 60 fingers of 2u/1u on the old diode (150 to 168 %/V, still in triode), the 16-finger 2u/1u diode with 64 to 128 header fingers (68 to 112 %/V, higher where the header has less drop), and 2u/2u fingers with a 32-finger diode (102 %/V at ss_hot, with 0.175 V of drop). With the four header sinks replaced by an ideal 42 µA source in a scratch copy of the bias, the ring pushes +21.7 %/V at ss_hot, so the header and the ring alone meet the row. It needs a reference whose current holds against vdda, outside the header. The cascoded reference (see Bias reference against the supply) with its 85% rsil resistor brings the extracted ring to 14.2, 19.2 and 12.7 %/V at tt, ss_hot and ff_cold. The cascoded header reference below brings it to 3.1, 6.7 and 4.5 %/V.

Header channel-length modulation
   The 5% supply step of the drift case took clk_out 1.02% over its target at ss_hot (model bench of run (A)), because the first reference cycle after the step runs at the pushed frequency before the loop or the logic can act. The ring's stages sit on vring and the driver on vddd, so vdda reaches the ring only through the header's current, and vring moves by only 4.5 mV while vdda moves from 1.083 to 1.197 V (ss_hot, band 15, vmid). The header's drain-source voltage therefore follows vdda almost one for one. A deck of the bias block with one copy of the header, its drain held at 0.83 V, gives the header 21.9 %/V, and 17.8 %/V with its gate-source voltage held, which is the header's own channel-length modulation at 0.25 to 0.37 V of drop. A ring run with the header's gate shifted exactly with vdda reads 15.8 %/V against 19.2 %/V, so about 82% of the pushing is the header's and 18% the reference's tracking. Two attempts were made, each on the ring bench without mismatch samples at the three corners:

   * A 310 kΩ rppd bleed (XRB) from vdda into kd, the drain of the header sinks, makes the diode's current fall about 3 %/V with vdda, with XRS shortened to 215 µm. The ring pushed 13.3, 8.3 and 7.6 %/V at ss_hot, tt and ff_cold, and the model at ss_hot gave clk_out_over_pct 0.670%, but the bias block's disabled current rose from 226 to 475 nA at ss_hot, because XRB feeds the sinks' leakage at 125 °C.
   * A cascode (XMR, 64u/1u in 32 fingers, gate on kd) between the diode's drain (vrep) and vhdr holds vrep near 0.84 V at ss_hot, close to the ring's rail, so the diode's drain-source voltage follows vdda as the header's does. XRS is 241 µm to restore the header's current. The ring pushes 6.7, 3.1 and 4.5 %/V at ss_hot, tt and ff_cold, with f_high 1408, 1645 and 2042 MHz, f_low 451, 551 and 742 MHz, overlap 70.5, 73.5 and 73.8%, kvco_min_ratio 0.818, 0.775 and 0.694 and header drops of 0.252, 0.319 and 0.382 V. The model at ss_hot gives clk_out_over_pct 0.488%, now set by the forced band step, with lock_time 16.40 µs, bandwidth 1.98 to 2.54 MHz and drift lock held, and the bias bench at ss_hot is unchanged (227 nA disabled, start in 278 ns). XMR keeps about 0.07 V across it at ff_cold with vdda at 1.32 V (hand deck). This is the design.

Merging NAND output load
   out carries the two first-stage inputs, the driver's input, the two NAND halves' drains and the drawn wire, and two halves drive it in parallel. Each half is therefore sized as a stage, with its NMOS stack at twice the stage width, so that each sees about the load of a stage node. Adding 20 fF on out at ss_hot lengthened band 0's period at vtl by 9.3%, or 0.47% a femtofarad (128-finger header, raised wire). With band 0 at 1544 MHz at vtl at ss_hot (ring bench, raised wire), the drawing may add about 115 fF on out beyond the 6 fF estimate before f_high misses 1.0 GHz, and about 60 fF to keep 1.2 GHz.

Output driver and prescaler
---------------------------

Slow input stage
   A long input PMOS chosen to pull the threshold down made the first node rise 260 ps late, and the duty was 63 to 79% at tt. A short PMOS against a 0.75 µm NMOS sets the threshold near 0.5 V and keeps the duty flat with frequency.

Weak final stages at ss_hot
   The first output chain did not settle into 0.5 pF at 1.6 GHz at ss_hot. A fanout-3.5 chain of 1.6/3.2, 5.5/11 and 18/36 µm now tracks the taps within 1% (``drv`` bench, 41 to 55% over 0.5 to 1.6 GHz and both input swings).

Control-language traps
   In an ngspice control block, ``>`` inside ``let`` is read as a redirect, and values made after a ``tran`` are lost when the next analysis opens a new plot. The benches use ``gt`` and keep results in vectors or ``set`` variables made before the first run.

Divider
-------

Feedback retimed too late
   Retiming fb from the last cell's window left 25 ps of setup at tt and 1.6 GHz, and the first period came out short. The divider now retimes the second cell's window, with about 280 ps of margin at tt.

Droop on a dynamic node
   At ss_hot the output flop's second-stage node fell to 0.8 V whenever out fell, through the source of the output stage's data NMOS. The clock NMOS now sits at the top of that stack.

Loop operating point at ff_cold
   After the ring moved to four analog slices, the whole loop deck's operating point failed at ff_cold (band 18, pump code 11): gmin stepping, source stepping and the transient operating point all stopped, and the run ended with "timestep too small" on ring_en. The pump's PWL edge for a time beyond the run was also written with two equal times. The loop bench now gives ngspice a 1 TΩ shunt on every node (``rshunt``), with which source stepping converges, and writes its edge times with nine digits. The shunt draws 0.6 pA from vctrl against a pump current of about 20 µA.

Waveform measurements
---------------------

Unpaired edges dropped by the lock judgement
   lock_held paired each reference edge with its nearest feedback edge and dropped the rest, so a record with one feedback edge missing or one extra in the last 20 cycles still read as held. It now judges the last 20 reference edges, each with its own feedback edge within half a period, and needs exactly as many feedback edges as reference edges over that span (``tests/test_measure.py``).

Ringing counted as edges
   The crossing search had no hysteresis, so ringing that recrossed the level after each edge doubled a measured frequency. A crossing now counts only after the signal has left a band of ±10% of its swing around the level, and it is still timed at the level itself (``tests/test_measure.py``, ringing case).

Divider, prescaler and driver benches
-------------------------------------

Bench source too weak at the top bands
   The ring's own delay stages, used as the benches' source, could not swing ring_out fully at 2.1 GHz at ss_hot or at 2.3 GHz at tt with the rail 0.2 V down. The benches now drive the stage-2 nodes from stdcell inverters into the real merging NAND, with the stage-2 load cells and wire on them.

Runt edges at start-up
   From a DC start the first falls of the stage-2 nodes pulled the load midpoints to -0.59 V, and the clamp stretched the first edges into runts on ring_out and mon_tap, which moved the prescaler's start state. The benches now set every midpoint with ``.ic`` near its running level, and all 16 prescaler starts read back as set (``div8`` bench).

Slow operating point
   Gmin stepping failed on every run, because of floating midpoints and dynamic nodes, and cost about 7.5 s an operating point. The benches set ``gminsteps=0`` and source stepping converges in about 1.5 s.

Driver at ss_hot
   At ss_hot the driver passes every edge up to 1.6 GHz and loses them at 2.1 GHz. The ring's band 0 runs at about 1.5 GHz at ss_hot at the bottom of the control range, so the driver is left as it is, and the ``div8`` bench clocks the prescaler at 1.6 GHz at that corner (``drv`` bench).

Logic
-----

Backstop toward the wrong band
   The first RTL stepped to a faster band on vc_high. vc_high means that vctrl sits above vth, where the ring carries nearly its whole analog load, so the band is too fast and the step must go to the next slower band. With the comparator held high the band ran from 8 to 16 in five steps and the loop lost lock. The backstop now takes b+1 on vc_high and b-1 on vc_low, which brings vctrl back toward vmid (``logic`` bench, backstop case).

Phase fault on every illegal start
   The phase sampler's two stages still held the stopped prescaler's code when ring_en rose, so each illegal start state raised phase_fault. The phase check is now enabled two cycles after the sampler sees the running prescaler (``logic`` bench, illegal start case).

Trim counts taken too soon after a preset step
   A trim count taken 24 cycles after the 350 mV step from vlo to vhi still carried about 11 mV of the step, which read the slope about 3% low. The counts now run in the order bound at vlo, trim at vlo, bound at vhi, trim at vhi, which gives each trim count 40 cycles to settle, and lock time is unchanged.

Loop model
----------

An edge counted twice after a backward kick
   A phase kick that carried the ring's phase back across an edge fired that edge again, so fb came one ring period early. The model now counts cycles since the last edge and applies a kick inside the next step (``tests/test_model_loop.py``).

A rounding gap
   A reference time that differed from the model's own time by one unit of rounding opened a gap interval that swallowed kicked edges. Gaps under 1 fs are ignored.

Detector and pump after the first loop
--------------------------------------

Wrong sign with fb early
   The first detector's precharged latch ended each output when its own input fell. fb from the divider is high for about 2 ns, so with fb early by 2 to 4 ns dn stopped before ref arrived and up ran on, a charge of -153 fC a cycle of the wrong sign. Each flip-flop now has an arm node that can be set only while its clock is low, so its state is set on a rising edge and cleared only by the reset. The ``pfd`` bench, driven by the real divider and loaded by the real pump, finds no charge of the wrong sign from fb 15 ns early to 15 ns late at every corner and crossing.

Arm node stuck half way
   The 0.5 µm series PMOS that arms the flip-flop lost to its keeper and left the arm node at 0.36 V. 1 µm arm devices with a 0.15/1 µm keeper mend it.

Reset pulse spread
   The old RC with five gates gave 532 ps at tt, and five gates without the RC gave 210, 282 and 156 ps at tt, ss_hot and ff_cold, a spread beyond what 150 to 250 ps allows. Three gates and a small rppd and MIM delay give 195, 247 and 152 ps (``pfd`` bench).

Unequal up and dn pulses
   The series NAND stack favoured one input by 7 to 10 ps. Two stacks in opposite order match the pulses within 0.1 ps.

Source pulse short at low codes
   At code 8 a 200 ps source pulse delivered 1.68 fC against 3.84 fC ideal. The source drivers and pass gates now repeat the sink's, the skew trim is gone, and the source mirror went from 192/1 µm to 48/0.25 µm with narrower cascodes. The pulse now gives 3.19 fC against the sink's 3.61 fC, and the offset at the codes in use is within ±38 ps at the sign-off corners (``cp`` bench). Over five fixed seeds at tt the detector and pump together gave 21 to 25 ps (``pfdcp`` bench, run outside CI).

Charge integration step
   A 20 ps maximum step put the offset at 3.6 ps against 11.8 ps with a 2 ps step. The benches set ``trtol=1``, which comes within 1 ps at a seventh of the CPU time.

Filter, bias and comparators after the first loop
-------------------------------------------------

Filter values
   The filter moved to R 15 kΩ (three 5 kΩ rppd), C1 40 pF (twenty 2 pF cap_cmim) and C2 1.2 pF, which keeps the zero, the pole and the bandwidth and doubles the pump codes. The fitted values at tt, ss_hot and ff_cold are 14.99, 16.80 and 13.38 kΩ with 40.1, 44.1 and 36.1 pF (``lpf`` bench).

Preset too slow from the bias string alone
   A 6.5 kΩ bias string drawing 183 µA still took 642 ns to settle vhi from 0 V at ss_hot. The filter now carries its own preset string of about 4.4 kΩ with the bias string's ratios, switched on only while preset is high. The preset settles within 2 mV in 251 to 493 ns at the sign-off corners and within 629 ns at ss -40 °C 1.14 V, against the 640 ns of the bias step (``lpf`` bench).

Preset string loading the taps
   Wired straight to the taps, the switched-off preset string pulled vlo to 0.526 V and vhi to 0.608 V. Link switches and a switched top isolate it.

Tap switches leaking at 125 °C
   The off PMOS tap switches leak about 0.09 nA/µm at 125 °C, gate-induced drain leakage with or without junction area. Narrowed to 40 µm in all, they leak 4.8 nA at ss_hot and 8.3 nA at ff 125 °C, about 0.1 to 0.17 fC a cycle.

Preset release step
   The release of the preset moved vctrl by 1.03 mV at ff_cold while the links switched with preset itself. Their enables now turn off three and four gate delays after preset falls, and the step is 0.13 to 0.25 mV.

Comparator at ss -40 °C
   The NMOS-input comparator for vtl took 8.4 ns to resolve 12 mV at ss -40 °C 1.14 V, against the 10 ns that the clock is high, which made the first crossing runs fail. It now has a PMOS input pair. The comparators watch vc1, the top plate of C1, where their kick of about 2 fC moves 40 pF by 65 to 100 µV (``vwin`` bench).

Phase window
------------

Transistor delay widening the spread
   The first cut had four RC stages with 2/1 µm inverters, and the drivers' on-resistance against 17.7 kΩ widened the corner spread of err2 to +30% at ss_hot against the passives' +23%. One RC stage a window with 3/1.5 µm drivers against larger resistors holds the spread near that of the passives.

fb pulse lost in the delay line
   At ss_hot the divider's 2 ns fb pulse shrank to 1.12 ns at the first tap and never reached the second, so err2 could never flag fb early. A flip-flop at each line's input, set by the edge and cleared by the second tap, now holds the pulse. The first detector's fault hid this, because up ran on and set err2 anyway.

Thresholds over the corners
   err1 lies at 0.98 to 1.04 ns at tt, 1.19 to 1.27 ns at ss_hot and 0.76 to 0.82 ns at ff_cold, and err2 at 1.92 to 1.96, 2.37 to 2.45 and 1.56 to 1.61 ns (``phwin`` bench with the running divider). rppd and cap_cmim move the delay by 1.23 times at ss_hot and 0.8 times at ff_cold, so err2 cannot come within ±0.4 ns of 2 ns at every corner with an RC delay. The project's own rows hold err1 to 0.7 to 1.3 ns and err2 to 1.5 to 2.5 ns, which keeps err1 clear of the static phase error and err2 below the 3 ns peak after a backstop step.

Ring table and block tables
---------------------------

Start-up kick on the header
   The ring's start kicks vhdr by about 3 mV, and the first period comes out 4.3% short, 0.125% short after 14 ns and within 0.01% only after about 30 ns. The ring table now starts the ring once per run, waits 32 ns and steps through its points with PWL sources.

Divider in the ring fixture
   With the real divider and prescaler running from the start, the ring fixture's operating point failed at tt. The fixture loads the taps with their measured input capacitance (16.2 and 10.4 fF at tt) plus the macro's wire.

Filter fit range
   A fit of R, C1 and C2 up to 100 MHz missed the impedance by 7.4%, because of the resistor's own capacitance. Fitted from 10 kHz to 30 MHz it misses by 0.06 to 0.18%.

Comparator trip points under kickback
   With the first bias string the comparators' kickback sagged the taps, and the trips came 23.5 mV below vth and 15 mV below vtl at tt. With the decoupled taps they lie within 2.5 mV at the sign-off corners except vtl at ff_cold (+2.8 mV).

Gain window at the corner's own taps
   With the window taken at the corner's vtl and vth, kvco_min_ratio at ff_cold fell to 0.689, because vth there is 0.715 V and the last analog slice is fully on in the slow bands. A narrower or longer switch conducts more in this kit, so the switch cannot move its turn-on higher. The weakest slice's capacitor went from 1 C_u to about 1.1 C_u (1.7 µm side), which needs more conductance to switch and so turns on nearer vth. kvco_min_ratio is now 0.933, 0.893 and 0.815 and kvco_max_ratio 1.230, 1.246 and 1.190 at tt, ss_hot and ff_cold (``ring`` bench). Larger slices were tried and steepened the top of the window at ss_hot (1.5 C_u: 1.358), and a wider second slice dropped band 31 at ss_hot to 0.741.

Full start in the power-up order
   The sequencer raises bias_en, then ring_en 34 reference cycles later and hdr_rel 64 cycles after ring_en (``ringtable.RELEASE_CYCLES``), and hdr_rel puts the header gate filter in (Header gate filter, below). A deck that raised ring_en a few nanoseconds after an operating point with the filter in would read its ring about 5% fast, and a start from bias_en in every deck would add 1.3 µs of transient to each. Every ring table therefore starts the ring once in the sequencer's order (``ringtable.Start``), and every ring deck resumes from the saved end of that start with bias_en, ring_en and hdr_rel high from its first step. A deck that holds the ring off keeps its own operating point.

   The start runs the ring fixture (bias, twin ring and driver with the dividers' loads) at band 0 with the control on vmid, in three decks. The first raises bias_en at 1 ns with the ring off, on a 1 ns step limit, and stops 2 ns before ring_en. Its operating point, with the enables at their held levels (bias on, ring off), gives the taps as before. The second resumes from that state on a 200 ps step limit, raises ring_en, and stops 20 ns before the release. The third resumes on the 20 ps step, raises hdr_rel 20 ns in and runs 60 ns in all, and its mean period over the last 16 cycles is the start's own. Each state is kept by ngspice's ``wrnodev`` and read back as ``.ic`` lines, as in the loop bench's check run, without the nodes that the next deck's sources drive. A deck that resumes waits 40 ns on the fine step before its first window, over three of the header gate's 10 ns time constant. A supply (supply pushing) or temperature (the model's ring at -40 and 125 °C) other than the corner's has its own start, and a start at another supply runs at the band of the point that it serves.

   Band 0 is the walk's first band and has every load switch off, so a run that resumes from it only turns switches on. A first version started at band 15. Its runs that began at band 0 turned six switches off, whose plates then settled over hundreds of nanoseconds, and bands 0 to 9 read up to 0.07% slow against the bench before, with f_high 1643.88 against 1644.89 MHz and twin_pull 0.4807 against 0.4760 (``signoff sim signoff/havring.toml ring --corner tt`` on commit 1441024, extracted ring).

   The loop bench's transistor ring starts the whole analog part in the same order and on the same step limits at the table's lock point, and then runs 200 ns on the fine step, in place of 300 ns from an operating point, before the check run resumes from its state. The kick run of the jitter estimate resumes from the model bench's corner start.

   The own rows resume_match (ring bench) and resume_match_model (model bench) hold a ring resumed at the start's own point, after the usual 40 ns, to within 0.01% of the start's period over 16 cycles. With the bias as it stands (hdr_rel pin, no filter) the ring bench gave -0.00088% at tt and met every row (``signoff sim signoff/havring.toml ring --corner tt --samples 0`` on commit fc3e095, extracted ring). Against ``signoff sim signoff/havring.toml ring --corner tt`` on commit 568ecc2, run on the same machine, the taps and unit capacitances are unchanged, and every point of the table moved by up to about 400 ppm, because its ring has run 650 ns at band 0 rather than 70 ns from an operating point and the 20 ps steps fall differently on its edges. Five figures moved past the digits of the README's table: kvco_min_ratio from 0.7756 to 0.7746, kvco_max_ratio from 1.1623 to 1.1605, supply_pushing from 3.05 to 3.00 %/V, the least header drop from 0.3185 to 0.3182 V and twin_pull from 0.4760 to 0.4766. f_high read 1645.26 against 1644.89 MHz and the fast band 1723.79 against 1724.50 MHz.

   The model bench at tt gave resume_match_model -0.00088%, lock_time 16.62 µs, bw_min 1.933 MHz, peaking 1.15 dB, clk_out overspeed 0.44%, supply pushing 2.81 %/V and jitter 50.37 ps, against 16.68 µs, 1.93 MHz, 1.15 dB, 0.44%, 2.88 %/V and 50.27 ps in run (E), but bw_max 2.41 MHz against 2.50 MHz (``signoff sim signoff/havring.toml model --corner tt`` on commit c9b5209). The bandwidth follows the trim code that the logic takes from whole counts of the table's periods at vlo and vhi, and the moved points are the likely cause. The model bench was not run on the tree before on this machine to confirm it. The kick run's period settled within 0.0058% by 37 ns, its first check.

   The start costs more than the 70 ns starts that it replaces, so the benches' CPU rises. In the ring bench at tt on commit fc3e095 the three starts took 217 s of CPU (94 s at the corner's supply, of which 83 s is the ring's coarse stretch at band 0, and 57 and 58 s at the pushed supplies at band 15) and the check 9 s, while the table, pull and push runs took about 65 s less than before, so the bench took 608 s against 446 s. The model bench at tt took 1,519 s with 519 s in its five starts (on commit c9b5209), against 960 s in run (E) under CI's own load, and it was not run on the tree before on this machine. A mismatch sample of the ring bench took 203 and 232 s against 144 to 154 s (two samples of the band-15 version on commit 1441024, one start each). The loop and spur benches were not run.

Band steps with the header gate filter
   A run resumed at another band or control voltage moves vring, which couples through the header's gate-drain capacitance onto vhdr, and with the filter in that move settles over the filter's 8 µs. Every resumed run logs, at each point, vhdr's mean move from the start's and the period's change from the first to the last cycle of the window (``resume_moves.csv`` and the figures resume_vhdr_move_mv and resume_drift_ppm of the ring bench). Without the filter vhdr moved by at most 0.10 mV at tt, and the change over a window, up to 0.13%, is the control step's own settling (Parts left as they were, below), in the ring bench at tt on commit fc3e095 and the model bench at tt on commit c9b5209.

   The same was run by hand at tt on a scratch copy of the bias with a stand-in of the filter (400 kΩ and 20 pF, an ideal switch across the resistor while hdr_rel is low, no boost), from a start at band 0 and vmid, through band 0 at 0.40 and 0.75 V, band 15 at vmid and band 31 at 0.75 and 0.40 V, 8 cycles a window. vhdr moved by at most 31 µV, and the periods differed from the same run without the filter by -0.034% (band 15 at vmid), +0.024% (band 31 at 0.75 V), +0.034% (band 31 at 0.40 V), -0.009% (band 0 at 0.40 V) and -0.057% (band 0 at 0.75 V). With the stand-in and a fine stretch that began 10 ns after the release, the check read +0.019% at band 0 and would have failed resume_match: the fine stretch held 655.65 ps from its second window of 8 cycles on, while the check resumed from its end rose to 655.81 ps about 25 ns in, and without the filter both ended at 655.84 ps. The filter most likely kept the error that the coarse run had left in vhdr. With the fine stretch from 20 ns before the release, as now, the check read +0.0069% with the stand-in and -0.0009% without it, and the starts gave 655.777 and 655.844 ps. The margin with the filter is small, so the check must be run again on the filter that is merged.

Supply step on transistors
   Above the header gate filter's corner vhdr follows vdda, so a supply step pushes the ring through the header's channel-length modulation at more than the DC rate of the ring table, and then decays to it as the filter settles. The model bench measures both on transistors and gives them to the loop model's drift case. The corner's ring, resumed from its start at the band nearest 1.0 GHz and vmid, runs 60 ns and then takes a 5% step of vdda up or down over 1 ns. Its frequency over 16 cycles from 2 ns after the step, against the 16 cycles before it, is taken against a third run without the step in the same windows (``blocks.supply_step``). The time over which the step's excess decays comes from the bias block with one header, its drain held at the ring's rail, over 80 µs after the same step (``blocks.filter_settling``). The model then multiplies the ring's frequency after a step by one plus the excess of the step's own pushing over the DC rate, decaying over that time (``Loop.set_vdd``).

   ``signoff sim signoff/havring.toml model --corner tt`` on commit e919ca1 (the model with the extracted ring and the other blocks' schematics, with the benches' starts of that commit) gave a jump of +0.795% for the step up (13.2 %/V) and -0.936% for the step down (15.6 %/V), against 3.0 %/V at DC, with 20 ppm of drift in the unstepped run, and 9.44 µs for the header's current to fall to 1/e of its excess after the step. The drift case held lock, and its highest clk_out with out_en high after the supply step was 1008.0 MHz, so clk_out_overspeed read 0.795% against at most 1%. The same bench's jitter estimate gave 6.84 ps, of which the header and bias 5.76 ps and the ring 3.35 ps (stage NMOS 1.21, stage PMOS 2.06, merging NAND 2.22, analog slices 0.59 and band switches 0.51 ps), with lock_time 17.92 µs. That run took 2,194 s of CPU, of which its five starts, each with the ring running for the sequencer's 64 cycles up to the release, took 231, 152, 168, 216 and 239 s.

Run (F)
   ``.ci/run`` on a clean clone of commit 78b2ec5, with an empty home folder, ended SIGNOFF FAIL for ``signoff/havring.toml`` and SIGNOFF PASS for ``signoff/twinring.toml`` after 67 minutes of wall time. The jitter row is met at every corner: the estimate gives 6.84, 7.65 and 6.09 ps at tt, ss_hot and ff_cold (header and bias 5.76, 6.13 and 5.19 ps, ring 3.35, 4.06 and 3.02 ps), inside the 9 ps stretch row as well. The model bench's drift case held lock with the transistor supply step, with clk_out_overspeed 0.80, 0.86 and 0.82%, and lock_time was 17.92, 17.64 and 18.10 µs. The ring bench gave f_high 1645.8, 1408.5 and 2043.0 MHz, as in run (E), and kvco_low at ff_cold is still 0.694. Four of the five planted faults were caught, with dac_bit3_halved failing bw_low_tt, and dac_bit4_halved stays a listed miss. The run failed on three things, which now stand in ``signoff/pending``:

   * resume_match and resume_match_model read -0.0139% at ff_cold against 0.01%.
   * The loop bench at tt and ff_cold did not finish within its 45 minutes (Loop bench with the filtered header, below).
   * At ss_hot the loop bench's settling run held lock only after 151 reference cycles, one past the rule's 150, with trim code 11, so lock_held read 0.

   The bench runs took 340 minutes of one thread over the 37 runs that printed a CPU figure, without the two loop runs that ran out their time (Bench CPU with the macro's start, below).

Loop bench with the filtered header
   In run (F) the loop bench's transistor ring, started with the whole analog part in the sequencer's order at the table's lock point, settled at an fb period of 20.2463 ns at tt, 20.2383 ns at ss_hot and 20.1875 ns at ff_cold, 0.9 to 1.2% slower than the 20 ns that the bench's own held ring curve put at that control voltage, although vhdr in its saved state (0.631389 V at ss_hot) matched the ring table's start (0.63144 V) within 0.06 mV. The held curve was at fault. Each of its points ran the ring fixture from an operating point with every enable high (``held_deck``), so the filter was in when the ring started, its start kick on vhdr stayed for the filter's 10 µs, and the point read the ring about 1% fast 200 ns in. The held points now resume from the ring table's start in the macro's order, as every other ring deck does. ``signoff sim signoff/havring.toml loop --corner ss_hot`` on commit 459b69c then put the lock point at 0.5132 V, against 0.5338 V in run (F) and 0.5133 V before the filter, and its transistor ring settled at an fb period of 20.0001 ns. That run met every row of the bench at ss_hot: lock_held 1, static_phase 29.5 ps, power 1.76 mW, duty 47.7%, model_match 4.0% and model_match_settling 10.0%, in 2,333 s of CPU. At tt, ``make loop`` on a fresh clone of the same commit moved the lock point from 0.5764 to 0.5484 V (trim code 13), and the first deck of the whole analog part's start (``loop_bias``, bias_en raised with the ring off) found no operating point with gmin stepping or without it, because source stepping failed too. ngspice then fell back to a transient operating point, which drops the initial conditions, so the bench refused it and stopped. This is the fragile operating point of the loop decks (Loop probe at ff_cold), and it is not mended yet. On a fresh clone of the commit before the fix, ``make loop`` (the loop bench at tt, 2,402 s of CPU) read lock_held 0 and model_match 115%, because its check run started 1.2% off lock.

   The bench's CPU also grew from about 1,000 s to 2,402 s at tt and 2,479 s at ss_hot, with the 1.28 µs start of the whole analog part and the held points, so at tt and ff_cold it ran past its 45 minutes under CI's own load in run (F).

Bench CPU with the macro's start
   Every start in the macro's order runs the ring for the sequencer's 1.28 µs between ring_en and the release, and the ring's edges, not the step limit, set the time step there. In run (F) the model bench's five starts at tt took 217, 144, 147, 187 and 196 s of CPU, and the bench 1,907, 1,561 and 1,750 s at tt, ss_hot and ff_cold against 921 to 960 s in run (E). The ring bench took 1,025, 905 and 1,122 s against 465 to 474 s, each mismatch sample 377 to 421 s against 144 to 154 s, the spur bench 882 to 1,042 s against 339 to 356 s, and the bandwidth bench and each of its two fault reruns 461 to 488 s against 282 s. A shorter hold in the benches was tried and not adopted (below).

Shorter bypass hold in the benches (not adopted)
   To cut the starts' CPU, the benches' starts were tried with hdr_rel 16 reference cycles after ring_en in place of the sequencer's 64, and the ring bench ran the sequencer's own start beside them (``ringtable.HOLD_CYCLES`` and the figure hold_start_error_pct, commits 49a5eb1 and 1c284fa, both reverted). At ss_hot (``signoff sim signoff/havring.toml ring --corner ss_hot --samples 0``) the shorter start cost 56 s of CPU against about 250 s, but its ring ran 4.42% slow against the sequencer's start (795.754 against 762.1 ps at band 0 and vmid), because the header gate's 32 pF was still slewing from bias_en at the early release. With ring_en moved later instead, 16 cycles before the sequencer's release, so that the bias slewed over the sequencer's time with the ring off, the ring read 757.732 ps, 0.57% fast, because the ring's start on vhdr had not drained through the bypass. A hold long enough to bring that under 0.05% at ss_hot would be about 36 cycles, which saves only about a third of the start, so every start keeps the sequencer's timing and the starts' CPU stands (Bench CPU with the macro's start).

Step limit of the full start
   Up to the release the ring's edges, not the step limit, set the step: a start with one step limit throughout took 66, 61 and 135 s of CPU at 100 ps, 500 ps and 20 ps on the loaded machine (hand runs at tt, extracted ring, bias with the hdr_rel pin and no filter). Looser tolerances (reltol 2e-3 or 3e-3, trtol 15, chgtol 1e-13) saved under 20%, moved the ring's rail by up to 5 mV or stopped on a step too small, and gear with trtol 50 stopped the ring, so none is used. Over the 20 ns after the release the 500 ps start gave vhdr within 6 µV and the ring's rail within 1 mV of the 20 ps start. With a stand-in of the filter in a scratch copy of the bias (400 kΩ, 20 pF and an ideal switch across the resistor while hdr_rel is low, no boost), the start on the step limits above gave 1224.491 ps and vhdr 0.682705 V at band 15, and the start on the 20 ps step throughout 1224.513 ps and 0.682706 V, and a ring resumed from each matched its start within 0.0009%.

Transistor loop
---------------

Lock offset against the ring table
   The first loop locked 45 to 50 mV below the open-loop table. The table lacked the 1 fF wire on the merging NAND's output, measured edges 5 to 13 after the ring started, used half the loop's time step and fed the header from an ideal source. One ring measurement with the loop's own loads, bias and 20 ps step, counted after start-up, now serves the ring bench, the model and the loop bench (``havring/ringtable.py``).

Phase window in the loop deck
   With the phase window in the deck the whole transistor loop ran at about 26 ms of one thread a 20 ps step, against about 17 ms without it on the same machine, and needed about 35 minutes to reach the first lock judgement 80 cycles after the 2 ns step at tt. That is over the specification's 30 minutes a corner, so the loop bench takes the two-run form: a settling run in which the ring and divider are behavioural, fitted to the ring measured at that corner in the chosen band, and ten reference cycles on transistors started in lock with fb 0.5 ns early, which must show 20 ring cycles between feedback edges and a rising vctrl.

Trim gain from stand-in tables
   The trim rule's gain was first centred at 65 on tables built from the ring bench alone, with assumed pump and filter corners. On the block tables measured at the corners the bandwidth ran from 1.99 to 2.42 MHz at tt, 3.06 to 3.53 MHz at ss_hot and 1.66 to 2.09 MHz at ff_cold, so ss_hot passed bw_high's 3.5 MHz. The gain is now 60, which gives 1.56 MHz at the bottom (ff_cold) and 3.31 MHz at the top (ss_hot) on the same tables (``model/response.py`` run on the ``model`` bench's tables of the three corners).

Detector state at the start of the transistor run
   With the pump on from the start, the transistor run's operating point left dn high, and the pump drove vctrl to the rail before the first reference edge. With gmin stepping switched off the ``.ic`` on vctrl was not honoured either. The deck now starts the detector's reset and state nodes at 0 with ``.ic`` and keeps gmin stepping, and dn starts low.

Pump enabled late in the settling run
   The first settling run enabled the pump 12 ns before the first feedback edge, and the phase error stayed at -2.07 ns for three cycles while the pump's bias came up, so the model and the settling run differed by 36% of the step. The pump is now on from the start, and the difference is 4% (``loop`` bench at tt).

Static phase of the settling run at ss_hot
   The settling run gives 50.2 ps of static phase at ss_hot, against 7.6 ps in the whole transistor loop (Whole transistor loop, below). Two causes add up, and neither is a static offset of the design.

   First, the figure is the mean offset over the 20 cycles at which the lock rule first holds, and at ss_hot these still lie on the step's slow tail. Over cycles 61 to 80 after the step the offset fell from +53.9 to +43.8 ps, a span of 9.5 ps that just meets the rule's 10 ps (``loop`` bench at ss_hot in the release run of commit 93c546f, the same 50.19 ps as run (C)). Carried on past lock, the same deck (which gives the same 50.19 ps at 80 cycles) had a mean over the last 20 cycles that fell to +27.2 ps at 120 cycles, +19.1 ps at 150 and +17.5 ps at 200. The model's step from the same band, code and vctrl follows a similar tail and settles at +11.7 ps, within 1 ps by cycle 200, against +3.5 ps at tt and +2.5 ps at ff_cold (model run over 600 cycles on the release run's step tables).

   Second, the behavioural fb edge moves the settled figure. Started in lock with no step, the settling run settles at +16.8 ps (mean of cycles 61 to 80). With the sharpness of the fb edge's tanh halved from 400 to 200, which takes its 10 to 90% rise from 57 to 113 ps, near the 100 ps that the MMD's output stage is sized for, it settles at +1.5 ps (cycles 41 to 60, still falling by about 0.6 ps every 10 cycles). The fb stand-in should therefore be given the MMD's own rise time at each corner. The pump's idle current into vctrl at the lock point, 9.9 nA at code 11 and 0.512 V against 23.3 µA of pump current, accounts for 8.5 ps (the pump sweep of the whole-loop run at ss_hot).

   The runs past lock, in lock and with the slower edge are hand runs of the loop bench's settling deck at ss_hot, with the band, code and ring curve of the whole-loop run on commit 741d438.


Whole transistor loop
---------------------

``make whole_loop CORNER=ss_hot`` runs every analog block on transistors, with the extracted twin ring, from the 2 ns step to lock at one corner (``signoff sim signoff/havring.toml whole_loop``, 37 to 49 minutes of one thread). It is not part of ``make test``, and no row of the specification uses the bench, so ``signoff run`` leaves it out. The band, pump code and starting vctrl are the loop bench's, and the start is that of the loop bench's check run, through that bench's own functions. The whole analog part first runs 300 ns at the table's lock point with the reference and the pump off, so that the ring and bias settle, and ngspice's ``wrnodev`` keeps every node. The stepped run restarts from that state without the detector's and pump's nodes, with the detector cleared and the pump enabled from the start, and places the reference 2 ns behind the next feedback edge planned from the settled ring (fb early). Its first reference edge is the step and the first edge that the pump acts on. The reference buffer makes the step 53 to 103 ps larger than planned, so the model takes the step that the transistors measured at that edge and runs over the same edges up to lock. Lock is judged by the loop bench's rule every five cycles from 80 cycles after the step.

The results below come from ``signoff sim signoff/havring.toml whole_loop --corner C -j 1 --out build/whole_loop/C``, the command of ``make whole_loop CORNER=C``, at tt, ss_hot and ff_cold on commit 2591bc4, run in parallel with one core each on an 8-core machine shared with other jobs (schematics with the extracted ring). Cycles count from the stepped edge. Static phase is the magnitude of the mean offset over the last 20 cycles, and the model's agreement is the root of the summed squared differences over the summed squared transistor errors (``loopmeasure.model_agreement_pct``), taken over every edge from the step to lock.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Band and pump code
     - 9, 13
     - 5, 11
     - 18, 16
   * - Ring before the step (MHz)
     - 999.47
     - 1000.98
     - 999.41
   * - Settled ring's last four periods against the four before (ppm)
     - -4
     - -27
     - +4
   * - First feedback edge against its planned time (ps)
     - -0.35
     - +0.18
     - -3.10
   * - Step as measured (ns)
     - -2.071
     - -2.103
     - -2.053
   * - Largest phase error (ns)
     - -2.071
     - -2.103
     - -2.053
   * - Largest overshoot, transistors and model (ps)
     - +239, +246
     - +118, +229
     - +307, +300
   * - Lock held after (cycles)
     - 100
     - 80
     - 95
   * - Static phase (ps)
     - 8.0
     - 7.6
     - 12.0
   * - Spread of the last 20 offsets (ps)
     - 7.78
     - 9.03
     - 8.32
   * - Ring against 20 f_ref (ppm)
     - +21.1
     - +23.8
     - +23.6
   * - vctrl in lock against the table's lock point (mV)
     - -1.0
     - +2.1
     - -1.8
   * - Model against the whole loop (%)
     - 7.5
     - 19.9
     - 6.3
   * - CPU (s)
     - 2852
     - 2194
     - 2938

The loop locks at every corner within 2.1 mV of the ring table's lock point, and the error never grows past the step: the largest is the stepped edge itself, where the first start's grew to -3.6 to -4.1 ns. ss_hot held lock at the first judgement, 80 cycles after the step. At tt and ff_cold the model follows the transistors within 7.5%, with the overshoot within 3%. Most of what remains lies in the tail, where the transistors end 11 and 15 ps early and still drifting and the model 14 and 8 ps late. At ss_hot the model is only just within 20%: its overshoot is 229 ps against the transistors' 118 ps, and it ends 45 ps late against 3 ps. The loop bench's check run also shows the model furthest from the transistors at ss_hot (model_match 12.3% against 3.4% at tt and ff_cold in run (D)). The causes are given under Model against the check run at ss_hot, below, and this bench has not been run again since. The CPU time is 41 to 54% of the first start's (5,390 to 5,610 s), because one 300 ns run replaces the probe's and the stepped run's own, and lock comes 15 to 45 cycles sooner. The ring, block-table and settling decks take 537 to 619 s of it (``scripts/deck_cpu.py``), and the stepped run the rest.

Feedback edges that did not repeat
   The first start ran the deck 300 ns with the reference and the pump off, timed the first feedback edge after that in a probe run, and ran the same deck again with the reference placed from that edge (commit 741d438). The stepped run's feedback edges came 0.31, 0.18 and 0.42 ns earlier than the probe's at tt, ss_hot and ff_cold. The two decks differ only in the reference's and the pump's start, both after the timed edge, so the ring's phase after 300 ns differed by up to 0.14% between two decks that are the same up to that time. The step was 2.28 to 2.47 ns in place of 2 ns, and the model's agreement, 63 to 74%, did not measure the model. The stepped run now restarts from the settled run's own state, kept with ``wrnodev``, and the reference is placed from the next feedback edge planned from that run. The first feedback edge came within 3.1 ps of its planned time at every corner, and the step as measured was 2.05 to 2.10 ns.

Pump start after pump_en
   The first start turned the pump on 1 ns after the first reference edge, one cycle before the step. For about 40 ns after pump_en rose, the pump drew vctrl toward the fast side between its pulses. At ss_hot the mean of vctrl fell from 0.5125 V (310 to 317 ns) to 0.5064 V (330 to 337 ns), across a 2.3 ns dn pulse that should have raised it, and the phase error grew from -2.28 to -4.06 ns over three cycles before the loop turned it. The error grew in the same way at tt and ff_cold. The restart now leaves the detector's and pump's nodes out, starts the detector cleared and the pump enabled in the operating point, as the loop bench's check run does (Pump enabled after the first reference edge, below), and the first reference edge is the step. The error now falls from the step at every corner, and the model follows it within 6.3 to 19.9%.

Transistor check from a ring still starting
   The ten-cycle transistor run started the ring at 1 ns and placed the reference 0.5 ns after the first feedback edge near 19 ns, while the ring was still settling from ring_en, so it showed the ring's start-up rather than the loop's response. The bench now runs the whole analog part for 300 ns at the table's lock point with the pump and reference off, checks that the feedback period has settled (-1 ppm between the last two windows of four periods at tt), keeps every node's voltage with ngspice's ``wrnodev``, and starts the check run from that state with the reference 0.5 ns behind the next feedback edge. A restart from a ``wrnodev`` file continues the ring exactly, and the check run's first feedback edge came 0.07 ps from the time planned from the settling run (``loop`` bench at tt).

Pump enabled after the first reference edge
   The first check from the settled ring enabled the pump 3 ns after the first reference edge. The phase error grew from -570 ps to -2.5 ns over four cycles before it turned, vctrl ended 29 mV above the lock point, and the model differed from it by 89% (``loop`` bench at tt on the tree committed as 37c561d). The check run now leaves the detector's and pump's nodes out of the restart, starts the detector cleared and the pump enabled in the operating point, and the first feedback edge is the first that the pump sees. The error then fell from -570 ps to +21 ps over ten cycles with vctrl 0.5 mV from the lock point, and the model's step of the same size differed from it by 2.2% (check run by hand at tt from that bench's settled state, with the block tables of the same run). The reference buffer adds about 70 ps to the planned 0.5 ns, so the model takes the step that the transistors saw.

Model against the check run at ss_hot
   At ss_hot the model corrected the check run's step faster than the transistors. After a step of 603 ps the first three corrections were 70.8, 98.7 and 100.5 ps against the transistors' 57.1, 87.9 and 93.0 ps, the transistors then lagged the model by 46 to 49 ps over edges 4 to 9, and model_match was 12.35% (``signoff sim signoff/havring.toml loop --corner ss_hot -j 1`` on commit 568ecc2, band 5, code 11, the model against the schematic blocks with the extracted ring). Two causes were found, and both are now in the bench and the model.

   First, the check run started the transistors off lock. Its 300 ns settling run at the table's lock point (0.5115 V) gave a feedback period of 19.9804 ns, a ring running 980 ppm fast, while the model starts exactly locked on its own table. The band's curve came from one run of the ring table, which reads each point 2.5 ns after a control step of 50 to 66 mV and within 110 ns of the ring's start, and the lock point was interpolated between points 50 mV apart. The same fixture held at one point for 200 ns (``scripts/ring_step.py`` on that run's folder) gives:

   .. list-table::
      :header-rows: 1

      * - vctrl (V)
        - Table (MHz)
        - Held 200 ns (MHz)
        - Difference (ppm)
      * - 0.3800
        - 1068.646
        - 1068.192
        - -425
      * - 0.4960
        - 1008.634
        - 1009.401
        - +760
      * - 0.5115 (lock point)
        - 1000.000
        - 1001.029
        - +1029
      * - 0.5457
        - 980.889
        - 981.486
        - +608
      * - 0.5955
        - 955.262
        - 955.786
        - +548

   The chord between the held points at 0.496 and 0.5457 V misses the held lock point by 334 ppm, and the swept points carry the rest. The model alone, given the held curve scaled to the settled ring (1000.98 MHz at 0.5115 V) and started there without settling, corrects by 55.6, 87.9, 92.8 and 84.8 ps against the transistors' 57.1, 87.9, 93.0 and 86.0 ps. The loop bench now measures each point of the band's curve in its own run, held 200 ns from the ring's start, and adds a point 8 mV either side of the first lock estimate. At ss_hot the lock point moves to 0.5133 V, where the settled transistor ring runs 40 ppm slow, and the counts at vlo and vhi become 683 and 579, so the trim code is 12 in place of 11. On commit 57fe9fe, which carries this change alone, model_match is 7.73% at ss_hot and 1.39% at tt, where the settled ring runs 225 ppm slow at the new lock point.

   Second, the reset-width pulse of the side that rises later does not deliver the charge of the pump table's current over its width. The detector and pump at code 12 and 0.5133 V, with fb stepped against the reference (``scripts/pump_charge.py`` on the folder of the ss_hot run on commit a739899, below), move 1.00 to 1.07 fC more charge a cycle than the table's currents over the detector's pulses with fb 0.28 to 0.98 ns early, and 1.03 to 1.17 fC more the other way with fb 0.12 to 2.02 ns late. The charge slope is 25.5 µA with fb early up to 1 ns and 25.1 to 25.2 µA with fb late, against the table's 25.6 and 25.2 µA. This is the detector's charge step either side of zero that ``signoff/pending`` lists as detector_step. The detector table now holds the width that each side's reset-width pulse loses (``short_faster_s`` and ``short_slower_s``), measured with fb 0.5 ns early and late at the loop's code and lock point, and the model ends that pulse early by it. The losses are 40.6 and 44.3 ps at ss_hot (code 12) and -10.2 and 48.5 ps at tt (code 13), where a negative loss is a pulse that gives more than the table's current over its width.

   The other candidates were ruled out:

   * Ring gain at the lock point: the held fixture gives 555 MHz/V over ±5 mV around 0.5115 V against the table's 558 MHz/V. In the first check run the transistor ring's period against the mean vctrl over each feedback interval gives 539 to 545 MHz/V.
   * Detector reset and dead zone: the up and dn pulses last 227 to 230 ps at every offset against the table's 229.2 ps, and the charge changes sign between fb 80 ps early and 20 ps late with no dead zone.
   * Pump current: the charge slopes above lie within 2% of the table for pulses up to 1 ns.
   * Filter: the fit misses the impedance by 0.02%, and with both causes taken in the model follows the check run within about 1%.
   * Divider delay: fb followed clk_out by 4.1 to 4.4 ps at every edge of the first check run.
   * Ring settling: the settled ring drifted -27 ppm between its last two windows of four periods, under 1 ps a reference cycle.

   ``signoff sim signoff/havring.toml loop -j 1`` at each corner on commit a739899 (ff_cold on 3709039, which changes the documents alone) gives:

   .. list-table::
      :header-rows: 1

      * - Figure
        - ss_hot
        - tt
        - ff_cold
      * - Band, trim code and lock point
        - 5, 12, 0.5133 V
        - 9, 13, 0.5483 V
        - 18, 16, 0.5796 V
      * - Short pulse losses, faster and slower side (ps)
        - 40.6, 44.3
        - -10.2, 48.5
        - -22.4, 37.5
      * - model_match (%)
        - 1.14
        - 2.14
        - 3.45
      * - model_match_settling (%)
        - 10.33
        - 5.11
        - 2.90
      * - static_phase (ps)
        - 31.5
        - 5.6
        - 1.7
      * - CPU (s)
        - 1225
        - 1247
        - 1527

   At tt and ff_cold the model's error now lies further on the early side than the transistors' (4 to 9 ps at tt, 20 ps at ff_cold's first edge), because a negative loss on the faster side moves the model's own lock offset to -6.6 and about -20 ps, and the model carries that offset into the step, while the check run starts with the detector cleared. The held ring points and the short pulse run took the bench's CPU time from 972 s in the first ss_hot run to 1225 s. The settling comparison fell from 8.43% on commit 57fe9fe to 5.11% at tt, and rose from 5.80% to 10.33% at ss_hot. At ss_hot most of the rise lies in the tail after the overshoot, where the settling run's behavioural fb edge holds it about 17 ps late (Static phase of the settling run at ss_hot, above), while the model's own lock offset moved from about +12 ps to under 1 ps. The loss is also measured at 0.5 ns, and the source side's current sags by about 5% in pulses longer than 1 ns (24.4 µA from 0.98 to 1.98 ns early), so the model overstates the first cycles of a 2 ns step by about 1.3 fC each. The whole transistor loop has not been run again with these changes, and the model bench's block tables still take the swept ring table and no short pulse losses.

Spur bench
----------

Phase window in the transient runs
   With the phase window in the offset run, one code's 180 ns transient took 32 s of CPU at tt and 8.8 s without it. The offset and lock runs of the ``spur`` bench leave the window out and load its inputs with the charge they took on a rising edge at tt on the schematic, 5.5 fF on up and dn and 3.7 fF on ref and fb.

Phase window in the lock run
   The first spur bench loaded up, dn, ref and fb with the charge that the phase window took at tt, at every corner. The lock run, which gives the spur, now carries the phase window itself, which moved the spur by under 0.1 dB (-72.47 against -72.57 dBc at ss_hot) and added 50 to 60 s of CPU a corner. The offset runs, repeated at five codes and in every mismatch sample, keep the fixed loads.

Step limit between edges
   With trtol=1 the step may grow to 100 ps between edges. Against a 20 ps limit this moved the offsets at tt by under 0.3 ps and the spur by 0.06 dB, and it more than halved the lock run's CPU time (``spur`` bench, schematic).

Detector reset without its RC
   A reset path cut to its driver alone, with the rppd and MIM delay removed, gave zero-charge offsets of 13.8 to 14.2 ps at codes 14 to 32 and a spur of -80.7 dBc at tt, so that slip leaves every row of the bench met. The bench's planted fault is a sink cell drawn short instead (``tests/faults/sink_bit5_short.patch``), which moves the offset at code 32 to 222 ps at tt.

Twin ring layout
----------------

The layout is drawn by ``layout/twinring.py`` (``make layout``) with the kit's nmos, pmos and cmim cells. One column holds the load cells, stage 1 above the transistors and stage 2 below them, with ring A's capacitors on the left and ring B's on the right of each shared bottom plate. Ring B's transistors and bridges are ring A's cell mirrored. Figures below come from ``signoff sim signoff/twinring.toml drawn`` on the extracted layout unless a note says otherwise, and the final ones from ``signoff run signoff/twinring.toml``.

Kit top plate narrower than TM1.a
   The cmim cell draws its TopMetal1 plate 0.17 µm inside the MIM, so a capacitor under 1.98 µm has a plate under the 1.64 µm of TM1.a. The kit's own deck flags a lone 1.6 µm cmim. Every plate is drawn at least 1.64 µm wide, which for the 1.6 and 1.7 µm capacitors lies up to 0.04 µm over the MIM edge, and the deck accepts it.

Contact bars where taps cross
   Contacts drawn in both the tap rows and the vssa straps merged into bars where they crossed (CntB.a, Cnt.b). The straps now carry no contacts.

Split pSD under the NAND
   The enable and input PMOS of the NAND each brought their own pSD, 0.2 µm apart (pSD.b). One pSD box covers both.

Stage-node wiring of the first drawing
   The first drawing had the two stages' load cells in two columns side by side, a TopMetal1 track beside each column for every stage node, and the ring transistors in a row above the bank. It reached a band-0 ratio of 0.678 at tt. Deleting groups of capacitors from its extracted netlist showed where the time went (1215 MHz with all of them): without the stage nodes' wiring the ring ran at 1579 MHz, without the bottom plates' capacitance to ground at 1387 MHz and without the wiring of out at 1321 MHz. TopMetal1 is 2 µm thick and couples strongly sideways, so the tracks of n1b and n2a, 5 µm apart over 60 µm, still shared 2.5 fF, which acts doubly because the two stages switch at different times.

Column with bridged top plates
   Stage 1 and stage 2 now sit end to end in one column, so no node runs beside a node of the other stage. Each ring's top plates are joined by a 1.64 µm TopMetal1 bridge over the capacitors' inner edges in place of a separate track, and the transistors of each ring sit in two rows between the stages, beside their bridges. The NAND row is drawn upside down so that both NMOS rows share one vssa rail and out rises about 4 µm from the NAND to the first stage. ring_en runs under the NAND row on Metal4, away from the stage nodes, and the band lines run on Metal2, further from the bottom plates than Metal3. The ratio went from 0.678 to 0.730 with the column, to 0.806 with the transistors beside the bridges and to 0.811 with the NAND row turned over and the capacitors lined up on their inner edges (tt).

Header decoupling beside ring B
   Placed right of stage 1, the 30 µm decoupling capacitor's vring plate added 0.75 fF to ring B's stage-1 node and none to ring A's. It is now centred under stage 2.

Extracted devices
   Magic writes pre_layout=0 on every transistor. With every wiring capacitor deleted, the first drawing's extracted ring ran at 2038 MHz against the bare schematic's 1791 MHz at tt, so the ratio does not measure the wiring alone.

Band-0 ratio at the first sizes
   At the first transistor sizes (0.26 µm stages, a 40-finger header) DRC showed no errors and LVS matched, with 292.7 fF of extracted wiring over a 5112 µm² bounding box. The band-0 ratio was 0.811 at tt (1457 against 1797 MHz), 0.801 at ss_hot and 0.826 at ff_cold, so ss_hot held the 0.8 row with almost no margin. The re-sized transistors drive the same wiring harder, and the ratio rose to 0.861, 0.852 and 0.877 (``signoff run signoff/twinring.toml``, extracted layout, 405 fF of wiring over 6273 µm²). What remains is mostly inherent in the capacitors. Each bottom plate keeps the 0.6 µm Metal5 margin of MIM.c and carries about 1 fF to ground on a coarse cell, and deleting those capacitors from the extracted deck at tt gave 15% more frequency. Each stage node carries about 3 fF to the substrate, most of it from the edges of its TopMetal1 bridge, and deleting that gave 9%.

Rows at the re-sized transistors
   With the 0.13 µm transistors of the re-sized schematic the NAND's 2.5 µm NMOS fingers made the lower row 8.9 µm tall, while the upper row still started at a fixed 6.5 µm. The flipped NAND's PMOS then lay across the vssa stripe under the NAND row, whose contacts and Metal1 landed on its gates and drains, so out was shorted to vssa and the NWell, pSD, contact and contact-bar rules failed there. The upper row now starts 0.6 µm above the lower row's NWell, which is the spacing the first sizes had.

Metal4 notch at the bridge landings
   The wider stage moved the Metal4 pad of each stage node's via 0.04 µm from the pad of its TopMetal1 landing, and the 0.3 µm bar between them left notches (M4.b). The bar and the landing column are now drawn at the 0.41 µm pad width.

Header in rows
   The 112 header fingers (2 µm by 1 µm) were 155 µm wide in one row and set the bounding box at 26678 µm². They are now drawn as seven rows of 16 fingers under one NWell, 25 µm wide and 36 µm tall, inside the column's width. The gate bars are joined on Metal2 at their left ends, the vdda taps on Metal3 inside their right ends, and the vring rails on Metal2 right of the gate bars.

Figures at the re-sized transistors
   ``signoff run signoff/twinring.toml`` on the extracted layout gives no DRC errors, an LVS match, 405.0 fF of wiring and a 6273 µm² bounding box. The band-0 ratio is 0.861 at tt (1624.9 against 1887.5 MHz), 0.852 at ss_hot (1722.2 against 2022.5 MHz) and 0.877 at ff_cold (1677.5 against 1912.2 MHz). Each stage node carries 15.4 to 16.7 fF of extracted wiring capacitance, the stage-2 nodes about 1.1 fF more than the stage-1 nodes.


Drawn ring in the benches
-------------------------

The figures in these notes come from ``signoff sim signoff/havring.toml ring --samples 0`` on the extracted ring, unless a scratch deck is named. The scratch decks hold the bias block and the extracted ring at band 15 with vctrl at 0.575 V, run by hand outside signoff.

Stage nodes unnamed in the extraction
   Magic names only the nets that carry a label, so the first extraction named the four stage nodes by their positions. The ring bench's fixed-load probe then drove a new node of its own and read 0 F, and the twin-pull run could not find ring A. The layout now labels n1a, n1b, n2a and n2b on their TopMetal1 bridges, and the lengthening also follows the nets that a ring's transistors share with no port and no other stage, such as the NAND's stack node.

Header fingers in the extracted netlist
   Magic lists each of the header's 112 fingers as its own transistor, 170 transistors in all against 45 in the schematic, and the ring bench took 620 to 660 s of CPU a corner on the extracted ring. Before a bench includes the netlist, every group of 16 or more parallel fingers is joined into one device (``havring/spice.py``). The device keeps the finger's width and ng, takes a multiplier m that counts the fingers, and carries the mean of their junctions, with a finger drawn the other way round counted on the drain's side. Only the header is joined, and the stages' two-finger devices are left as extracted. In a mismatch sample the joined header draws one width and length error for all of its fingers, which shifts every band alike and leaves the overlap and the band steps alone.

Fringe capacitance of joined fingers
   The first join gave the header one device with ng=112 and the summed widths and junctions. Joining the stages' two-finger devices the same way sped band 0 up by about 8%, although the joined device's drain current matched the two fingers' to six digits and its summed junctions equal those the kit computes for a two-finger device. The kit's model card divides the outer fringe capacitance by ng (cfrw is 2e-16/ng in sg13_lv_nmos and 1e-16/ng in sg13_lv_pmos), so a device with ng fingers carries the fringe of one finger only. Joined this way, a stage NMOS (two fingers of 1.25 µm) lost 0.50 of 2.50 fF of gate capacitance and 0.25 of 1.60 fF on its drain (AC at 1 GHz with vg at 0 V and vd at 0.6 V, tt), and the header lost 44.7 fF on vhdr and 22.4 fF on vring (vg 0.6 V, vring 0.85 V). The header's loss barely shows in band 0, because vring carries the decoupling capacitor and vhdr is held by the bias. A device joined with m has the fingers' capacitances and current exactly. Note that the schematic draws the stages, the NAND and the header with ng, so it carries the smaller fringe as well.

   The figures below come from a scratch deck of the bias block and the extracted ring at band 0 with vctrl held at 0.575 V (vmid at tt) and the driver as load, at tt, with the period averaged from 70 to 120 ns. The extracted netlist is the one that ``signoff sim signoff/havring.toml ring --corner tt`` wrote at commit e950dc0. The CPU time is that of the whole 120 ns run.

.. list-table:: Band 0 at vmid, tt, extracted ring, with and without joined fingers
   :header-rows: 1

   * - Netlist
     - Band 0 (MHz)
     - Change
     - CPU (s)
   * - Every finger as extracted
     - 1524.423
     - none
     - 54.7
   * - Header joined with ng (first join)
     - 1524.399
     - -0.002%
     - 31.0
   * - Header and stages joined with ng
     - 1652.340
     - +8.39%
     - not timed
   * - Header joined with m
     - 1524.407
     - -0.001%
     - 29.2
   * - Header and stages joined with m
     - 1524.412
     - -0.001%
     - not timed

Temperature drift of the starved ring
   A starved ring follows its header current, and a beta-multiplier current on a resistor whose value barely moves with temperature rises as the mobility falls. With the first cascoded reference (24.9 µm of rppd and 165 µm of rsil) band 15 ran at 978, 1102 and 1345 MHz at -40, 27 and 125 °C at tt (scratch deck), and the drift case of the ``model`` bench lost lock during its temperature ramp at ff_cold after 35 band steps. rsil rises about 0.31% a degree, so a reference resistor mostly of rsil cancels most of the rise: with all of it rsil the same deck gave 1120, 1123 and 1221 MHz, and with 60% 1034, 1108 and 1282 MHz. The corner spread widens as the drift narrows, and band 31 at ff_cold rises toward the 800 MHz of f_low, so the reference takes 85% rsil (5.07 µm of rppd and 533.3 µm of rsil), which gives f_low 748 MHz at ff_cold.

Gain window in the fast bands at ff_cold (open)
   On the extracted ring kvco_min_ratio at ff_cold falls to 0.713 in band 0 and 0.731 in band 1, against 0.788 on the schematic with the raised wire estimates, while every other band holds 0.76. In these bands, which run near 1.8 GHz and lie far above the bands in use at ff_cold, the gain falls from about 1300 MHz/V near vtl to 780 MHz/V near vth. Three changes were run at ff_cold and tt with the first cascoded reference:

   * A larger top slice (3.4 µm and 3.8 µm) gave 0.693 and 0.641 at ff_cold, with kvco_max_ratio 1.56 and 2.13.
   * A smaller top slice (2.6 µm and 2.3 µm) gave 0.580 and 0.382 at ff_cold, and 0.789 and 0.682 at tt.
   * The reference of 85% rsil, which speeds the ring at ff_cold by about 17%, gave 0.687 at ff_cold, with 0.774 at tt and 0.816 at ss_hot.

   The 3.0 µm top slice is kept, and the row stands in ``signoff/pending`` with its best figure, 0.713.

   A fourth attempt spent the unused top of the range on the window. A standing coarse unit (3.25 µm side, 1.2u switch) on each stage node, switched by ring_en, slows every band by about four unit loads, so that the old fast bands drop out of the range. It was run with ``signoff sim signoff/havring.toml ring --corner C -j 1`` on the extracted ring, drawn with the unit at the far end of each stage's column (DRC clean and LVS matched by ``signoff run signoff/twinring.toml``). Band 0 at vtl fell by 20% at ff_cold and 23.5% at ss_hot, far more than the gain window gained. The least ratio at ff_cold rose only to 0.744 (band 0, 0.769 in band 1), because the new band 0 kept a lower ratio than the old band 4 of about the same speed (0.766). f_high at ss_hot fell to 1077 MHz, so the range leaves room for little more than the unit already tried. The attempt does not close the row, so it is not adopted, and the branch that held it was not kept. To rebuild it, add one coarse cell a stage node to ``analog/twinring.sp``, switched by ring_en, and draw each at the far end of its stage's column in ``layout/twinring.py``:

   .. code-block:: spice

      XC17 n1a n1b ring_en vssa ring_load side=3.25u wsw=1.2u
      XC27 n2a n2b ring_en vssa ring_load side=3.25u wsw=1.2u

   The tt run was not made.

   The ff_cold figures before the unit come from the same bench at commit c950ced, without mismatch samples, and the ss_hot figures before it from the cascoded header reference above (see Header channel-length modulation). unit_cap (2.85 and 3.68) and header_headroom (0.382 and 0.252 V) held at ff_cold and ss_hot with the unit. At tt the same bench at commit e950dc0 gave kvco_min_ratio 0.775 in band 4, with bands 0 to 8 between 0.775 and 0.786.

.. list-table:: Ring bench on the extracted ring, without and with the standing unit
   :header-rows: 1

   * - Figure
     - ff_cold before
     - ff_cold with unit
     - ss_hot before
     - ss_hot with unit
   * - kvco_min_ratio
     - 0.699 (band 0)
     - 0.744 (band 0)
     - 0.818
     - 0.824
   * - kvco_max_ratio
     - 1.233
     - 1.264
     - not recorded
     - 1.075
   * - f_high (MHz)
     - 2041.8
     - 1632.6
     - 1408
     - 1077.5
   * - f_low (MHz)
     - 741.5
     - 688.5
     - 451
     - 416.5
   * - band_overlap (%)
     - 73.9
     - 73.8 (73.3 under mismatch)
     - 70.5
     - 70.6 (70.0 under mismatch)
   * - step_min (%)
     - 1.47
     - 1.34 (1.26 under mismatch)
     - not recorded
     - 1.45 (1.28 under mismatch)
   * - analog_worth
     - 4.22
     - 4.31
     - not recorded
     - 4.00
   * - span_ratio
     - 2.49
     - 2.18
     - not recorded
     - 2.40
   * - supply_pushing (%/V)
     - 4.56
     - 4.59
     - 6.7
     - 6.91
   * - twin_pull
     - 0.464
     - 0.475
     - not recorded
     - 0.458


Bias reference against the supply
---------------------------------

The figures in these notes come from DC sweeps of the bias alone over ±5% of each corner's supply, with the three diodes copied by replicas whose drains follow their gates (``ibn``, ``ibp`` and the whole 16-finger header diode), and from ``signoff sim signoff/havring.toml ring --schematic`` where the ring bench is named. The ring bench ran on the schematic because the extracted twin ring gave a zero node load while its layout was being redrawn.

Cause of the supply dependence
   In the first reference the drain of XMN2 sat on ibp and the drain of XMP2 sat one gate-source drop above vssa, under XMC's grounded gate. Both non-diode devices therefore saw their drain-source voltage move one for one with vdda while their diodes stood still, and a K = 4 beta multiplier doubles such a ratio error. ibn rose 52 %/V at tt, 55 %/V at ss_hot and 48 %/V at ff_cold. The header sinks, whose drains sat on vhdr, brought the header current to 75, 74 and 71 %/V.

Cascoded mirrors
   XNC now holds the drain of XMN2 near 0.32 V. Its gate vbn is two diode drops above ground, fed by a long (4 µm) copy of ibp. XMC holds the drain of XMP2 0.24 to 0.34 V below vdda, because its gate vbp is one narrow PMOS diode drop below vdda, fed by a long copy of ibn. XMC is 32 µm wide, so that XMP2 keeps enough drop at ss_hot. A third start-up device pulls vbp down along with ibp, because vbp rests near vdda while the core is off. XMP2 is 6.2 µm wide, so that ibp and ibn agree within 1.3% at every corner despite the drop XMP2 has lost.

Headroom at ss_hot
   At ss_hot and 1.083 V ibp sits at 0.51 V and the resistor at 0.12 V, so XNC and XMN2 share under 0.4 V at 125 °C, and vbp is only 0.28 V above ground. Both cascodes work near the edge of saturation there, and ibn still moves 7.2 %/V. With ideal sources on vbn and vbp ibn moved 3.7 %/V at ss_hot. A PMOS diode of 0.5u/2u or 0.5u/3u with a 1u/8u sink (the same core with 150 µm of rsil) raises vbp but leaves XMP2 too little drop, and ibn then moved 8 to 10 %/V.

Corner spread of the reference
   With the cascodes and rppd alone, ibn was 29% above tt at ss_hot and 14% below at ff_cold, against +16% and -4% in the first reference. The first reference's supply dependence had folded the corners' supplies into its corner figures, and its drains sat higher. The resistor is now 24.9 µm of rppd in series with 165 µm of rsil. rsil rises about 0.3% a degree and 14% at res wcs, so it takes the current down at ss_hot and up at ff_cold.

Header current
   The header sinks are cascoded by XKC (64u/2u, gate on vbn), so their drains no longer follow vhdr. At ss_hot the ring's own pushing depends strongly on the header current, because the header has less drop as the current grows. On the ring bench at ss_hot a header of 56.3 µA pushed +67.5 %/V, 49.6 µA pushed +46.4 %/V and 41.4 µA pushed +25.1 %/V, all with cascoded sinks. The sinks are now four 24u/1u devices whose sources share 241 µm of rsil (XRS, 234 µm before the header reference was cascoded). XRS sets most of the current, so the header current falls with temperature and with res wcs, and it depends less on ibn.

.. list-table:: Reference currents at each corner's own supply, and their change over ±5% of it
   :header-rows: 1

   * - Corner
     - ibn before
     - ibn now
     - ibp before
     - ibp now
     - Header before
     - Header now
   * - tt
     - 10.00 µA, +52 %/V
     - 10.00 µA, +5.4 %/V
     - 9.98 µA, +46 %/V
     - 10.03 µA, +4.4 %/V
     - 43.6 µA, +75 %/V
     - 42.4 µA, +3.4 %/V
   * - ss_hot
     - 11.62 µA, +55 %/V
     - 11.36 µA, +7.2 %/V
     - 11.70 µA, +48 %/V
     - 11.28 µA, +6.0 %/V
     - 48.2 µA, +74 %/V
     - 40.5 µA, +4.5 %/V
   * - ff_cold
     - 9.59 µA, +48 %/V
     - 9.46 µA, +5.3 %/V
     - 9.46 µA, +42 %/V
     - 9.58 µA, +4.1 %/V
     - 44.2 µA, +71 %/V
     - 47.4 µA, +3.3 %/V

Ring and pump with the new reference
   The ring's supply pushing now meets the ±25 %/V row at every corner on the schematic, with little margin at ss_hot. analog_worth at ss_hot and the gain window at ff_cold (kvco_low, kvco_high) stay open, as before, though all three moved towards their limits. The pump's own bench at tt gave a full-scale current of 150.45 µA against 149.65 µA, 2.70% mismatch as before and an offset of 37.5 ps against 38.2 ps. The start-up now takes 221 to 245 ns from the enable edge (``bias`` bench), inside the 640 ns that the sequencer allows, and the disabled block draws 226 nA at ss_hot against 145 nA before.

Each cell of the table below gives the first reference's figure and then the new one.

.. list-table:: Ring bench on the schematic, before and after the new reference
   :header-rows: 1

   * - Corner
     - supply_pushing (%/V)
     - f_mid (MHz)
     - analog_worth
     - band_overlap (%)
     - kvco_min_ratio
     - kvco_max_ratio
   * - tt
     - 74.7 / 14.0
     - 904.5 / 883.7
     - 2.22 / 2.25
     - 56.0 / 56.8
     - 0.872 / 0.870
     - 1.192 / 1.197
   * - ss_hot
     - 92.2 / 23.8
     - 945.1 / 820.3
     - 1.30 / 1.47
     - 22.0 / 32.0
     - 0.899 / 0.883
     - 1.264 / 1.213
   * - ff_cold
     - 68.9 / 12.2
     - 985.9 / 1045.2
     - 2.57 / 2.59
     - 65.1 / 64.0
     - 0.527 / 0.574
     - 1.364 / 1.356

Jitter estimate
---------------

The random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The model bench finds the ring's impulse sensitivity function from 20 charge kicks at each of n1a, n2a, out and vring in one transient of the extracted ring at the lock point of 1.0 GHz, takes each device's output current noise from ``.noise`` at 24 frozen bias points through one cycle, and combines the devices in power into the free-running ring's phase noise (``havring/ringnoise.py``, see Ring noise device by device). The header's current noise with the bias block, the pump's output noise with both sides on, the open-loop noise of the control node and the edge jitter of the divider and detector come from ``.noise`` at the same lock point (``havring/loopnoise.py``). ``model/jitter.py`` takes each source through the loop's transfers and integrates from 10 kHz to 25 MHz. The figures in these notes come from a hand run of the estimate at tt (band 9, code 12, vctrl 0.5525 V) on the tt tables of the model bench, unless a note names another run.

Bias noise on the ring's header (open)
   The estimate gives 52.3 ps at tt, against the specification's 12 ps. The header and bias term alone gives 50.3 ps and the ring's own devices 14.2 ps, while the pump, the control node, the divider and the detector give 1.1, 1.1, 0.09 and 0.07 ps. The ring turns header current into frequency at 2.79 MHz/µA (0.83 of the relative current change), and the header's current noise is 1.28e-20 A²/Hz at 1 MHz with the bias block against 1.0e-22 A²/Hz with vhdr held by a noiseless source, so the bias block sets it. At 1 MHz the largest parts are the beta multiplier's own devices (XMP1, XMP2, XMN1, and the rsil and rppd of its resistor), which the header copies with a gain of seven, and the vhdr node's 1 pF decoupling does not filter them below about 5 MHz. Three attempts were evaluated with the header deck of the estimate and the model's transfers at tt, and none was adopted:

   * A pump current 1.3 times larger (a trim gain of 78 in place of 60) raises the bandwidth at band 9 from 2.19 to 2.90 MHz and gives 43.7 ps (ring 11.8 ps, header 42.1 ps). Over every band at tt the model then gives 2.43 to 3.34 MHz against 1.87 to 2.43 MHz, which leaves bw_high 5% of margin at tt before the other corners' spread is counted.
   * 19 pF more decoupling on vhdr lowers the header's noise at 10 MHz from 1.85e-21 to 2.7e-22 A²/Hz but leaves it at 1.17e-20 A²/Hz at 1 MHz, and gives 47.6 ps.
   * An RC low-pass on the gate of the header's sinks (21 kΩ of rppd, 10 pF) lowers the noise at 1 MHz to 2.3e-21 A²/Hz and gives 30.0 ps. With the 19 pF and the larger pump current as well it gives 23.0 ps (ring 11.8 ps, header 19.7 ps). Its 0.2 µs time constant would take about 1 µs to settle the header after bias_en, longer than the 0.64 µs bias step (computed, not simulated), so this filter and any lower corner need a bypass during start-up.

   A fourth evaluation put 400 kΩ of rppd between the bias block's diode and the header's gate with 20 pF to vdda. The header's noise fell to 1.2e-22 A²/Hz at 1 MHz, near the header's own, and the estimate to 15.7 ps (header 6.3 ps, ring 14.3 ps). The row needs such a filtered header bias and a ring whose flicker noise upconverts less (below).

Header gate filter
   The ring header's gate (vhdr) is now fed from the bias diode's gate (vdio) through a low-pass in the bias block, so that the beta multiplier's noise no longer reaches the header (Bias noise on the ring's header). XRF, 300 kΩ of rppd (0.5 µm by 577 µm), runs from vdio to vhdr, and six 5 pF cap_cmim plates (XCF1 to XCF6) hold vhdr to vdda. With the header's own gate (1.8 pF at tt, hand AC deck) the node carries about 32 pF, a time constant near 10 µs and a corner near 17 kHz. The plates take about 20,000 µm² of MIM, three quarters of the loop filter's. XRF's body terminal is on vdda, so the resistor must be drawn over an n-well tied to vdda. Its substrate capacitance then does not couple vhdr to vssa, which would add to the supply pushing below.

   While hdr_rel or bias_en is low, a NAND of the two turns on a bypass across XRF (XSN and XSP, 4u/0.13u each, driven in opposite directions so that their channel charges cancel at the release), and the disable clamp XMD3 holds vdio, and through the bypass vhdr, at vdda. The bias block is therefore off with bias_en low whatever hdr_rel does. The sequencer raises hdr_rel RELEASE_CYCLES = 64 reference cycles (1.28 µs) after ring_en. Before the release the bypass must slew the 32 pF down from vdda after bias_en and then settle the ring's start. After ring_en the header's current lies up to 11% below its settled value at tt, and up to 28% at ss_hot, where the slew is not over when the ring starts. At ss_hot the header's current last leaves 0.25% of its settled value 954 ns after ring_en, and a 32-cycle release left it 1.08% off, so 64 cycles is the smallest power of two that holds the slowest corner.

   .. list-table:: Header gate filter, schematic, bias bench (release 64 cycles after ring_en)
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
      * - header_release, header current at the release against its settled value (%, own row)
        - +0.100
        - +0.044
        - +0.153
      * - leakage step, filter in against bypass, DC (%)
        - -0.099
        - -0.094
        - -0.150
      * - header current change from 100 to 300 ns after the release (%)
        - +0.013
        - +0.017
        - +0.007
      * - last exit from 0.25% of the settled current, after ring_en (ns)
        - 325
        - 954
        - 1280
      * - header current at the release (µA)
        - 295.6
        - 248.1
        - 375.0

   The figures come from ``signoff sim signoff/havring.toml bias --corner C --out build/filt_bias_X64`` (X is tt, ss or ff) on commit 0f38cfe at tt and ff_cold and on commit 6d8e8bd at ss_hot, whose bias bench differs only in the time at which it reads the header diode's copy. The bench runs the bias block and the twin ring's schematic at band 15 and vmid in the macro's order (bias_en at 200 ns, ring_en 34 reference cycles later, hdr_rel 64 cycles after that), and it reads the header's gate through one header finger on vhdr with its drain held 0.33 V below vdda, so that the ring's ripple on vring does not enter the figure. The settled value comes from the deck's own operating point with every enable high. With the bypass on, the header sits above its settled value by the leakage step (below), so at ff_cold the ring's ripple on vhdr crosses the 0.25% band edge up to the release, while the mean over the last 40 ns before it reads +0.153%, as it did with a 32-cycle release (+0.154%).

   The header and bias term of the jitter estimate is 5.71 ps at tt, 6.46 ps at ss_hot and 4.88 ps at ff_cold, against 48.5, 51.5 and 45.6 ps in run (E). At ss_hot and ff_cold it comes from ``signoff sim signoff/havring.toml model --corner C --out build/filt_C`` on commits aed71d2 and 3984984 (model with the extracted ring and the other blocks' schematics, estimate), which give the whole estimate as 18.3 ps at ss_hot (ring 17.0 ps, header and bias 6.46 ps, pump 1.36 ps, filter and control node 1.59 ps) and 12.8 ps at ff_cold (ring 11.8 ps, header and bias 4.88 ps, pump 0.78 ps, filter and control node 0.61 ps). At tt the same bench on commit 6d8e8bd (``--out build/filt_tt``) gives no jitter figure, because the kicks' linearity check failed (1.76) on a ring started behind the filter (Benches started with the filter in, below). Its tt figure comes from ``python3 scripts/header_term.py build/filt_tt/spec/model/tt --out build/filt_term_tt``, which runs the estimate's header deck (``loopnoise.header_noise``) and takes it through that run's loop (band 10, code 13, 2.755 MHz/µA from the ring's header step). The script gives 6.464 ps on the ss_hot run, where the bench gives 6.465 ps. The header's current noise at 1 MHz is 1.15e-22 A²/Hz at tt, against 1.28e-20 A²/Hz unfiltered. At 1 MHz the header's own channel gives 5.7e-23 A²/Hz of thermal noise, 2.8e-23 A²/Hz of flicker noise and 1.3e-23 A²/Hz of induced gate noise, and XRF 1.25e-23 A²/Hz. At 200 kHz XRF's thermal noise is the largest part (3.1e-22 of 7.5e-22 A²/Hz), ahead of the header's flicker noise and the beta multiplier's devices (hand breakdown of the same deck at tt).

   The 4 ps aim is not met, for two reasons found while sizing:

   * The header's channel thermal noise alone gives about 3.6 ps at tt at its 0.12 V overdrive, and no filter reaches it. Only a lower gm/I, that is a larger overdrive and less headroom, would lower it.
   * The header's gate leaks by tunnelling, and that current flows through XRF. Filter in, vhdr then sits I·R above vdio, and the header's current falls by the leakage step after the release, over the filter's 10 µs, which the sequencer cannot wait for. The leakage grows with the gate area, about as L² at a fixed overdrive, so a longer header needs a smaller XRF, and the resistor's own noise then grows. XRF is held to a 0.15% step at ff_cold, where the leakage is largest.

   .. list-table:: Header length against XRF with the 30 pF, hand estimate at tt (header deck, loop fitted to the model)
      :header-rows: 1

      * - Header finger
        - XRF
        - Header and bias (ps)
        - Leakage step at ff_cold (%)
      * - 2u/1u (built)
        - 300 kΩ
        - 5.7
        - -0.15
      * - 4u/2u
        - 800 kΩ
        - 4.4
        - -1.33
      * - 8u/4u
        - 800 kΩ
        - 3.9
        - -4.68
      * - 4u/2u
        - 75 kΩ
        - 8.3
        - -0.13
      * - 8u/4u
        - 19 kΩ
        - 12.9
        - -0.11

   The table comes from hand decks of the estimate's header deck with analog/bias.sp as on commit a861534 and the finger, XRF and plates varied, and the step from two operating points with hdr_rel low and high. Its ps column takes each spectrum through a second-order high-pass (0.7 MHz, damping 1.0) and the ring's 2.79 MHz/µA, scaled so that the unfiltered header gives the 48.5 ps of run (E) and the first filter below gives its 6.1 ps. It agrees with the model's loop within 1% at tt for the built filter (5.74 against 5.71 ps), and with the corners' scales of run (E) it gives 5.9 and 5.2 ps at ss_hot and ff_cold, against the model's 6.46 and 4.88 ps. The header therefore keeps its 112 fingers of 2u/1u, and the twin ring's layout is unchanged.

   Supply pushing. Above the filter's corner vhdr follows vdda through the plates, so the header's gate-source voltage holds and its channel-length modulation pushes the ring, which the cascoded reference (Header channel-length modulation) cancels only below the corner. The pushing deck (``bench/pushing.sp``) steps vdda by 5% both ways at 740 ns, 50 ns after the release, with the twin ring's schematic at band 15 and vmid, and compares the ring's frequency over 20 cycles before the step, 20 ns after it and in a run at the stepped supply with the filter settled:

   .. list-table:: Ring frequency across a 5% vdda step, band 15 at vmid, pushing deck (schematic)
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
      * - band 15 at vmid before the step (MHz)
        - 782.9
        - 644.9
        - 1020.8
      * - step up, 20 to 46 ns after it (%)
        - +0.79
        - +0.96
        - +1.05
      * - step down, 20 to 46 ns after it (%)
        - -1.58
        - -1.16
        - +0.59
      * - right after the step, half the difference of the two over the 5% (%/V)
        - 19.8
        - 18.6
        - 3.6
      * - step up, filter settled (%)
        - +0.12
        - +0.28
        - +0.20
      * - step down, filter settled (%)
        - -0.50
        - -0.40
        - -0.17
      * - settled, half the difference over the 5% (%/V)
        - 5.2
        - 6.0
        - 2.9
      * - vhdr's move in the step up (mV)
        - 59.8
        - 56.8
        - 62.7

   The figures come from ``signoff sim signoff/havring.toml pushing --corner C --out build/filt_push2_C`` on commit aed71d2. Each jump is taken against an unstepped run in the same window, because the twin ring still drifts by 0.09, 0.05 and 0.27% between the windows at tt, ss_hot and ff_cold. vhdr follows vdda within 0.5% through the plates, so right after the step the ring pushes at three to four times its settled rate at tt and ss_hot. At ff_cold both steps raise the frequency, by a common 0.82% besides a 3.6 %/V part. vhdr follows vdda there too, so the common part is the twin ring's own response to the step rather than the header's, and its cause has not been found. The down steps also push about twice as much as the up steps at tt and ss_hot, which the small-signal decks do not show. The drift case of the model bench, fed from DC tables, does not see the faster pushing.

   At 1 MHz the header's current moves 19.3, 24.6 and 17.5 %/V with vdda at tt, ss_hot and ff_cold with the filter, against 6.4, 11.5 and 6.8 %/V at DC (hand AC decks of the bias block with one header, its drain held at the ring's rail). Of the 19.3 %/V at tt, vhdr's coupling to its drain and to vssa gives about 3.5 %/V (3.4 mV/V of gate-source voltage), and the header's own channel-length modulation the rest. A 4u/2u header with 75 kΩ and the same plates gives 16.1 %/V, and 150 pF of plates at 2u/1u give 16.5 %/V, so near 10 %/V is out of reach at any length that the leakage step allows.

   Band steps. A band step moves the ring's rail, and the header's gate-drain capacitance couples the move onto vhdr, where it settles with the filter's time constant. The band-step deck (``bench/bandstep.sp``) steps the band 50 ns after the release with the twin ring's schematic at vmid, and reads the rail, the header's current and the header finger on vhdr over 40 ns before and 20 to 60 ns after the step. Its second run applies the same rail step to a held 112-finger header on a second bias block, with the ring off, over 40 µs, for the settling:

   .. list-table:: Band steps with the filter in, band-step deck (schematic)
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
      * - 15 to 16, rail move (mV)
        - +0.20
        - -0.02
        - +0.67
      * - 15 to 16, header current through its gate (%)
        - -0.00004
        - -0.0004
        - -0.0047
      * - 15 to 16, header current (%)
        - -0.054
        - -0.036
        - +0.014
      * - 0 to 31, rail move (mV)
        - -0.52
        - +4.64
        - +2.31
      * - 0 to 31, header current through its gate (%)
        - -0.0007
        - -0.015
        - -0.009
      * - 0 to 31, header current (%)
        - +0.015
        - -0.233
        - -0.081
      * - 0 to 31, held header through its gate (%)
        - +0.0015
        - -0.011
        - -0.0079
      * - 0 to 31, last exit from 0.01% of the settled current, held header (µs)
        - 0
        - 1.09
        - 0

   The figures come from ``signoff sim signoff/havring.toml bandstep --corner C --out build/filt_band_C`` on commit 866e769 (ff_cold on c3ec5e5, which changed only the pushing deck). The starved ring draws the header's current at nearly the same rail in every band, so the rail moves by at most 4.6 mV across the whole range, and the gate-drain coupling moves the header's current by at most 0.015%, which returns within 0.01% in about 1 µs. The header current's own change (ring's supply, 20 to 60 ns after the step) also holds the header's channel-length modulation at the new rail and the ring's own drift between the windows, and it is at most 0.23%, at ss_hot across the whole range, which the ring tables measure as part of each band. A band step therefore does not disturb the band walk's counts or the ring tables by more than 0.02% through the filter.

   Benches started with the filter in. The ring, model, loop, spur, pump and drawn benches tie hdr_rel high and raise ring_en a few nanoseconds into their runs, so their rings start with the filter in, and the ring's start kick on vhdr decays over the filter's 10 µs instead of settling behind the bypass. In the model bench of commit 6d8e8bd at tt the ring read band 0 at vmid at 1582.5 MHz, against 1527 MHz in the drawn bench of run (E), the loop locked 1.0 GHz in band 10 rather than band 9, and the ring noise estimate stopped on its linearity check. The model rows of the three runs held: lock_time 16.68, 16.42 and 16.92 µs, bandwidth 1.82 to 2.42, 1.93 to 2.61 and 2.03 to 2.48 MHz, peaking 1.20, 0.99 and 1.30 dB and clk_out overspeed 0.38, 0.52 and 0.49% at tt, ss_hot and ff_cold, with the monitor's error 0 and drift lock held. Every ring figure of those benches stays unreliable until they start the ring in the macro's order, with hdr_rel low until the settling is done. That held until every ring deck was made to resume from a start in the macro's order (Full start in the power-up order), with which run (F) gave band 0 at vmid at tt within 0.1% of run (E)'s ring bench (f_high 1645.8 against 1645 MHz).

   The first filter was built on a branch that was not kept and is recorded here. It put 400 kΩ between the diode's gate and vhdr with 20 pF to vdda, a balanced 20 µm bypass, a boost that slewed the 20 pF while a one-finger header copy was short of half its final current, and a timer (XCT, 2.4 pF, charged from a copy of ibp) that held the bypass on for 1.1 to 2.0 µs after bias_en, past the ring's enable. The boost's and the timer's devices were not kept. On the present block, these lines rebuild its filter and bypass in place of XRF, XCF1 to XCF6, XSN and XSP::

      XRF vdio vhdr vssa rppd w=0.5u l=770u b=0
      XCF1 vhdr vdda cap_cmim w=57.7u l=57.7u
      XCF2 vhdr vdda cap_cmim w=57.7u l=57.7u
      XCF3 vhdr vdda cap_cmim w=57.7u l=57.7u
      XCF4 vhdr vdda cap_cmim w=57.7u l=57.7u
      XSN vdio bypass vhdr vssa sg13_lv_nmos w=20u l=0.13u
      XSP vdio bypass_b vhdr vdda sg13_lv_pmos w=20u l=0.13u

   The model bench at tt on that branch gave 16.2 ps (ring 14.9 ps, header and bias 6.1 ps, pump 1.1 ps, control node 1.0 ps), with every other model row held (lock_time 16.66 µs, bandwidth 1.89 to 2.44 MHz, clk_out overspeed 0.50%), and its loop bench at tt held lock (static phase 8.4 ps, duty 44.2%). The bias bench brought the header within 0.25% of its final current by 0.64 µs at tt, ss_hot, ff_cold and ss at -40 °C and 1.14 V. It was not adopted, because the benches start the ring with the filter in (6.3 mV on vhdr at tt, rings about 5% fast), because the header's current moved 21 to 23 %/V with vdda from about 20 kHz to 10 MHz, and because of its 15,000 µm² of MIM. The present filter takes its resistor and plates at 300 kΩ and 30 pF, replaces its timer by hdr_rel from the sequencer and its boost by a longer release, and ties XRF's body to vdda. With 400 kΩ the leakage step would be 0.20% at ff_cold, which leaves the release row too little margin.

Flicker noise in the ring
   The ring's free-running phase noise is -54.9, -84.4 and -111.2 dBc/Hz at 100 kHz, 1 MHz and 10 MHz, about 878.8/f² + 6.32e9/f³ rad²/Hz, so flicker noise dominates up to about 7 MHz. The ISF has a large mean, because the ring is starved on its PMOS side alone and its rising and falling edges differ, so the stages' low-frequency noise upconverts strongly. The thermal part lies 7.4 dB above the 7.33 kT/P bound for the ring's 0.36 mW. Balancing the edges, or longer stage channels, would lower it, and both change the drawn ring. These figures take each stage's noise as one source, and Ring noise device by device (below) replaces them.

One-run kick fit
   The ISF can be taken from the kicked run against the same deck unkicked on the same step, or from the kicked run alone by fitting a smooth drift plus one step a kick. With the kicks started 30 ns after the ring, the two agreed within 5.9% RMS of the ISF at tt, 4.8% at ff_cold and 19% at ss_hot, and L at 1 MHz differed by 0.1, 0 and 0.8 dB. Since the kicks wait for the period to settle (Kick linearity at ss_hot, below), they agree within 6.7% at tt and 6.2% at ss_hot. The two-run form costs 250 to 280 s of CPU a corner against 110 s, and the model bench runs at every corner and again under the pump fault, so the bench takes the one-run fit, and ``python3 -m havring.ringnoise`` runs the two-run form by hand. A 5 ps step in place of 10 ps moved the ISF by 3.9% RMS and L at 1 MHz by 0.2 dB (one-run fit at tt, before the settled start).

Ring noise device by device
   The estimate first took each stage's whole output noise as one source on its node's ISF. A stage's NMOS conducts on its node's falling edge and its PMOS on the rising edge, where the ISF has opposite signs, so the two devices' flicker noise partly cancelled in that sum, where independent devices must add in power. The frozen deck now gives every device's own density, because ngspice's ``.noise`` with one point a summary lists each noise generator in the noise1 plot. Each frozen output current is summed into the one output, so that a single noise run holds the 24 phases, the three stage kinds and the load cells, in place of the 73 runs of the lumped form. An NMOS takes its node's ISF. A PMOS takes its node's ISF less vring's, because its noise current leaves the starved rail. vring's ISF now comes from its own kicks over the cycle, as the end of this note describes. The first form of this estimate took it flat, at minus the header step's gain over f0 (-2794 s/C at tt). The load cells are sources too: the four analog slices at the lock voltage, and the fine and coarse switches on or off as the band sets them. Each cell is frozen with both plates on one held node, because rings A and B run in phase. Its switch sits behind its capacitors, so its noise does not change over the cycle, and each harmonic of the node's ISF takes the cell's density at that harmonic of f0.

   The figures below come from ``signoff sim signoff/havring.toml model --corner C --out build/est_C`` at tt, ss_hot and ff_cold on commit 66a680c, on the extracted ring, one run at a time, with vring's ISF flat. Each run also gives the lumped form from the same frozen deck and ISF, which repeats run (E)'s ring figure within 0.01 ps, and every other source gives run (E)'s figure. The ring figures are integrated from 10 kHz to 25 MHz through the loop's high pass. The same command at tt on commit 5fda77e, whose frozen-deck check is rewritten, printed every jitter figure to the last digit of the first run.

   ==========================  =======  =======  =======
   Ring jitter (ps)            tt       ss_hot   ff_cold
   ==========================  =======  =======  =======
   Stages lumped, as before    13.00    16.52    11.52
   Device by device            3.39     4.79     3.01
   Stage NMOS                  1.27     1.52     1.05
   Stage PMOS                  1.98     3.07     1.63
   Merging NAND                2.31     3.16     2.22
   Analog slices               0.59     0.86     0.42
   Band switches               0.50     0.68     0.43
   Whole estimate              48.67    51.80    45.68
   ==========================  =======  =======  =======

   At tt the free-running ring goes from 873/f² + 6.02e9/f³ to 223/f² + 2.09e8/f³ rad²/Hz. With every device on its node's ISF alone, as if vring were held, the same run gives 894/f² + 7.03e9/f³, so the parting alone raises the flicker term by 17% and vring's return takes it down by a factor of 34. While a PMOS conducts, its node's ISF lies near vring's (-2,500 to -4,000 s/C on n1a against -2,794 s/C in the hand run named below), because a charge on the node then flows on to vring's decoupling, and the header's current, not the PMOS, sets the charge that each cycle gets. The largest flicker terms left are the NAND's input PMOS (1.06e8) and stage 1's PMOS (5.8e7). The load cells give white noise alone, because the frozen bias leaves no current in a switch. The flicker noise that the capacitor current would carry through a switch during an edge is therefore not counted.

   The new figure leans on vring's ISF. A vring ISF 10% smaller or larger gives a flicker term of 4.0e8 or 1.3e8 rad²·Hz², and 20% gives up to 7.0e8, all still under a tenth of the lumped term (``python3 -m havring.ringnoise --band 9 --vctrl 0.5505 --one-run`` run by hand at tt with the corner header and extracted netlist of a bandwidth bench run, on the tree of commit 66a680c less one log line, and recombined with vring's ISF scaled). The ring's thermal part now lies 1.2 dB above the 7.33 kT/P bound at tt and ss_hot and 2.3 dB at ff_cold, against 7.4 dB before, because the header's noise, which the bound's power includes, is counted with the bias. The ring noise step took 106, 94 and 80 s of CPU at tt, ss_hot and ff_cold, against about 150 s before, and the model bench 961, 875 and 939 s.

   With the header gate filter's other terms at tt (header and bias 6.1 ps, pump 1.1 ps, control node 1.0 ps), the ring's 3.4 ps would give about 7.1 ps. That figure is arithmetic on two runs, and the filter's branch has not been run with the ring taken device by device.

   A 10% error in the flat value would have nearly doubled the flicker term, so vring is now kicked like the stage nodes. Its 20 single kicks are every fourth kick of the plan, interleaved with the stage nodes' kicks in the same transient, and it gets one double at its largest flat single, which the linearity check of 1.8 to 2.2 judges with the others. No stage drives vring, so its capacitance is taken from the header's current less the stages' frozen-bias draw (the frozen deck now prints each phase's rail current), over vring's slew rate. Its kick is 1% of that capacitance times vring's swing, like every node's. At tt that is 1.652 pF and 48.7 mV, a kick of 0.805 fC, which moves vring by 0.5 mV and the edges by about 2.2 ps. In a hand run with 0.4% of C·V on vring (0.32 fC, about 0.9 ps) single samples stood up to about 250 s/C off their neighbours in phase and the double read 2.098, against about 100 s/C and 1.971 with 1%, so the bench keeps the common share. Both hand runs were ``python3 -m havring.ringnoise --band 9 --vctrl 0.5505 --one-run`` at tt, with the corner header and extracted netlist of ``signoff sim signoff/havring.toml bandwidth --corner tt``, on the working tree that became commit f899c27 (the 0.4% share was not committed).

   vring recovers from a kick with the time constant of its capacitance over the conductance that it sees. The kicked run measures it from vring's mean over each cycle, fitted to a smooth drift plus one geometric decay a kick with a ratio common to every kick. The singles on vring also give its capacitance from their first deviation, and the header step gives the conductance from vring's rise over window B. At tt vring recovers by 0.34 a cycle, a time constant of 0.93 ns (1.25 ns at ss_hot and 0.70 ns at ff_cold). The kicks give 1.673 pF at tt, within 1.3% of the frozen draw's figure (5% and 12% at ss_hot and ff_cold), and 1.80 mS over the time constant, against 1.70 mS from the header step. That conductance is the stages' draw rising with vring in parallel with the header's output conductance, and the run does not part the two. The kicks are four cycles apart, so at most 4% of a kick's deviation (ss_hot) is left when the next one comes, and the fit carries that tail. The kick fit's own tail ratio (0.36, 0.44 and 0.26 a cycle) lies next to vring's recovery (0.34, 0.45 and 0.24), because the slow part of every node's tail is vring's.

   The table gives the kicked and the flat form from the same runs: ``signoff sim signoff/havring.toml model --corner C --out build/est2_C`` on commit f899c27, on the extracted ring (model bench, estimate), one run at a time. The flat form takes vring's ISF at minus the same run's header step gain over f0 and the devices and stage ISFs of the same run.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
      * - vring's ISF, flat at -K/f0 (s/C)
        - -2799
        - -3319
        - -2227
      * - vring's ISF, kicked, mean over the cycle (s/C)
        - -2764
        - -3221
        - -2161
      * - vring's ISF, kicked, least and greatest (s/C)
        - -2979, -2616
        - -3352, -3038
        - -2353, -1943
      * - Kicked mean against flat
        - -1.2%
        - -3.0%
        - -3.0%
      * - Flicker term, flat (rad²·Hz²)
        - 2.19e8
        - 3.05e8
        - 1.79e8
      * - Flicker term, kicked (rad²·Hz²)
        - 2.28e8
        - 3.55e8
        - 1.94e8
      * - Ring jitter, flat (ps)
        - 3.42
        - 4.30
        - 3.06
      * - Ring jitter, kicked (ps)
        - 3.44
        - 4.45
        - 3.12
      * - Stage NMOS, kicked (ps)
        - 1.23
        - 1.61
        - 1.04
      * - Stage PMOS, kicked (ps)
        - 2.12
        - 2.61
        - 1.87
      * - Merging NAND (ps)
        - 2.29
        - 3.04
        - 2.19
      * - Analog slices (ps)
        - 0.58
        - 0.85
        - 0.42
      * - Band switches (ps)
        - 0.50
        - 0.67
        - 0.42
      * - Stages lumped (ps)
        - 13.18
        - 15.32
        - 11.60
      * - Whole estimate (ps)
        - 48.76
        - 51.92
        - 45.67
      * - vring's recovery a cycle
        - 0.34
        - 0.45
        - 0.24
      * - vring's time constant (ns)
        - 0.93
        - 1.25
        - 0.70
      * - vring's capacitance, frozen draw and kicks (pF)
        - 1.652, 1.673
        - 1.871, 1.780
        - 1.445, 1.620
      * - Doubles on n1a, n2a, out and vring
        - 1.982, 2.012, 2.022, 2.002
        - 2.119, 2.053, 1.977, 2.012
        - 2.000, 2.022, 1.978, 2.042
      * - Ring noise step, CPU (s)
        - 104.5
        - 106.0
        - 113.8
      * - Model bench, CPU (s)
        - 924
        - 964
        - 1083

   The kicked mean is 1.2%, 3.0% and 3.0% smaller in magnitude than the flat value at tt, ss_hot and ff_cold, and at tt the kicked ISF runs from 5% above to 8% below its mean over the cycle. In the hand run with 1% kicks it was most negative within a tenth of a cycle of out's rising edge. A PMOS sees its node's ISF less vring's while it conducts, so that shape, more than the mean, moves the flicker term, by 4% at tt, 16% at ss_hot and 8% at ff_cold, and the ring's jitter by 0.03, 0.15 and 0.06 ps. The whole estimate moves by no more than 0.15 ps. The 10% error in the flat value that would have doubled the flicker term is not there, because the kicked mean lies within 3% of it at every corner.

   The stage nodes' figures moved too, because with four kicked nodes their kicks fall at other phases (a quarter of a slot apart in place of a third) and the kicked transient is longer. The same runs' flat forms give 3.42, 4.30 and 3.06 ps at tt, ss_hot and ff_cold against 3.39, 4.79 and 3.01 ps on commit 66a680c, and their lumped forms 13.18, 15.32 and 11.60 ps against 13.00, 16.52 and 11.52 ps. Twenty kicks a node sample each stage node's ISF every 0.05 of a cycle, and at ss_hot the steep parts of the ISF fall between the samples differently, so the ring's figure there moves by about 10% with the kick phases alone. The header step's gain moved from 2.794 to 2.798 MHz/µA at tt, which moves the header and bias term from 48.53 to 48.62 ps (51.54 to 51.68 ps at ss_hot, 45.57 to 45.55 ps at ff_cold). The 21 more kicks lengthen the kicked transient by 84 cycles, about 18 s at the fixture's 0.22 s/ns. The ring noise step took 104.5, 106.0 and 113.8 s of CPU at tt, ss_hot and ff_cold against 106, 94 and 80 s on 66a680c, and the whole bench 924, 964 and 1083 s against 961, 875 and 939 s, so at ff_cold the machine's load accounts for part of the rise.

Singular operating point of the control-node deck
   At vctrl 0.5525 V (tt, band 9) the control node's noise deck stopped on a singular matrix at the filter's inner resistor node before gmin stepping recovered it, which the run treats as an error. Every noise deck now sets a 1 TΩ shunt on each node, which adds under 0.1% to the noiseless 1 GΩ resistor that holds vctrl.

Logic implementation
--------------------

The logic goes through the stock OpenROAD flow for sg13g2_stdcell (``flow/config.mk``, ``flow/constraint.sdc``) with the platform's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) corners, and the ``flow`` bench (``havring/flow_bench.py``) times the routed design at both with a 5% derate and reads its power at the typical corner. The figures in these notes come from ``signoff sim signoff/havring.toml flow`` on the branch that added the bench, except where a commit is named.

Routing time on Metal2
   At 40% utilisation with abutting cells the first detailed-routing iteration took about 11 CPU-minutes with 2,867 violations, most of them Metal2 spacing and shorts where the router reaches the cells' pins. Two sites of padding on each side of every cell, 30% utilisation, a global route that keeps 90% of Metal2 and 60% of Metal3 for pin access, and the routing tracks on the LEF's 0.48 and 0.42 µm pitches (the platform's own script puts Metal2 and Metal4 on 0.42 µm) brought the whole flow from over 1,600 s to about 900 s of CPU with no violation left. Detailed routing still takes 566 s of it.

Logic power
   Before clock gating the routed logic drew 4.37 mW at the typical corner against 1.5 mW, with ref_clk and fb at 50 MHz, div8 at 125 MHz and data inputs switching 0.1 times a reference period. The registers took 2.57 mW, the clock tree 1.12 mW and the other logic 0.69 mW. All 865 registers were clocked on every reference cycle, and their clock pins alone drew about 2.4 mW with every data input held still. The stock tree, built from sg13g2_buf_16, gave 6.2 mW in all, and a tree of sg13g2_buf_2 and sg13g2_buf_4 alone gave 4.37 mW. Because the registers and the other logic alone took 3.26 mW, no tree or placement setting could reach 1.5 mW.

   The third attempt gates the clock of the eight register groups that hold still in lock, 652 of the 865 registers, through the kit's integrated gating cell sg13g2_lgcp_1 (Logic, Clock gating). The flow bench on commit 0a40fbc gave 1.597 mW in 997 s of CPU (652 s of wall time). With the gated registers off the main tree, smaller tree buffers then paid: sg13g2_buf_1 and sg13g2_buf_2 gave 1.522 mW (commit 4b2b7ba), and sg13g2_buf_1 alone gives 1.485 mW (flow bench on the flow inputs of commit 6e63624), which meets the row. That run has no routing violation, setup slack 0.359 ns, hold slack 0.066 ns and wrap lags of 1.041 and 0.430 ns, and took 1,166 s of CPU (696 s of wall time). Its breakdown is below.

   ====================== ======== ==============================================================
   Part                   Power    Largest items
   ====================== ======== ==============================================================
   Registers              0.832 mW sequencer 0.26, wrap counter 0.17, phase sampler 0.14 mW
   Clock tree             0.282 mW ref_clk tree 0.15, its 30 delay buffers 0.04, div8 tree 0.04 mW
   Other logic            0.372 mW repair and fanout buffers 0.10 mW
   ====================== ======== ==============================================================

   The 652 gated registers take about 0.1 mW together, the eight gates 0.007 mW and the trees below them 0.013 mW. The rest comes from the 213 registers that are clocked in every cycle (184 on ref_clk, 26 on div8 and 3 on fb) and from their trees. The margin is 0.015 mW, and because the estimate moves with the synthesized state logic (below), an RTL change can take it away, so you should rerun the flow bench after any change to the logic.

   The gated runs leave Liberty fanout notes that the run before gating did not have. In the run of the sg13g2_buf_1 tree the root buffer of the tree below the results gate (``clkbuf_0_control.result_clock``) drives 16 sinks and two repair buffers drive 9, against the limit of 8, at both corners. No row judges them, and they are not mended yet.

   Further changes were evaluated and not kept:

   * A gate on the sampled ring position, loaded only on the edge before a window or monitor edge reads it, gave 3.34 mW (commit 392fb96).
   * With that gate, the walk counts gated apart from the walk flags and the divider's product operands held at zero between starts gave 2.43 mW and left one routing violation (commit ae55486). The product's logic still switched as much as before in the estimate.
   * Leaving out the tree builder's latency balancing (``-no_insertion_delay``, with the sg13g2_buf_2 and sg13g2_buf_4 tree) removed the 15 delay buffers but needed 99 hold buffers in place of 43, and gave 1.592 mW against 1.597 mW (commit 827fd42). A ``-delay_buffer_derate`` of 0 left the same 15 delay buffers and the same 1.597 mW (commit 15b9654).

   In both RTL changes the gated registers drew little, and the rise came from the ungated logic. The flow bench has no simulated activity, so OpenSTA propagates the switching of every net from the inputs' 0.1 transitions a period through the logic and the registers. It put the sequencer's state bits at 1.1e6 transitions a second at most on commit 0a40fbc and at up to 4.9e7, near one a cycle, on the other two, so the state decodes and the arithmetic behind them switch far more there. The estimate therefore moves by more than 1 mW with small changes to the synthesized state logic, while in lock the state machine holds still. An activity file from the logic bench's lock case, which the flow bench does not read, would tie the figure to the locked loop.

Sign-off run with the jitter estimate
-------------------------------------

Model bench past its time limit
   In the ``--release`` run of commit 93c546f the model bench at tt and ss_hot was stopped by its 30-minute limit during the ring's kick run, after about 27 minutes of block tables and logic cases on a loaded 8-core machine, where the same tables had taken about 13 minutes in run (A). The limit is now 45 minutes. The whole run took 70 minutes of wall time and 319 minutes of one thread, and every bench that ran both there and in run (A) took about twice the CPU time (ring bench at tt 730 s against 343 s).

Threads of numpy's BLAS
   numpy's OpenBLAS starts a thread on every core for each matrix call, and its threads spin while they wait. With the machine's eight cores busy, a least-squares fit of the size that the kick fit uses took 350 s of CPU against 4.6 s on one thread (a 200-call scratch script, run beside the day's bench runs). The benches' CPU figures count every thread of the bench's own process. The benches and the model now set OPENBLAS_NUM_THREADS and OMP_NUM_THREADS to 1 on import unless they are set already, and ``.ci/run`` exports both. In run (C) below the benches took about the CPU time that they took before (ring bench 647 to 694 s against 633 to 661 s), so these threads were not the cause of the doubling. Nearly all of a bench's time is ngspice's, and eight ngspice runs at once share the machine's 8 MiB of cache.

Run (C)
   ``.ci/run`` on a clean clone of commit 8364498, with an empty home folder, ended SIGNOFF OPEN for ``signoff/havring.toml`` (44 of 46 rows met, kvco_low at ff_cold and jitter open, 3 of 3 faults caught) and SIGNOFF PASS for ``signoff/twinring.toml`` after 72 minutes of wall time, with 503 pytest cases passed. The loop bench held lock at tt, ss_hot and ff_cold (static phase 8.2, 50.2 and 0.2 ps), the jitter estimate gave 50.7, 56.1 and 47.3 ps, and the routed logic drew 1.485 mW. The bench runs took 319 minutes of one thread over 34 runs: model 1,658 to 1,751 s a corner and 1,466 s under the pump fault, loop 1,469 to 1,627 s, flow 1,177 s, spur 706 to 745 s and ring 649 to 694 s. That is over the 200 minutes that would keep CI within its limit on a machine of two cores, and it stands in ``signoff/pending``.

Kick linearity at ss_hot
   In the CI run of commit f66c36c one of the four double-charge kicks at ss_hot shifted the edges 1.64 times a single kick (the others 1.99, 2.00 and 2.06), outside the 1.8 to 2.2 that the estimate accepts, so the jitter row had no figure at that corner. ``signoff sim signoff/havring.toml model --corner ss_hot`` on commit 463285a repeats the four ratios to the last digit at the lock point (band 5, vctrl 0.5126 V). The failing kick is the second double on n1a, which lies on the narrow lobe of positive ISF just after the rising edge of out, where a single kick shifts the edges least.

   The cause is the ring's start-up (Slow start of the header's gate, above). The kicks began 30 ns after the ring was enabled, while the period was still settling with a time constant near 10 ns. At the lock point the unkicked period at the first edge of the kick record was 5.4% short of its final value at ss_hot and 3.6% at tt. The first block of eight kicks was placed from a period 3.5% off, so its kicks landed up to 0.46 of a cycle from their planned phases (0.48 at tt). On n1a the kicks planned at 0, 0.35 and 0.70 of the cycle landed at 0.98, 0.05 and 0.03, next to the rising edge of out, where the ISF changes sign and its positive lobe is narrow. They also came in the part of the record that drifts most, where the one-run fit read them 42% low and 54% high against the same deck unkicked. The second double on n1a is placed at the largest single of the lobe, which the fit of the first blocks put at 0.05, on the lobe's steep side, and the linearity check compares it with the singles crowded there. The bench's run read 1.64, and a hand run of the same point read 1.49 with the one-run fit and 2.33 against the unkicked deck, so the two-run form fails there too. The kick's size, the step and the settling between kicks are not the cause, because the same kicks on a settled ring pass at both corners (below).

   Two changes in the estimate fix this. The ring now runs on after its first 30 ns, 8 cycles at a time, until the mean period of the last 8 cycles lies within 0.01% of the 8 before, and the estimate stops with an error if that takes more than 12 such waits. The kicks then start at about 78 ns at tt and 92 ns at ss_hot, every kick lands within 0.01 of a cycle of its planned phase, and the second double on n1a lies at 0.006, next to its single. The tail ratio's range also ends at 0.70 a cycle in place of 0.80, and a fit whose best ratio lies at that end stops with an error instead of returning its steps, because a tail that slow cannot be told from a step over four cycles (the runs below give 0.36 to 0.50). Both checks have known-answer tests without ngspice.

   The hand runs below are ``python3 -m havring.ringnoise`` with its unkicked reference on the extracted ring, at band 9, vctrl 0.5525 V at tt and band 5, vctrl 0.5126 V at ss_hot. The one-run figures are those of the same runs' one-run fit, and L is the ring's free-running phase noise at 1 MHz.

   ==============================  ====================  ====================  ====================  ====================
   Figure                          tt, 463285a           tt, d605609           ss_hot, 463285a       ss_hot, d605609
   ==============================  ====================  ====================  ====================  ====================
   Kicks start at                  30 ns                 78 ns                 30 ns                 92 ns
   One-run against two-run ISF     7.97% RMS             6.68% RMS             7.91% RMS             6.16% RMS
   Mean one-run step error         -34 fs                +6 fs                 -1 fs                 -18 fs
   Doubles, one-run fit            1.97, 2.35, 1.93,     1.96, 1.86, 2.03,     2.00, 1.49, 1.97,     1.96, 2.02, 1.96,
                                   1.93                  2.02                  2.05                  2.04
   Doubles, two-run fit            1.97, 2.13, 1.93,     2.01, 2.06, 2.00,     2.00, 2.33, 1.97,     1.93, 2.10, 1.97,
                                   2.01                  2.03                  2.03                  2.01
   L(1 MHz), one-run fit           -84.0 dBc/Hz          -84.3 dBc/Hz          stopped               not kept  
   L(1 MHz), two-run fit           -84.3 dBc/Hz          -84.4 dBc/Hz          stopped               -83.0 dBc/Hz
   CPU of the two-run estimate     274 s                 318 s                 282 s, stopped        328 s
   ==============================  ====================  ====================  ====================  ====================

   Note that the earlier one-run fit also failed the linearity check at tt in this hand run (2.35), while the CI run of f66c36c had passed there. The ring's phase noise at tt moves by under 0.1 dB (two-run fit 904.1/f² + 6.44e9/f³ rad²/Hz against 898.9/f² + 6.52e9/f³), so the tt figures of the other notes stand. The second double on n1a keeps the least margin in the one-run fit (1.86 at tt), because a single kick there shifts the edges by only about 1 ps and the one-run steps scatter by about 75 fs against the two-run form. The settled start lengthens the kicked transient by about 48 ns at tt and 62 ns at ss_hot, and the kicked run took 5% more CPU in these hand runs (154 against 146 s at tt, 161 against 153 s at ss_hot), which shared the machine with other jobs. ``signoff sim signoff/havring.toml model --corner ss_hot`` on commit d605609 (the loop model with the extracted ring and the other blocks' schematics) gives 56.1 ps of jitter, of which the header and bias give 53.3 ps, the ring 17.4 ps, the filter and control node 1.6 ps and the pump 1.4 ps. Its one-run fit reads the doubles 1.94, 1.86, 2.10 and 2.06, with L(1 MHz) = -82.6 dBc/Hz, and the ring's estimate took 171 s of CPU there against 157 s in the same bench on commit 463285a. The jitter row therefore has a figure at ss_hot, and it stays open (Bias noise on the ring's header). The estimate has not been rerun at ff_cold, and the tt and ff_cold jitter figures of the CI run of f66c36c come from the earlier start.

Loop probe at ff_cold
   In the same run, and in the ``--release`` run of commit 93c546f, the loop bench at ff_cold stopped before its transistor run: the probe's operating point failed with the time step too small at ring_en, both with and without gmin stepping, and every node of the failed solution was NaN. The probe holds the ring with ring_en low, so the driver leaves the prescaler's clock high. In every TSPC flop of div8 the first two stages (x and y) and the middle node of the output stack (v) then have no path to a rail but junction leakage and the 1 TΩ shunt, and neither has the first flop's pull-up node (s0). At -40 °C that leakage is smallest, and the kit's OSDI models do not limit Newton's steps. In one probe deck that did get an operating point, v2 sat at 1.70 V and the restart gate's node t at -0.58 V, the only nodes of the deck outside the rails. At some lock voltages the steps ran into NaN instead. Without gmin stepping, as in the bench's second try, the probe deck failed at 0.578, 0.580 and 0.58135 V (the run's own lock voltage) of nine lock voltages from 0.576 to 0.586 V, and it failed at 0.58135 V with the first bias as well. With div8 taken out of the deck it passed at all seven voltages it was run at, 0.578, 0.580 and 0.58135 V among them. Neither the bias nor its header cascode was the cause, and because the failure turns on fractions of a millivolt of lock voltage, run (A) of commit d15f5b0 could pass with the same deck.

   The loop decks now start the prescaler at count zero, with ``.ic`` on x and y of each flop at 0 V and on v and s0 at vdda. In the loop deck div8 drives only logic input loads, so its start state bears on no loop figure but its own supply current. At ff_cold gmin stepping still fails on the first try, and ngspice then falls back to a transient operating point, which does not hold the ``.ic`` nodes: vctrl drifted from 0.581 to 0.381 V in it (hand run of the probe deck). The bench therefore checks each loop deck's operating point on a one-step run first, refuses one that ngspice found this way, and then runs the deck without gmin stepping, where source stepping converges with vctrl at its ``.ic`` value. In the run on commit 11d765d a refused operating point still ran its whole transient, and the run passed its 30 minutes on a loaded machine during the transistor run's retry, after the probe's retry had converged by source stepping.

   At tt the probe and the transistor run still find their operating points by source stepping on the first try. A hand run of the loop bench at tt on commit 11d765d, with the sign-off run's extracted ring and cells, gave the figures of the CI run of commit f66c36c: lock_held 1, static_phase 8.15 ps, power 2.07 mW and model_match 4.00%, with duty 44.066% against 44.069%, in 1429 s of CPU. At ff_cold ``signoff sim signoff/havring.toml loop --corner ff_cold`` on commit 4b007ab, with the extracted ring, held lock at band 18 and code 16 (lock_held 1), with static_phase 0.23 ps, power 2.52 mW, duty 42.13% and model_match 3.17%, in 1159 s of CPU. Both transistor decks refused their first operating point and converged by source stepping.

Model bench CPU time
--------------------

The model bench runs at tt, ss_hot and ff_cold and once more at tt under the planted pump fault, so its CPU time counts four times in CI. Every batch deck that the command benches run through ``spice.run`` (``havring/spice.py``) now ends its log with its own CPU time (``deck CPU time``), and ``python3 scripts/deck_cpu.py FOLDER`` lists the decks of one run folder in the order they ran. The table splits two runs of ``signoff sim signoff/havring.toml model --corner tt`` by the CPU stamps of their command.log: commit 463285a on the lightly loaded 8-core machine, and commit c2ccab1 with the machine fully loaded. Decks that did not change moved by up to 19% between the two (the pump by -19%, the ring at 27 °C by +12%), so the second column is not a clean measure of the cut. The runs named below are those of the bench's run folder.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs
     - 463285a (s)
     - c2ccab1 (s)
   * - Tap loads, probe and ring at 27 °C, 160 points
     - ``tap_loads``, ``ring_probe``, ``ring_0`` to ``ring_2``
     - 384
     - 439
   * - Ring at -40 and 125 °C, 15 points each
     - ``ring_-40C_0``, ``ring_125C_0``
     - 121
     - 117
   * - Supply pushing
     - ``push_0_0`` (dropped), ``push_down_0``, ``push_up_0``
     - 56
     - 42
   * - Filter and pump
     - filter, pump
     - 65
     - 53
   * - Divider at N = 16 to 20 and detector
     - ``divider_16`` to ``divider_20``
     - 473
     - 446
   * - Prescaler from 16 start states
     - prescaler
     - 68
     - 59
   * - Window comparators
     - vwin_high, vwin_low
     - 46
     - 50
   * - Phase window
     - ``phwin_0`` to ``phwin_2``, now ``phwin_0`` to ``phwin_3``
     - 376
     - 353
   * - Logic cases under cocotb and Icarus
     - ``cosim/lock`` (drift 53 s), ``cosim/monitor_n16``, ``cosim/monitor_n20``
     - 82
     - 69
   * - Jitter estimate, ring (kick run and .noise)
     - ``havring/ringnoise.py``
     - 156
     - 132
   * - Jitter estimate, other blocks
     - ``header_noise``, ``pump_noise``, ``control_noise``, ``gates_run``, ``gate_noise``
     - 27
     - 24
   * - Whole bench (``model_cpu_s``)
     -
     - 1854
     - 1784

Almost all of it is device evaluation. In a rerun of ``divider_16`` by hand, loading the PSP devices took 101 of 112 s and factoring and solving the matrix 8 s, and ``ring_probe`` took as long with KLU as with the default solver. A deck's cost follows its transistor count and its simulated time: about 0.22 s/ns for the ring fixture (about 140 transistors), 0.6 s/ns for the phase window deck and 1.5 s/ns for the divider deck (about 450 transistors, of which the phase window holds 224). The three cuts below save about 100 s a corner at equal load (5%, an estimate from the simulated time and the iterations saved), short of the quarter that was aimed at. At tt every model figure came out as before but for the last digit of two. On commit c2ccab1 the bench took 1784, 1760 and 1379 s at tt, ss_hot and ff_cold (one ``signoff sim`` run of the three corners on two cores), and at ss_hot the jitter estimate stopped on the kick linearity check as before (1.644 times a single kick).

Pushing point read from the table
   ``push_0_0`` started the ring once more at the pushing point to read its nominal period and the driver's tap delays. The corner's table already holds that point, so the bench now takes both from it, and ``ring_0`` to ``ring_2`` save the two taps for this. At tt the tap delay moved from 292.10 to 292.00 ps and the pushing from 2.8761 to 2.8753 %/V, both 3e-4 of themselves, and the model's figures did not move beyond their last digit (``clk_out_over_pct`` 0.436509 to 0.436508, ``jitter_pump_ps`` 1.09163 to 1.09166). This saves one 75 ns run of the ring fixture (18 s at tt).

Counting divider decks without gmin stepping
   At tt the operating points of ``divider_16``, ``divider_17`` and ``divider_19`` failed direct iteration, both gmin steppings and source stepping before the transient operating point found them, about 3,200 iterations and 15 s a deck. With ``gminsteps=0`` source stepping or the transient operating point finds them in 300 to 1,500 iterations. In hand reruns at tt N = 16 and 17 gave the same ratios, delays to 1 fs and fb edges to 0.1 ps. In the bench run the largest change over N = 16 to 20 was 0.05 ps in a pulse width and 0.02 ps in the delay at N = 20, whose reference edges are placed from the runs before it. A deck that fails without gmin stepping is run again with it. ``divider_20`` keeps the usual options, because its operating point sets the detector's state before the first reference edge.

Phase window in four sweeps
   The sweep now narrows in steps of 900, 300, 100 and 25 ps in place of 500, 100 and 25 ps, and its first sweep starts with one cycle of coincident edges, at which every flag must stay low. That is 39 cycles of 14 ns in four runs, against 46 in three (528 ns against 631 ns simulated), about 55 s at tt at the first run's load. The last run is the old ``phwin_2`` deck with the same offsets in the same order, so the thresholds stay exactly as before (0.9875, 1.8875, 0.9875 and 1.9375 ns at tt).

Two cuts that moved figures and were dropped
   In the run of commit 642454c at tt, one ngspice run for all 160 points of the ring table saved two ring starts (about 31 s). It moved the two points that had followed a start by 397 and -263 ppm, because they now followed a control step like every other point, and every later point by 10 to 100 ppm, because the 20 ps steps fell differently on the ring's edges. Those changes moved ``lock_time`` from 16.6 to 16.7 µs (N = 16). In the same run a sweep ending in steps of 50 and 25 ps (35 cycles) read err1 with fb late at 0.9625 ns against 0.9875 ns: at 0.975 ns the flag was low as the third cycle of the old last run and high as the first cycle of the new one, so the decision within a few ps of a threshold follows the cycles before it. The table keeps its runs of 64 points, and the last sweep keeps three points in each 100 ps bracket.

Parts left as they were
   * Ring settling. After a control step the first period of a point is up to 0.7% off the settled period, the second up to 0.6% and the fourth up to 0.3% (``ring_0`` of 463285a at tt), so the two settling periods and the three measured ones cannot be shortened without moving the table.
   * Maximum time step. With 100 ps in place of 20 ps, ``phwin_0`` took 75 s in place of 139 s but moved the flags' edges by 10 to 26 ps. With 40 ps, ``divider_20`` and ``phwin_2`` took about as long (122 and 92 s against 117 and 100 s), because the iterations at the edges and not the step limit set their cost.
   * Idle pump sweeps. The idle current differs from that at code 16 by up to 78 nA (code 63), 5e-4 of the pump's step there, so each code keeps its own.
   * Logic cases. The drift case takes 53 s of the 82 s over about 20,000 reference cycles, one model step a cycle, and has no finer step to coarsen.
   * Jitter estimate. Not changed here.

Decks side by side
   The cuts above left CI at 72 minutes of wall time, with the model bench's rerun under the planted pump fault running alone at the end for 24 minutes. The benches now run their independent decks three at a time, each ngspice on one thread (``spice.parallel``): the chunks of a ring table, the three temperatures and the two supply pushes, the divider with the phase window beside the filter with the comparators, the pump and the prescaler, and in the loop bench the model's steps, the settling run and the transistor ring's settling. Every figure of ``signoff sim signoff/havring.toml model --corner tt`` stayed as in run (C) (bw 1.93 to 2.50 MHz, lock time 16.6 µs, jitter 50.7 ps), and the bench took 18.4 minutes of wall time for 1,403 s of CPU on the loaded machine (the tree committed as ade2c9a). A deck's CPU time is now taken from its own process, so decks that run together do not add to each other's figure.

CI past 60 minutes
   Run (D), ``.ci/run`` on a clean clone of commit 5c88e37, took 62 minutes for ``signoff/havring.toml`` alone, and the CI run of commit 9a3897a took 73 minutes with the twin ring's configuration after it. Three parts ran with most of the machine idle: the planted pump fault, which reran the whole model bench at tt for its one bandwidth row (17 minutes for the faults), the twin ring's DRC, LVS, extraction and drawn bench after the macro's sign-off (about 6 minutes), and inside the model bench the divider's five runs, one after another, before the phase window's sweep. Three changes shorten these without changing a figure.

   * The divider runs at N = 16 to 19 go side by side, and the run at N = 20 follows them, because it places the reference from their latency. ``signoff sim signoff/havring.toml model --corner tt`` gave every figure of the run before to the last digit, in 9.7 minutes of wall time against 11.3 (1,009 against 1,017 s of CPU, the second run on a machine more loaded by three whole-loop runs).
   * The own row bw_low_tt moves to a bandwidth bench, the same script with ``--bandwidth``, which measures the ring table, filter and pump exactly as the model bench does and runs at tt alone. It gave bw_min 1.93448 MHz, bw_max 2.50021 MHz and peaking 1.147 dB, the model bench's figures to the last digit, in 2.2 minutes of wall time and 289 s of CPU, so the pump fault now reruns 2 minutes of work in place of the whole model bench. The spec phase gains these 289 s at tt.
   * ``make signoff`` runs the twin ring's configuration beside the macro's, writes its log to ``build/twinring_signoff.log`` and prints it once both have ended. The twin ring's run took 6.2 minutes of wall time and 5.3 minutes of CPU alone.

   On the same 8-core machine, run side by side with nothing else, the model bench at tt took 1,017 s of CPU and the loop bench 1,144 s, against 1,751 and 1,627 s in run (C). In run (E) below, with CI's own eight-way load, they took 960 and 1,053 s, so the doubling of runs (C) and (D) did not come from CI's own load. Its cause was not found, and a CI run on a slower or busier host can take up to twice the times of run (E).

Run (E)
   ``.ci/run`` on a clean clone of commit 149ccd3, with an empty home folder and no shared folder beside it, ended SIGNOFF OPEN for ``signoff/havring.toml`` (54 of 56 rows met, with kvco_low at ff_cold and jitter open, and 2 of 3 faults caught, the DAC fault listed) and SIGNOFF PASS for ``signoff/twinring.toml`` after 28 minutes of wall time, with 723 pytest cases passed. The spec check took 26 minutes and the faults 2 minutes (the bandwidth bench under the DAC fault 279 s of CPU). The bench runs took 187 minutes of one thread over 38 runs: loop 943 to 1,081 s a corner, model 921 to 960 s, flow 536 s, ring 465 to 474 s, spur 339 to 356 s and the bandwidth bench 282 s. Every figure of the loop and model benches at tt matched the ``signoff sim`` runs of commit 9a3897a at tt, above, to the last digit. A second clean-clone run of ``.ci/run`` on commit 3f0c4af, which changes only documents and one name since 149ccd3, gave every figure of run (E) again in 31 minutes of wall time and 206 minutes of one thread, so the time varies by about 10% from run to run and sits near the 200 minutes aimed at.

Slowest band at fast transistors and heat
-----------------------------------------

The sign-off corners pair fast transistors with -40 °C alone, while the starved ring runs faster hot than cold, and its slow bands more so than its fast ones. Band 31 at vth read 741 MHz at ff_cold in run (E) and 851.3 MHz at ff, bcs passives, 125 °C and 1.14 V (843.5 MHz at 1.26 V, ``signoff sim signoff/ring_hot.toml ring`` on commit 8049c4d), against at most 800 MHz, while band 0 at vtl read 2042 MHz at ff_cold in run (E) and 2128.7 MHz at the hot point at 1.14 V (the unchanged row of the screening below). The band plan had been sized at the sign-off corners, so with N = 16 the search would have found its target below band 31 at these two points and raised search_fail. ``signoff/ring_hot.toml`` now holds the row f_low_hot at both points, ff_hot_low and ff_hot_high, on the ring bench's ``--slowest`` mode, which starts the extracted ring with the real bias, driver and divider loads as the ring bench does and measures band 31 at the bias block's five taps (about 250 s of CPU a point on the idle machine).

Enlarged bank unit
   The range could move down at its slow end, because f_high kept 41% of margin at ss_hot in run (E) (1408 MHz). Six changes were first screened at ff_hot_low on the extracted netlist of that signoff run, with its devices scaled in place rather than redrawn, each run through ``havring/ringtable.py``'s start and table as the ``--slowest`` mode runs it (band 31 at vth and band 0 at vtl, in MHz). The scaling was done by a scratch script outside the repository, which was not kept, so these figures can be repeated only by editing the extracted netlist by hand.

   .. list-table::
      :header-rows: 1

      * - Change
        - Band 31
        - Band 0
      * - none
        - 851.2
        - 2128.7
      * - fine and coarse switches twice as wide
        - 810.4
        - 2016.0
      * - switches three times as wide
        - 798.8
        - 1921.7
      * - fine and coarse plates 1.15 times the area
        - 799.4
        - 2125.4
      * - plates 1.2 times the area
        - 784.2
        - 2124.4
      * - plates 1.25 times the area
        - 769.6
        - 2123.4
      * - plates and switches 1.2 times
        - 767.6
        - 2099.5

   Wider switches lower band 31 too, but on their own they also load band 0 through their junctions. Larger plates slow the loaded bands and leave band 0 alone. The design takes plates and switches 1.2 times: the fine cells have 1.75 µm plates with 0.36u switches and the coarse cells 3.55 µm plates with 1.44u switches, four fine units with the perimeter term. The analog slices are unchanged, so the window's worth in units falls by the same fifth.

   Redrawn, the twin ring is DRC clean and LVS matched, with a 31.2 by 209.0 µm bounding box against 203.9 µm before, and drawn_ratio 0.851, 0.837 and 0.869 at tt, ss_hot and ff_cold (``signoff run signoff/twinring.toml``, SIGNOFF PASS). On the extracted ring, ``signoff sim signoff/ring_hot.toml ring`` gives f_low_hot 768.4 MHz at 1.14 V and 763.4 MHz at 1.26 V, and band 31 runs from 807.8 MHz at vlo to 758.9 MHz at vhi at 1.14 V. ``signoff sim signoff/havring.toml ring`` at each sign-off corner gives:

   .. list-table::
      :header-rows: 1

      * - Row
        - tt
        - ss_hot
        - ff_cold
      * - f_high (MHz)
        - 1606
        - 1373
        - 1995
      * - f_low (MHz)
        - 493
        - 403
        - 667
      * - band_overlap (%)
        - 68.0
        - 64.4
        - 68.5
      * - kvco_low
        - 0.772
        - 0.815
        - 0.706
      * - kvco_high
        - 1.222
        - 1.137
        - 1.231
      * - analog_worth (units)
        - 3.53
        - 3.33
        - 3.61
      * - unit_cap
        - 3.73
        - 4.19
        - 3.26
      * - span, band 0 over band 31 at vmid
        - 2.95
        - 3.12
        - 2.71

   kvco_low at tt keeps 0.012 of margin (0.776 before), and at ff_cold it stays short of its row, as before (0.699 in run (E)). The mismatch samples at tt and ss_hot held overlap at 67.3 and 63.9% and the least band step at 1.62 and 1.66% at worst. The loop, model and spur rows were run only in run (G), below.

Run (G)
   ``.ci/run`` on a clean clone of commit 72d83ac, with an empty home folder, ended SIGNOFF OPEN for ``signoff/havring.toml`` and SIGNOFF PASS for ``signoff/twinring.toml`` and ``signoff/ring_hot.toml`` after 71 minutes of wall time. Every ring row above came out as in the hand runs to the last digit, and f_low_hot read 768.4 and 763.4 MHz. The model bench kept its rows at every corner: lock_time 17.96, 17.74 and 18.16 µs at tt, ss_hot and ff_cold, bandwidth 1.81 to 2.57 MHz, peaking at most 1.27 dB, clk_out overspeed at most 0.84% and jitter 7.36, 7.80 and 6.04 ps (ring 3.61, 4.29 and 2.99 ps, header and bias 6.22, 6.18 and 5.14 ps), against 6.84, 7.65 and 6.09 ps in run (F). The spur bench gave -71.2 dBc at ss_hot. resume_match and resume_match_model read +0.0031% at ff_cold, inside their 0.01%, and left ``signoff/pending``.

   The loop bench gave no figure. At tt and ff_cold it ran out its 45 minutes, the settling run within 7.0 ps of lock after 85 reference cycles at tt and within 7.6 ps after 90 at ff_cold, and at ss_hot the start deck ``loop_bias`` found no operating point, ngspice fell back to the transient operating point that the bench refuses, and the bench stopped. This is the same fragile operating point that stopped it at tt on commit 459b69c (Loop bench with the filtered header), not mended here. The bench runs took 367 minutes of one thread over the 38 runs that printed a CPU figure, of which ``signoff/ring_hot.toml`` took 349 and 352 s.

   ``make loop`` on a fresh clone of commit 5ed4047 with an empty home, on an otherwise idle machine, ran the loop bench at tt to its end in 38 minutes of wall time, the whole analog part's start deck alone taking about 22 minutes of CPU. Its transistor ring settled at an fb period of 20.0010 ns (-3 ppm over the last window), but the check run's feedback edge came 1315 ps after its planned time, so the first phase error was +744.9 ps in place of the planned 0.5 ns step, the last -833.4 ps, with 20 ring cycles between every pair of feedback edges, and the model comparison stopped on records whose fifth edges lay 20 ns apart. The cause was not found, and the loop rows stay in ``signoff/pending``.
