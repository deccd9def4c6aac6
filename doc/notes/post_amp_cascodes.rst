post_amp needed cascodes for its bandwidth
==========================================

The planned post_amp was a plain PMOS pair with rppd loads and cross-coupled
neutralization capacitors. With the pair sized for its offset share, its Cgd
of about 25 fF and an equal neutralization capacitor both sat on the outputs,
and gain times output pole stalled near 2.1 GHz, short of the 8x and 250 MHz
that the chain needs with the slicer as load (a block-level AC run of post_amp
with the slicer as load, tt, schematic; that deck is not kept).

Fix: PMOS cascodes above the pair keep the pair's Miller gain near 2, so only
about 5 fF of neutralization is needed and the outputs carry the loads, the
cascode drains and the slicer. The same run gave a gain of 10.6 with a 308 MHz
output pole at tt for that first sizing.
The cascodes take part of the tail's headroom, which is thin at ss_cold
(0.173 V across the tail against 0.156 V of saturation voltage).
