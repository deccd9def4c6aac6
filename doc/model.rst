Verilog-A model of the chain
============================

``model/haber_lume.va`` models the receive chain for OpenVAF, and ``make
model`` compiles it into ``build/model/haber_lume.osdi`` for ngspice. It is
continuous-time throughout, because OpenVAF compiles no cross, timer,
transition, idtmod or absdelay. Its inner nodes ap, an, eqp, eqn, op and on can
be probed in ngspice as ``INSTANCE#NODE``.

Pins
----

The module has the pins of the transistor top ``haber_lume`` in the same
order, so a deck that has ``Xdut inp inn code0 ... dout vdd vss haber_lume``
for the transistors has ``Nchain inp inn code0 ... dout vdd vss chain`` for the
model.

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - inp, inn
     - Differential input
   * - code0, code1, code2
     - Lead code, k = code0 + 2 code1 + 4 code2
   * - cal
     - High: both follower inputs see inp
   * - trim_sign
     - High: negative trim code
   * - trim0 to trim6
     - Trim magnitude, trim0 the LSB
   * - dout
     - Slicer output
   * - vdd, vss
     - Supply

Every logic pin switches at half the supply through a tanh 20 mV wide
(``code_width``), so the solver never meets a step.

Equations
---------

Each side of the chain is one half of a differential circuit:

- The chain amplifies v = (1 - cal) V(inp, inn) - offset. With cal high the
  input is shorted and the offset alone remains, as on a die, so ``offset`` is
  the input-referred trip point at trim 0.
- The follower is a source of gain Af behind Rout.
- The Gm-C lead has Ca from ap to eqp and gm1 injecting into eqp. Ca is the
  fixed capacitor and k switched units, each behind its switch's resistance.
  Twelve units form a differential load on eqp,eqn, and every one of the 13
  units adds ro and Cout to each side. The rest of Cp sits on each side as
  ``cp``.
- post_amp has gain A and one pole, behind an output resistance ``amp_rout``.
- The trim DAC is a current from op to on of trim x ``trim_current``, with
  trim = (1 - 2 trim_sign) (trim0 + 2 trim1 + ... + 64 trim6), which saturates
  at +/-127 with the pins. A positive code lowers op,on by 2 amp_rout
  trim_current a step and so raises the input trip point, as trim_dac does.
- The slicer is vdd/2 (1 + tanh((op - on)/range)) followed by one pole.

The Gm-C lead then reads

   eqp,eqn / ap,an = (gm1 + s Ca) / (12 gm_unit + 13/ro + s (Ca + 13 Cout + cp))

   Ca = ca_fixed + k ca_step / (1 + s switch_r ca_step)

and cp follows the code as ``cp + k cp_step``. The switched units are built
from one replica unit whose charge is scaled by k, so no node floats at
code 0.

Parameters
----------

The ``model`` bench takes every parameter from runs on the netlists of the
chain at the same corner (the extracted gm_core, the other blocks as
schematics). No figure is shared with another bench.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run that gives it
   * - ``gm1``
     - ``benches/unit.sp`` with ap,an at the follower's output level
       (``gm_us``)
   * - ``gm_unit``, ``ro``, ``cout``
     - ``benches/unit.sp`` with all 13 units at the eqp,eqn level
       (``gm_shared_us``, ``ro_kohm``, ``cout_ff``)
   * - ``follower_gain``, ``follower_rout``
     - ``benches/model_parts.sp``, the follower's open-circuit gain and output
       resistance at 100 kHz
   * - ``ca_fixed``
     - ``benches/model_parts.sp``, a second bank alone between held nodes,
       Im(Y)/w at code 0
   * - ``ca_step``, ``switch_r``
     - The same bank at code 7, less j w ca_fixed at code 7's frequency, is
       seven units in parallel. One unit's impedance 7/(Y7 - j w ca_fixed)
       gives ``switch_r`` (its real part) and ``ca_step`` (its capacitance)
   * - ``cp``, ``cp_step``
     - ``benches/model_parts.sp``, Im(Y)/w at eqp,eqn less the bank's, with the
       bank at the code, post_amp and slicer attached and ap,an at AC ground,
       at codes 0 and 7, less the 13 units' Cout
   * - ``amp_gain``, ``amp_pole``
     - ``benches/model_parts.sp``, op,on over eqp,eqn with the slicer attached
   * - ``trim_current``
     - ``benches/model_decision.sp``, the trip points at trim codes 16 and -16
   * - ``slicer_range``
     - ``benches/model_decision.sp``, dout against op,on across the trip point
   * - ``slicer_pole``
     - ``benches/model_decision.sp``, the slicer's delay after a full-level
       flip of op,on
   * - ``amp_rout``
     - Not measured (8.7 kohm). It scales the pole's RC and ``trim_current``
       only, and ``haber_lume/model.py`` uses the same value
   * - ``offset``
     - Not measured. Decks pass ``chain_offset`` (V, 0 by default)

