Verilog-A model of the chain
============================

``model/haber_lume.va`` models the receive chain for OpenVAF, and ``make
model`` compiles it into ``build/model/haber_lume.osdi`` for ngspice. The
module has the pins of the block (inp, inn, code0 to code2, dout, vdd, vss).
Its inner nodes ap, an, eqp, eqn, op and on can be probed in ngspice as
``INSTANCE#NODE``. It is continuous-time throughout, because OpenVAF compiles
no cross, timer, transition, idtmod or absdelay.

Each side of the chain is one half of a differential circuit:

- The follower is a source of gain Af behind Rout.
- The Gm-C lead has Ca from ap to eqp and gm1 injecting into eqp. Twelve units
  form a differential load on eqp,eqn, and every one of the 13 units adds ro
  and Cout to each side. The rest of Cp sits on each side as ``cp``.
- post_amp has gain A and one pole.
- The slicer is vdd/2 (1 + tanh((op - on)/range)) followed by one pole.

The Gm-C lead then reads

   eqp,eqn / ap,an = (gm1 + s Ca) / (12 gm_unit + 13/ro + s (Ca + 13 Cout + cp))

and Ca and cp follow the code pins as ``ca_fixed + k ca_step`` and
``cp + k cp_step``, k = code0 + 2 code1 + 4 code2.

Parameters
----------

The ``model`` bench takes every parameter from block runs on the netlists of
the chain at the same corner (the extracted gm_core, the other blocks as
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
   * - ``ca_fixed``, ``ca_step``
     - ``benches/model_parts.sp``, a second bank alone between held nodes,
       Im(Y)/w at codes 0 and 7
   * - ``cp``, ``cp_step``
     - ``benches/model_parts.sp``, Im(Y)/w at eqp,eqn less Ca with the bank at
       the code, post_amp and slicer attached and ap,an at AC ground, at
       codes 0 and 7, less the 13 units' Cout
   * - ``amp_gain``, ``amp_pole``
     - ``benches/model_parts.sp``, op,on over eqp,eqn with the slicer attached

Cp is read at the frequency where the transistor chain of that code has its
-3 dB point, because post_amp's Miller capacitance changes with frequency.
The slicer's ``range`` (2 mV) and pole (150 MHz) and the supply current are
fixed values of the model and are not measured.

Agreement
---------

At each corner the bench fits the transistor chain's zero at codes 0 and 7,
puts the channel pole there and measures the chain's equalized bandwidth
(as ``eq_ac`` does), then runs the model through the same channel. It prints
``bw_error_pct``, the larger magnitude of the two codes, which the
model_agreement row holds to 15%. The figures below come from the ``model`` bench of the CI
``signoff run signoff/haber_lume.toml`` on commit 2563590 on a clean clone
(extracted gm_core, the other blocks as schematics).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Chain (MHz)
     - Model (MHz)
     - Error (%)
     - Cp (fF)
     - Error with Cout only (%)
   * - tt
     - 0
     - 46.71
     - 46.85
     - 0.30
     - 298
     - 11.0
   * - tt
     - 7
     - 7.21
     - 7.38
     - 2.31
     - 362
     - 4.5
   * - ss_hot
     - 0
     - 38.72
     - 38.79
     - 0.20
     - 251
     - 7.2
   * - ss_hot
     - 7
     - 5.71
     - 5.90
     - 3.41
     - 315
     - 5.0
   * - ss_cold
     - 0
     - 39.28
     - 39.23
     - 0.13
     - 233
     - 6.9
   * - ss_cold
     - 7
     - 5.62
     - 5.89
     - 4.80
     - 296
     - 6.4
   * - ff_cold
     - 0
     - 56.78
     - 57.10
     - 0.57
     - 348
     - 15.1
   * - ff_cold
     - 7
     - 9.19
     - 9.34
     - 1.67
     - 412
     - 4.5

The worst error is 4.8%, at ss_cold code 7. The model reads 1.7 to 4.8% high at
code 7 at every corner and within 0.6% at code 0.

The CI run on commit 0726419, with the post_amp repaired for its headroom and
ff_hot as a fifth corner, reads 0.09 to 0.76% at code 0 and 1.68 to 4.81% at
code 7, 0.29 and 2.49% at ff_hot. The measured Cp at code 0 fell by 21 to
46 fF at the four earlier corners (265 fF at tt, 313 fF at ff_hot). We have
not traced which of the post_amp's changes takes it. We have not traced the code-7
offset. It is larger at the slow corners.

The last column reruns the model with ``cp`` and ``cp_step`` at zero, so the
only capacitance on eqp,eqn besides Ca is the 13 units' Cout (6 to 8 fF
each). That model is 15.1% high at ff_cold code 0, past the row's limit, which
is why Cp is measured in place.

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
