post_amp's output reference followed the supply ramp
====================================================

The first post_amp held op,on at 0.35 vdd from an rppd divider. When
``startup`` began to time the op,on common mode as well, the 100 us ramp left
it outside its 20 mV band until 5.2 us after the supply reached 90% (tt,
schematic), because a node that follows vdd settles only when vdd itself is
within 57 mV of its final value.

Fix: the reference is now a copy of the post_amp's 10 uA bias through a 22 um
rppd and a weak-inversion NMOS diode (8/1 um). The diode's Vgs falls with
temperature while the I R drop rises. The size was picked from an
operating-point sweep of diode width and resistor length on the chain's own
bias at the four corners (not kept as a bench), and ``headroom`` in the whole
``signoff run`` puts op,on at 0.371 V (ff_cold) to 0.425 V (ss_cold), without
following vdd. On the 100 us ramp op,on now settles before the supply reaches
90%.