Cp is read at the frequency where the transistor chain of that code has its
-3 dB point, because post_amp's Miller capacitance changes with frequency.
``code_width``, ``slicer_rout`` and ``supply_current`` are fixed values of the
model. ``Parameters`` in ``haber_lume/model.py`` holds the measured ones in SI
units, and ``measure(setup)`` fills them all.

The decks that instantiate the model (``benches/model_ac.sp``,
``benches/model_ber.sp``) include ``benches/trim_pins.inc``, so ``cal`` and the
signed ``trim`` code are deck parameters as on the transistor benches, and
``chain_offset`` is passed to ``offset``. ``input_offset`` in
``model_ber.sp`` is still the source's own static offset.

Trim step and slicer
--------------------

``benches/model_decision.sp`` runs the whole transistor chain at code 0 with
cal low, in two DC sweeps and one transient. It is about 20 to 30 s of the
bench's CPU time.

- Trim step. The trip points at codes 16 and -16 are found as the trim bench
  finds them, as the input at which dout crosses vdd/2, and the step is their
  distance over 32 codes (``trim.step_mv``). A 1 mV sweep finds each crossing
  and a 0.05 mV sweep resolves it. The model's step is matched at the input
  through the model's own DC gain G = Af gm1 / (12 gm_unit + 13/ro) A:

     trim_current = step G / (2 amp_rout)

  so one step of the model moves op,on by 2 amp_rout trim_current = step G,
  which ``trim_step_opon(params)`` returns. At tt that is 1.0721 mV x 0.7794 =
  0.8356 mV at op,on, from 48.0 nA. The trip points are those of
  ``benches/trim_steps.sp`` at tt to 0.1 uV (16.7396 and -17.5667 mV, a
  scratch run of that deck on commit 62fbeb3).
- Slicer range. The fine sweeps also trace dout against op,on. We fit the
  tanh to the op,on span between 10% and 90% of vdd at dout, range = span /
  (2 atanh 0.8), because that span is where dout is no valid logic level and
  it is read by interpolation rather than from the derivative of a steep
  curve. The steepest slope gives nearly the same figure (vdd/(2 slope) =
  0.237 mV at tt against 0.238 mV).
- Slicer pole. The transient flips trim code 48, about the op,on level of a
  full 100 mVpp input, from one sign to the other and back, and times dout's
  crossing of vdd/2 after op,on crosses zero. The op,on edge is the post_amp's
  own, as in the chain. A one-pole after a saturated tanh crosses half its
  step ln 2/(2 pi f) after its input, so f = ln 2 / (2 pi x the mean of the
  rising and falling delays). The model's dout is then an exponential (10 to
  90% in about 3.9 ns at 90 MHz) where the slicer's is a sharp edge, so only
  the crossing time is matched.

The figures below are from ``signoff sim signoff/haber_lume.toml model
--corner CORNER`` on commit a79cbee, transistor chain (extracted gm_core, the
other blocks as schematics). The chain's gain near the trip points is its
large-signal slope at +/-17 mV, 1 to 4% below the model's DC gain.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Trim step, input (mV)
     - 1.0721
     - 1.1536
     - 1.2461
     - 0.9867
     - 1.0246
   * - trim_current (nA)
     - 48.02
     - 50.82
     - 57.51
     - 45.45
     - 41.65
   * - Model's step at op,on (mV)
     - 0.836
     - 0.884
     - 1.001
     - 0.791
     - 0.725
   * - Model's DC gain
     - 0.779
     - 0.767
     - 0.803
     - 0.801
     - 0.707
   * - Chain's gain near the trip points
     - 0.768
     - 0.758
     - 0.772
     - 0.786
     - 0.701
   * - slicer_range (mV)
     - 0.238
     - 0.286
     - 0.163
     - 0.254
     - 0.487
   * - Steepest slope of dout (V/V)
     - 2537
     - 1916
     - 2836
     - 2981
     - 1541
   * - Slicer delay, rise and fall (ns)
     - 1.195, 1.211
     - 1.284, 1.318
     - 1.357, 1.385
     - 1.108, 1.109
     - 1.073, 1.088
   * - slicer_pole (MHz)
     - 91.7
     - 84.8
     - 80.5
     - 99.5
     - 102.1

