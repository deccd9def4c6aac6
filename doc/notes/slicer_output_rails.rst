Slicer output stage short of the rails
======================================

The first slicer was a PMOS preamp, a PMOS gain stage with an NMOS mirror load,
and the sg13g2_inv_1 on the gain stage output ``out``. The gain stage pair sits
a Vsg above d1,d2, so ``out`` could not rise above its tail (about 0.95 V at
tt). At 10 mV overdrive the pair only steered part of its current, so the
mirror left ``out`` 0.17 to 0.28 V above ground as well. At ff_cold ``out``
reached only 0.76 V on 1.32 V, the inverter's PMOS stayed on with dout low at
51 mV, and dout fell 2.5 times slower than it rose. In the whole chain dout
was 0.71 UI wide at ff_cold.

Fix
---

We kept the preamp and gave the gain stage NMOS diode loads with a
cross-coupled NMOS pair at 0.7 of their width. The positive feedback gives
about three times the gain of plain diodes and steers nearly all of the
120 uA tail to one side at 10 mV overdrive, and with a ratio below 1 there is
no hysteresis (a DC sweep of the slicer alone up and down at the four corners,
not kept as a bench). A push-pull stage then drives ``out``. One NMOS mirror
sinks a copy of one diode current, and an NMOS and a PMOS mirror source a copy
of the other. ``out`` goes to whichever rail wins, so the inverter's threshold
lies inside the swing at every corner and no inverter device stays on. The
preamp and the ports are unchanged.

Figures
-------

Every figure is from the schematic with wire loads. The slicer figures come
from ``signoff sim signoff/haber_lume.toml slicer --corner CORNER``, where
``out`` and dout are read at the end of each 10 mV step and the first
``delay_ns`` is the rising one. "Before" is the first slicer with the same
bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - out low, high (V), before
     - out low, high (V), after
     - Rise, fall delay (ns), before
     - Rise, fall delay (ns), after
     - Ratio, before
     - Ratio, after
   * - tt
     - 0.212, 0.803
     - 0.106, 1.104
     - 1.150, 1.516
     - 1.197, 1.298
     - 1.32
     - 1.08
   * - ss_hot
     - 0.279, 0.829
     - 0.147, 1.000
     - 1.592, 1.753
     - 1.387, 1.604
     - 1.10
     - 1.16
   * - ss_cold
     - 0.188, 0.796
     - 0.084, 1.033
     - 1.501, 1.612
     - 1.172, 1.404
     - 1.07
     - 1.20
   * - ff_cold
     - 0.166, 0.763
     - 0.084, 1.250
     - 0.635, 1.595
     - 1.060, 1.070
     - 2.51
     - 1.01

dout's low level at 10 mV overdrive fell from 51 mV to under 10 uV at
ff_cold. At the full post_amp level (+/-33 mV at op,on) ``out`` now comes
within 35 mV of either rail at every corner, the worst being 1.116 and 0.032 V
at ss_hot (the same deck read at the end of the full levels, not kept).

The chain figures come from ``signoff sim signoff/haber_lume.toml ber --corner
CORNER``, which with a corner given also runs the ``ber_200m`` point at
200 Mb/s. Every run received the counted PRBS7 period with 0 errors and 127
bits right, before and after, at both bit rates.

.. list-table::
   :header-rows: 1

   * - Corner
     - dout width, 100 Mb/s (UI), before
     - after
     - dout width, 200 Mb/s (UI), before
     - after
     - Power (mW), before
     - after
   * - tt
     - 0.926
     - 0.970
     - 0.720
     - 0.803
     - 1.821
     - 1.967
   * - ss_hot
     - 0.903
     - 0.898
     - 0.703
     - 0.681
     - 1.860
     - 2.009
   * - ss_cold
     - 0.854
     - 0.899
     - 0.620
     - 0.691
     - 1.059
     - 1.151
   * - ff_cold
     - 0.713
     - 0.909
     - 0.347
     - 0.735
     - 1.893
     - 2.039

At ss_hot the eye at op,on is itself only 0.919 UI wide at 100 Mb/s and
0.727 UI at 200 Mb/s, so dout's width there is set by the eye and not by the
slicer.

The new stage costs about 200 uA (0.15 mW at tt). The chain's offset sigma
from ``signoff sim signoff/haber_lume.toml offset --corner tt`` (30 samples)
went from 16.5 to 17.0 mV, and the slicer's own share read at the trip point
(``trip_op``) from 2.5 to 3.0 mV. On 200 seeds of the slicer alone (a scratch
deck, not kept) the two slicers gave 2.99 and 3.06 mV, so most of the 30-sample
change is a different draw. The four NMOS of the diode loads carry most of the
gain stage's share, which is why they are long and narrow.
``signoff sim signoff/haber_lume.toml headroom --corner CORNER`` gives the
same op,on margins as before (214, 105, 68.6 and 295 mV at tt, ss_hot, ss_cold
and ff_cold), because the preamp did not change.
