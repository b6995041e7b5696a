Logic rules
===========

The logic is not built yet. This page holds the rules that it must follow where the analog part or a review case sets them, so that the RTL, its cocotb bench and the loop model start from them.

Interface to the analog part
----------------------------

The logic drives the band code as thermometer bits (band b = 4 × coarse + fine, 0 fastest), the pump code, N − 16, and the enables and presets listed in the README's block table. It reads fb, div8 with ph0 to ph3, vc_high and vc_low. The divider's first fb edge comes exactly 15 input cycles after mmd_rst falls, so mmd_rst must fall only while the ring runs, and the logic releases it on a reference edge. A release within a flop's setup time of an input edge moves the first fb edge by one input cycle.

Loss of lock
------------

Loss of lock is a cycle slip, or a phase error over 2 ns on four successive reference cycles. The 2 ns and 1 ns thresholds can't be measured by logic clocked at 50 MHz from the raw up and dn, because a 0.5 ns and a 5 ns error give the same samples. An analog block must compare the detector's pulse widths with 1 ns and 2 ns delays and hand latched flags to the logic. Its thresholds must be benched at every corner, and the model must use those bench figures. A delay written in the RTL is not acceptable, because synthesis drops it.

Backstop band step
------------------

After lock, vc_high or vc_low held for 256 cycles steps the band by one unit toward vmid. One unit moves the period by about 3.9%, and the phase error then peaks near 3 ns and stays above 2 ns for about 23 cycles. For 80 reference cycles after such a step the logic must ignore the 2 ns test, while a cycle slip still counts as loss of lock. The model bench must force one step in each direction at every corner, with a supply step of 5% after lock.

Preset
------

The preset switches tie C1 to the selected tap through the tap's own resistance (about 15 kΩ at vmid), so vctrl takes 1.6 to 2.6 µs to settle within 2 mV, not the 32 reference cycles of the bias step. The walk's first counts at vmid fall inside that time. Either the taps get a lower source resistance or the sequence waits for the preset before the walk starts; the lock_time row must be met with whichever is chosen.