The model used to have a 2 mV range and a 150 MHz pole, typed in. The
measured range is 4 to 12 times narrower and the pole 1.5 to 1.9 times lower.
The mean of the two trip points, the chain's own trip point at trim 0 if the
DAC is symmetric, is -0.41 mV at tt (the trim bench reads -0.407 mV at code
0). The model bench leaves ``offset`` at 0.

Agreement
---------

At each corner the bench fits the transistor chain's zero at codes 0 and 7,
puts the channel pole there and measures the chain's equalized bandwidth (as
``eq_ac`` does), then runs the model through the same channel. It prints
``bw_error_pct``, the larger magnitude of the two codes, which the
model_agreement row holds to 15%. The figures come from the same runs as the
table above (commit a79cbee). The column with ideal switches reruns the model
with ``switch_r`` at zero, and the last column with ``cp`` and ``cp_step`` at
zero as well, so that the only capacitance on eqp,eqn besides Ca is the 13
units' Cout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Chain (MHz)
     - Model (MHz)
     - Error (%)
     - Ideal switches (%)
     - Cout only (%)
     - Cp (fF)
   * - tt
     - 0
     - 46.891
     - 47.140
     - 0.53
     - 0.53
     - 9.4
     - 265
   * - tt
     - 7
     - 7.219
     - 7.259
     - 0.56
     - 2.51
     - 2.3
     - 326
   * - ss_hot
     - 0
     - 39.346
     - 39.360
     - 0.04
     - 0.04
     - 4.7
     - 204
   * - ss_hot
     - 7
     - 5.722
     - 5.753
     - 0.54
     - 3.71
     - 1.6
     - 265
   * - ss_cold
     - 0
     - 39.096
     - 39.106
     - 0.02
     - 0.02
     - 5.9
     - 212
   * - ss_cold
     - 7
     - 5.627
     - 5.658
     - 0.55
     - 5.32
     - 1.7
     - 272
   * - ff_cold
     - 0
     - 56.563
     - 57.208
     - 1.14
     - 1.14
     - 13.7
     - 317
   * - ff_cold
     - 7
     - 9.196
     - 9.255
     - 0.64
     - 1.88
     - 3.1
     - 378
   * - ff_hot
     - 0
     - 54.369
     - 55.145
     - 1.43
     - 1.43
     - 11.2
     - 313
   * - ff_hot
     - 7
     - 8.724
     - 8.788
     - 0.74
     - 2.71
     - 2.7
     - 371

The worst error is 1.43%, at ff_hot code 0. The model reads high everywhere,
0.54 to 0.74% at code 7 and 0.02 to 1.43% at code 0. The bench took 1.1 to
2.0 CPU-minutes a corner (ss_cold the longest) on a machine shared with other
runs.

Code 0 at the fast corners reads 1.14% (ff_cold) and 1.43% (ff_hot) high,
against 0.57% at ff_cold on commit 2563590 and 0.29% at ff_hot on commit
0726419. cal_mux and trim_dac joined the chain between those commits and this
one. We have not traced it.

Cp is measured in place because the model with Cout alone is 13.7% high at
ff_cold code 0, near the row's limit.

Code 7 and the bank's switches
------------------------------

Until commit 66d3888 the model read 1.7 to 4.8% high at code 7 at every corner
and within 0.6% at code 0, larger at the slow corners (the tables of commits
2563590 and 0726419, and 1.85 to 4.92% on commit 66d71b0).

The cause is the bank's switches. Each switched 1.4 pF unit reaches eqp
through its NMOS switch, and the model had no resistance there: Ca was
Im(Y)/w of the bank alone, which keeps the capacitance and drops the series
resistance. At code 7 the seven switches in parallel sit in series with
9.8 pF inside the Gm-C lead's dominant time constant, as the follower's Rout does,
and lower the pole. At code 0 no switch is in the path, which is why code 0
agreed. The numbers that show it:

