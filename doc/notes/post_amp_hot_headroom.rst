post_amp's stack left saturation at the fast and hot corner
===========================================================

At ff_hot (ff, 1.14 V, 105 C) the post_amp's gain fell from 11.5 at tt to
7.45, and the chain's gain from inp to op,on from 0.81 to 0.51. The pair had
0.111 V of Vsd against a Vdsat of 0.165 V and the cascode 0.194 V against
0.231 V. The cascode gate was a fixed 0.07 vdd from an rppd divider, while the
pair's source, tail = eqp + Vsg, falls at the fast and hot corners: eqp sits at
0.34 V there and the pair's Vsg is only 0.34 V. With op,on held at 0.37 V,
the pair and cascode shared 0.30 V where they needed 0.50 V. No row saw it,
because ``headroom`` looked only at the input ranges of the gm units and the
slicer.

Fix, in three parts:

- The pair's wells go to vdd instead of tail. Body effect lifts tail, which
  takes Vsd from the tail mirror. The mirror and its reference are twice as
  wide for a lower Vdsat, and keep 99 mV above it at ss_cold and 103 mV at
  ss_hot (234 and 119 mV before).
- The cascode gate hangs from tail: an rppd drop and a replica cascode
  (``XRC``, ``XMCR``, ``XRS``) put the pair's drains 0.22 to 0.28 V under its
  source at every corner, as a ratio of resistors. The replica's current is
  taken from the tail, so the supply current does not change. The cascodes
  are twice as wide for a lower Vdsat.
- op,on moves down from 0.37 to 0.43 V to 0.26 to 0.37 V (a 3 um instead of a
  22 um rppd in the reference), so it now falls with temperature. The CM
  sinks went from W/L 5 to 20 to stay saturated under the lower op,on. The
  slicer's preamp tail gains the same Vsd: it had -1 mV above Vdsat at ss_hot
  and now has 93 mV.

We also tried dropping the cascodes with the pair at twice the current and
the loads at half the resistance, neutralized with cross-coupled cap_cmim.
A sweep of the caps put the balance with the pair's Cgd near 63 fF a side,
where the tt code-0 ratio matched the cascoded design's. That variant had a
gain of 8.8 with a 204 to 280 MHz output pole, and 8.73x at ff_cold code 0
(the ``amp_gain`` deck and ``eq_ac`` on that variant, not kept). The cascoded
version keeps the gain near 11 at every corner, so we kept it.

The same review moved three other bias mirrors that set a block's current:

- bias_gen's ``Xampc`` and ``Xslcc`` are four times wider and ``Xsfc`` twice as
  wide, so the mirrors under them (``Xamp``, ``Xslc``, ``Xsf``) keep at least
  65 mV above Vdsat at every corner. Before, ``Xamp`` had -2 mV and ``Xslc``
  3 mV at ss_hot, and ``Xsf`` 36 mV at ss_cold. gm_core is redrawn with these
  sizes.
- The slicer's gain-stage pair (``XMP5``, ``XMP6``) is twice as wide, which
  lowers tail2 and gives ``XMPT2`` 61 mV at ss_hot instead of 8 mV.
- bias_gen's ``Xncp`` stays about 50 mV in triode at ss_hot and ff_hot, on
  purpose: its current only sets vcp, and what it loses lifts vcp, which the
  unit loads and ``Xsf`` need at ss_cold. The unit cascodes (-48 mV at ff_hot),
  the unit sinks and their CMFB sinks (within 20 mV of Vdsat either side) also
  stay, because the unit's gm comes from its tail and its output, loaded by
  1/(12 gm), hardly sees the lower ro. Each netlist says so beside the device.

Figures (gm_core extracted, the other blocks schematics). Before is
``signoff sim signoff/haber_lume.toml amp_gain`` and ``headroom`` at each
corner on the netlists of commit a3b07bb. After is ``amp_gain`` on the
netlists of commit 0726419 and ``headroom`` of the CI signoff run on the same
commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - post_amp gain, before
     - after
     - Chain gain, before
     - after
     - Pair margin (mV), before
     - after
     - Cascode margin (mV), before
     - after
   * - tt
     - 11.52
     - 11.11
     - 0.809
     - 0.780
     - 39
     - 128
     - 44
     - 126
   * - ss_hot
     - 11.07
     - 11.03
     - 0.769
     - 0.767
     - 14
     - 97
     - 3
     - 104
   * - ss_cold
     - 11.89
     - 11.28
     - 0.847
     - 0.803
     - 144
     - 187
     - 98
     - 167
   * - ff_cold
     - 11.67
     - 11.28
     - 0.830
     - 0.802
     - 52
     - 158
     - 75
     - 138
   * - ff_hot
     - 7.45
     - 10.32
     - 0.511
     - 0.707
     - -55
     - 60
     - -37
     - 65

The output pole with the slicer as load moved from 245 to 303 MHz to 202 to
257 MHz, because the wider cascodes and sinks load op,on. It still lies four
times above the Gm-C lead's pole at every corner, and the code-0 ratio rose
(``doc/trade.rst``). The offset sigma over the 30 seeds at tt went from 12.96
to 12.79 mV, and the supply current is unchanged.
