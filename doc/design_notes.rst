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

Header current
   The kit's NMOS output conductance barely improves with length, and a cascode does not fit below vhdr at ss_hot, so the header sinks are plain. vhdr carries 42 µA at tt, 46 µA at ss_hot and 43 µA at ff_cold against the 40 µA aimed at.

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
   A cell's load passes from off to C as the switch conductance passes about ω·2C, and the gain stays within 0.76 of its peak only over about a 5:1 range of conductance. The ring frequency alone spans 3.3:1 from band 0 to band 31, so one cell per stage cannot hold the gain window in every band. Eight designs were tried (one cell with a long switch, one with a degenerated switch, searched single cells, three and six slices). The ring now carries four slices per stage of 2, 1, 1 and 1 C_u with staggered switches, which gives kvco_min_ratio 0.92, 0.83 and 0.82 at tt, ss_hot and ff_cold (``ring`` bench). The specification names one analog-gated cell per stage, so this stands in ``signoff/pending``.

Coarse cells short of four units
   cap_cmim has a perimeter term of about 0.04 fF/µm, so a 3.2 µm square came out 3% short of four fine units. The coarse cells use a 3.25 µm side.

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