- One unit of the bank alone, from its admittance at codes 0 and 7 in the
  bench's own ``parts`` runs at tt, is 1.4003 pF behind 433.7 ohm, the same
  figure at 1, 7.2, 46 and 196 MHz, so it is a fixed resistance. The fixed
  capacitor reads 0.1 ohm.
- The real part of the admittance at eqp,eqn at 7.24 MHz is 589.97 uS at code
  7 against 577.60 uS at code 0. The 12.4 uS between them is the switches'
  loss, w^2 (433.7/7) (9.8 pF)^2 = 12.3 uS.
- The model's equations solved in Python with tt's parameters (a scratch
  replica of ``model_ac.sp``) give 7.400 MHz at code 7 with ideal switches
  (the bench's model read 7.395 MHz) and 7.259 MHz with 433.7 ohm a unit,
  against the chain's 7.219 MHz: +2.50% falls to +0.55%. Code 0 stays at
  +0.54%.
- The switch's resistance follows the corner: 242 ohm at ff_cold, 402 ohm at
  ff_hot, 434 ohm at tt, 784 ohm at ss_hot and 1196 ohm at ss_cold. This is
  why the error grew at the slow corners. At ss_cold a unit's time constant is
  1.8 ns, three times the 0.6 ns that the cap_unit's comment gives for about
  400 ohm.

Ruled out, each by a short run:

- The follower's output impedance with 11 pF of Ca. ``model_parts.sp`` at code
  7 with its 100 kHz measurement moved to 7.2 MHz reads 120.09 ohm against
  120.15 ohm at tt (scratch copy of the deck).
- Ca and Cp taken at one frequency. Im(Y)/w at eqp,eqn at code 7 is 11.7175 pF
  at 1 MHz and 11.7098 pF at 7.24 MHz, 0.07% apart.
- Cp's linear interpolation in code. It is exact at codes 0 and 7, the only
  codes compared.
- The unit's gm at the eqp level. Both codes share it, and code 0 agrees.

The model now has ``switch_r``, the switch's resistance in series with each
switched unit, measured at every corner as above (commit 66d3888). Code 0 is
unchanged to the last digit, because no switched unit is in its path. Code 7
reads 0.54 to 0.74% high at the five corners, and the ideal-switch column of
the agreement table keeps the earlier figure beside it.

Planted fault
-------------

``tests/faults/gm_core_half_tail.patch`` draws every unit's tail mirror at one
bias unit in place of two, in the schematic and the layout. It is a fault of
``signoff/gm_core.toml``, where unit_gm catches it at every corner (24.3 to
33.4 uS against at least 40 uS). Because the model takes the unit's gm from
the unit bench, the fault moves the model with the circuit. We applied the
patch to a copy of the tree of commit caa9340, before the third wiring
attempt redrew the core, rebuilt the layout and ran ``signoff sim
signoff/haber_lume.toml model --corner tt`` there. The design column is the
same command on the unpatched tree.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Design
     - Half tail
   * - gm1 (uS)
     - 47.9
     - 28.2
   * - Transistor zero, code 0 (MHz)
     - 4.88
     - 2.86
   * - ro (kohm)
     - 4555
     - 168
   * - Cp, code 0 (fF)
     - 300
     - 1004
   * - post_amp gain
     - 11.5
     - 1.0
   * - bw_error_pct
     - 2.3
     - 3.1

The eqp,eqn common mode falls to about 150 mV with half the tail current, so
the units leave saturation and post_amp loses its gain. The model follows the
broken chain within 3.1%, so model_agreement alone would not catch this fault.
unit_gm does, and the fitted code-0 zero of 2.86 MHz is 43% from its nominal
5.00 MHz, past the 30% of zero_accuracy (that row was not run on the copy).

Records made with the model
---------------------------

The code map and the long-pattern run are in *Code map and long pattern*.
They were made before the slicer's range and pole were measured and before
the bank's switches were modelled, with a 2 mV range and a 150 MHz pole. The
map at tt on commit a79cbee (``signoff sim signoff/haber_lume.toml code_map
--corner tt``, 1.6 CPU-minutes) opens the same codes at every pole except
code 3 at 1 MHz, which now counts 3 errors. Its eyes at codes 1 to 4 are up to
4 mV smaller, because the switches lower those codes' bandwidth. The other
corners and the long pattern have not been run again.
