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
