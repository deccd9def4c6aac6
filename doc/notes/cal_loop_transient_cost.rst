The calibration transient on transistors costs twice its budget
================================================================

``cal_loop`` first took 13 to 17 CPU-minutes a corner against about five. The
seeded noise toggles the slicer while the controller's fine step holds the
trim at the trip point for 207 bits, and each dout edge costs some twenty
time steps of the whole chain. A voltage-source PWL for the noise made every
point a breakpoint and tripled the run, and analog clock pulses added about
sixteen steps an edge.

The noise is now a B-source PWL, both clocks run inside the logic, and the
transient runs at reltol 1e-3, which halved it with the same code at the same
bit. The bench still costs 5.2 to 8.5 minutes a corner in CI (run on commit
7e2718d), and the transient's op,on noise reads 9 to 14% below the
``.noise`` run's at that tolerance. The overrun stands in ``signoff/pending``
(``doc/cal_loop.rst``, Cost).
