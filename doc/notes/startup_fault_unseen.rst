The start-up fault went unseen once startup became a command bench
==================================================================

``startup`` was split into a reference deck, solved once, and a ramp deck, run
by a Python driver. Under the planted fault ``dead_startup`` the ramped chain
never starts, its settling measures find no crossing, and ngspice prints
"Error: measure ... out of interval". The driver took those lines as a failed
simulation and exited 1. signoff counts a deck whose measures fail as a failed
row, but a command bench that stops as a check that could not run, so the
fault no longer turned ``bias_startup`` from pass to fail and CI failed on
commit 4ae8453.

The driver now lets the ramp deck handle its own empty settling measures
(``may_fail`` in ``Setup.run``), and the deck reports a quantity that never
enters its band as settling at the end of the run, 20.1 us after the 1 us ramp
and 30 us after the 100 us ramp. Under the fault the row reads 20.1 us at tt
and 30 us at ss_cold, and the clean runs are unchanged.
