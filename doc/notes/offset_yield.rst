Mismatch samples that lose bits
===============================

Under fixed-seed mismatch, the chain loses bits in samples whose offset is
well inside the spread that the 18 mV sigma limit allows. At tt, seed 1
(trip point +35.6 mV) loses 32 of the 127 counted bits, and at ff_cold, seed 1
(trip point +25.7 mV against a nominal -9.5 mV) loses 5. The nominal chain at
tt also loses 32 bits with a static +35 mV at the source (``make yield
SAMPLES=2 YIELD_CORNERS=tt INPUT_OFFSETS=0.035,0.04`` and ``signoff sim
sweeps/yield.toml ber --corner ff_cold --samples 2 --at bitrate=100e6``,
schematic with wire loads).

Cause: the offset sigma (16.5 mV at tt) is a third of a bit's 50 mV, and the
chain tolerates less offset than the op,on eye suggests (under 35 mV at tt,
against 39 mV from the eye). A Gaussian offset then puts a few percent of dies
past the margin.

Fix: none in the design yet. The margin is to be measured again once the
slicer's output stage has changed, with the full ``make yield`` record. A lower
sigma costs capacitance at eqp,eqn (Capacitance at eqp,eqn against offset), and the
offset-cancellation loop is later work.
