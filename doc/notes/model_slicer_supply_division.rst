Model slicer divided by the supply and found no operating point
===============================================================

The first cut of ``model/haber_lume.va`` compiled, but ngspice found no
operating point for it, even for the bare model between ideal sources. Every
gmin and source stepping attempt failed, and the node voltages came back as
nan. Taking one section out of the model at a time showed that the slicer
alone caused it.

The slicer was written as vdd/2 (1 + tanh(2 G (op - on)/vdd)), with the
small-signal gain G as a parameter. The Newton iteration starts with every
node at 0 V, so V(vdd, vss) was zero on the first pass and the division gave
nan, which no stepping can recover from.

Fix: the tanh takes a fixed input range as its parameter
(``slicer_range``, 2 mV), so the supply only multiplies. The gain at the
threshold is vdd/(2 range), 300 at 1.2 V. ``tests/test_model.py`` now runs the
compiled model through an operating point and checks the slicer's polarity
at both signs of the input.
