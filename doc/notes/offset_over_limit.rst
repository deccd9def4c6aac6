Chain offset over its limit in the first cut
============================================

The first cut gave 26 mV input-referred offset sigma at tt (``offset``, 30
fixed-seed samples) against the 18 mV limit. Reading the stages at the trip
point showed the post_amp with the slicer at 1.43 mV at eqp,eqn (20 mV at the
input) and the Gm-C lead at 10.9 mV at ap,an. A unit measured 3.0 mV in the chain,
not the 2.5 mV of the budget, because the CMFB-controlled sinks of only
3 um2 and the folding sinks added about 1.3 mV to its 2.1 mV input pair.

Fix: larger sinks and loads in the unit and in post_amp, then larger input
pairs in both, bought with the capacitance that the capacitor-bank fix had
freed. The steps and their figures are in ``doc/trade.rst``.
