Mismatch samples that lose bits
===============================

Under fixed-seed mismatch the chain loses bits in samples whose offset is
inside the spread that the 18 mV sigma limit allows. In the full ``make
yield`` record on the drawn core, seed 14 (trip point -44.0 mV at tt, -42.1 mV
at ff_cold) loses 32 of the 127 counted bits at tt and 37 at ff_cold. The 19
other samples at each corner receive every bit. The nominal chain receives a
static offset of +/-30 mV at tt and +/-25 mV at ff_cold added at the source,
and loses 32 bits at the next 5 mV step.

Cause: the offset sigma (13.0 mV at tt on the drawn core, 30 samples) is about
a quarter of a bit's 50 mV, and the margin at ff_cold is only 25 mV. A
Gaussian offset then puts 2.1% of dies past the margin at tt and 5.5% at
ff_cold.

Fix: none in the design. A lower sigma costs capacitance at eqp,eqn (Capacitance
at eqp,eqn against offset), and the offset-cancellation loop is later work,
which will be judged against these shares. The record is in
``doc/yield.rst``.
