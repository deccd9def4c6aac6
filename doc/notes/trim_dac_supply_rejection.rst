trim_dac passed the supply into op,on at large codes
====================================================

The ``psrr`` bench drives the chain's vdd with ac 1, then its differential
input, and takes the rejection at each frequency as the input's gain to
op - on over the supply's. The input sees 50 + 950 ohm a side and no channel
capacitor, the code is 0, and the trim is 0, 127 and -127. ``psrr_db`` is the
worst from 10 kHz to 10 MHz over the three trims, against the 34 dB of the row
``psrr_trim``, and ``psrr_high_db`` the worst from 10 to 100 MHz. Every figure
below comes from the chain with the extracted gm_core and the other blocks as
schematics.

On the DAC as it was, the full-scale codes lost 4 to 18 dB against code 0 at
10 MHz and 17 to 24 dB at 100 MHz, and ff_hot at -127 read 32.8 dB. Code 0
was not affected.

.. list-table:: Rejection in dB, 10 kHz to 10 MHz / 10 to 100 MHz
   :header-rows: 1

   * - Corner
     - Code 0
     - 127, before
     - 127, after
     - -127, before
     - -127, after
   * - tt
     - 54.3 / 53.3
     - 44.1 / 35.8
     - 42.3 / 42.7
     - 44.1 / 34.6
     - 45.8 / 44.5
   * - ss_hot
     - 52.9 / 52.9
     - 35.9 / 31.6
     - 40.0 / 43.9
     - 35.9 / 30.6
     - 40.0 / 40.8
   * - ss_cold
     - 55.6 / 54.3
     - 41.8 / 34.1
     - 36.7 / 38.2
     - 41.5 / 33.3
     - 38.3 / 39.4
   * - ff_cold
     - 53.7 / 52.7
     - 46.7 / 36.6
     - 40.2 / 40.2
     - 47.8 / 35.5
     - 43.8 / 43.8
   * - ff_hot
     - 50.8 / 50.7
     - 34.5 / 27.4
     - 35.5 / 30.4
     - 32.8 / 26.5
     - 34.1 / 29.0

Before is ``signoff sim signoff/haber_lume.toml psrr --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot`` on the netlists of commit 74dd046 with the
bench added. After is the same command on commit de83789. The code-0 figures
agree within 0.01 dB. At codes +/-16 and +/-64 (a scratch copy of the bench
on commit de83789 at tt, ss_cold and ff_hot) the repaired DAC keeps at least
40.8 dB from 10 kHz to 10 MHz.

The path
--------

Scratch copies of trim_dac with 0 V probes in series with every source,
cascode and switch drain and with the reference's branches were run in the
same chain (not committed). The difference of the currents into op and on,
per volt of vdd, at -127:

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 kHz
     - 10 MHz
     - 100 MHz
   * - ff_hot, before
     - 2.02 uA
     - 1.51 uA
     - 15.0 uA
   * - ff_hot, after
     - 1.89 uA
     - 0.29 uA
     - 3.66 uA
   * - tt, before
     - 1.67 uA
     - 1.58 uA
     - 15.2 uA
   * - tt, after
     - 1.54 uA
     - 0.32 uA
     - 3.83 uA

At code 0 the difference stays under 0.02 uA/V up to 100 MHz in both
designs, because every bit then runs into vss through its dump switch.

- At 100 MHz the current was capacitive and came from the binary sources
  themselves. Their wells and their gate line c follow vdd, while their drains
  s0 to s6 sat one switch Vsg above vss, so the drain junctions and Cgd of
  XS0 to XS6 carried vdd into whichever output the bits selected. At ff_hot
  the MSB source XS6 alone passed 7.5 uA/V (12 fF, with 5.8 fF of drain
  junction and 3.0 fF of Cgd in the model's operating point), and the seven
  sources together about 24 fF. The saturated switches passed it on, and
  their own junctions and overlaps added a few percent.
- At 10 kHz the current was the unit current following vdd, 13.3% a volt at
  ff_hot, and 11.5% of that came from the reference. XM0's copy of ib_amp
  moved by 1.97 uA/V, 31% a volt of its 6.3 uA. Of that, 1.2 uA/V came from
  ib_amp's own Vsg, which moves by 17 mV per volt of vdd because gm_core's
  bias current follows the supply, and 0.8 uA/V from XM0's Vsd, which follows
  vdd one to one. Through V_GS(XM1) across XR this moved the unit current.
  The sources' own Vsd carried the rest.
- At 10 MHz both paths met. c lagged vdd by 7.4 mV/V, and the drain
  capacitance added as much again in quadrature.

The repair
----------

- Each source now feeds its three switches through a cascode (``XC0`` to
  ``XC6``, 0.15 to 2.4 um wide) whose gate ``cas`` sits a fixed drop below
  vdd. The large sources' drains follow vdd with it, and the step from
  vdd-bound to vss-bound nodes falls on the small cascodes. At 100 MHz the
  remaining current comes about a quarter through the sources (their drains
  follow vdd to within 6%), half from the cascodes' own drains and a fifth
  from the switches.
- ``cas`` is one diode ``XCB`` and the drop of the rppd ``XRC`` below vdd,
  sunk by sixteen units of the unit current (``XQ1`` into the mirror ``XQ2``,
  ``XQ3``). The sources keep 0.24 to 0.29 V of Vsd at the MSB over the
  corners. A first sizing had no bypass, and XRC's capacitance to the
  substrate held cas still at high frequency. cas moved by only 0.07 V per
  volt of vdd at 100 MHz, the sources' drains with it, and the full-scale
  codes read 4 dB worse at 100 MHz than before the repair. cas now has 1 pF
  to vdd (``XCbyp``), and q has 0.49 pF to vss (``XCq``), because XQ1's
  drain junction moved the sink at high frequency.
- The sources and XM3 have 1 um fingers instead of 0.5 um at the same length
  and finger count. Their Vdsat is about a fifth lower, which leaves room for
  the cascodes on 1.14 V. Bits 4 to 6 switch at the current density of bit 3
  (0.3, 0.6 and 1.2 um at 0.13 um), so each switch's source sits near 0.6 V
  at tt instead of 0.8 V. XC2 and XC3 run at half the density of the larger
  cascodes, because the narrow-width effect raised their Vsg and took Vsd from
  the sources above them.

The new devices come after the existing ones in trim_dac, and trim_reference
keeps its ports and devices, so ``loops`` rebuilds it unchanged.

The reference was left as it is. The same chain with the trim at code 0 and an
ideal current source into op or on, set to the DAC's full-scale current at each
corner (scratch runs on commit de83789), shows that the chain converts the
supply into a difference by itself once the full-scale trim unbalances op,on:

.. list-table:: Rejection in dB with an ideal trim current, 10 kHz to 10 MHz / at 100 MHz
   :header-rows: 1

   * - Corner
     - Into op (as -127)
     - Into on (as 127)
   * - tt
     - 40.9 / 52.5
     - 40.8 / 54.5
   * - ss_hot
     - 39.7 / 47.6
     - 39.7 / 66.5
   * - ss_cold
     - 32.5 / 62.1
     - 32.5 / 50.0
   * - ff_cold
     - 41.8 / 53.9
     - 39.0 / 51.2
   * - ff_hot
     - 33.9 / 29.9
     - 35.1 / 31.5

At low frequency that difference shrinks as vdd rises, while the DAC's
remaining dependence through the reference grows with vdd, and the two partly
cancel. A reference that did not follow vdd would leave ss_cold near the
ideal-current figure, 32.5 dB at 10 kHz, below the row. The cascodes removed
the sources' own share of that dependence, which is why the full-scale codes
read lower after the repair at ss_cold and ff_cold, and 127 at tt. At ff_hot
the chain alone reads 33.9 dB at 10 MHz and the repaired DAC 34.1 dB, so the
row's margin there is 0.1 dB and rests on the DAC's residual. From 30 to
100 MHz at ff_hot the full-scale codes stay near 29 dB for the same reason.
At the other corners they read 40.8 to 47.8 dB at 100 MHz against 52.8 to
54.4 dB at code 0, and their worst point from 10 to 100 MHz sits at 10 MHz
where the chain sets it. The conversion happens outside trim_dac, under op,on
unbalanced by 87 to 121 mV, and which block converts was not traced. On a
calibrated die the trim cancels an offset and op,on sits near balance at the
trip point, so a nominal die at full scale is the hardest case for it.

Cost to the trim rows
---------------------

Before is commit 74dd046 and after commit de83789, each from ``signoff sim
signoff/haber_lume.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`` for
``trim_dac``, ``trim``, ``loops`` and ``headroom``, and from ``trim_dac`` and
``trim`` with ``--corner tt --samples 30`` for the mismatch rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Step at the input (mV), tt / worst
     - 1.072 / 1.246 ss_cold
     - 1.065 / 1.236 ss_cold
   * - Full scale (mV), tt / worst
     - 133.1 / 122.0 ff_cold
     - 132.5 / 121.2 ff_cold
   * - Step drift, -40 and 105 C, tt
     - 3.87%
     - 3.69%
   * - Load on op or on, codes 0 / +-127, worst (fF)
     - 1.20 ss_hot / 4.23 ff_hot
     - 2.06 ss_hot / 4.25 ff_hot
   * - Supply current, worst (uA)
     - 29.0 ff_cold
     - 33.2 ff_cold
   * - Smallest step, nominal, worst (LSB)
     - 0.70 ss_hot
     - 0.97 ff_hot
   * - Smallest step, 30 samples at tt (LSB)
     - 0.69
     - 0.82
   * - Residual after the search, sigma of 30 samples at tt (mV)
     - 0.674 (CI run on commit 88033b9)
     - 0.678
   * - Trim reference phase margin, worst
     - 83.2 deg ff_cold
     - 83.1 deg ff_cold
   * - trim_dac sources above Vdsat, worst (mV)
     - 70 ss_hot
     - 64 ss_hot
   * - trim_dac cascodes above Vdsat, worst (mV)
     -
     - 44 ss_hot

The load at code 0 grew by the wider switches of bits 4 to 6, and the supply
by the cascode bias's 3.8 uA. amp_headroom stays at 60.4 mV (the post_amp
pair at ff_hot). The headroom review now counts a source behind one cascode
as a current source, as it counted a source whose drain meets only switches.
``ber``, ``cal_loop``, ``training``, ``model`` and ``startup`` were not run
on this change.
