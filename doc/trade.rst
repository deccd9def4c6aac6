Capacitance at eqp,eqn against offset
=====================================

The gm2 input pairs and the post_amp pair carry both the capacitance Cp at
eqp,eqn, which sets how far code 0 widens the bandwidth, and most of the
chain's offset. An offset at eqp,eqn refers to the input multiplied by 12 and
divided by the follower gain (0.845 at tt), and the twelve gm2 units and gm1
add their offsets in power, so the Gm-C lead refers about sqrt(13) times a unit's
offset to ap,an. Both figures were therefore sized once, on the same netlist,
with ``eq_ac`` at code 0 and ``offset`` at tt.

Cp is taken from the fitted lead at tt, (Ca + Cp)/Ca = fz / (fp K), where K is
the Gm-C lead's DC gain. Every figure below is from the schematic with wire loads.

.. list-table::
   :header-rows: 1

   * - Sizes
     - Cp at tt (pF)
     - Code-0 ratio, tt
     - Code-0 ratio, ff_cold
     - Offset sigma, tt, 30 samples (mV)
   * - First cut: unit pair 2 um2, post_amp pair 10 um2
     - 0.25
     - 9.84
     - 9.46
     - 26.0
   * - Unit sinks and loads enlarged (unit 3.0 to 2.5 mV), post_amp pair 22 um2 and larger sinks
     - 0.31
     - 9.52
     - 8.95
     - 18.9
   * - Unit pair 3 um2, post_amp pair 33 um2 (the design now)
     - 0.37
     - 9.29
     - 8.73
     - 16.5

The first row is after the capacitor-bank fix in
``doc/notes/cap_bank_unused_units.rst``. The first two rows are ``eq_ac`` at
code 0 and ``offset`` with 30 fixed-seed samples through ``signoff sim``; the
last row is the whole ``signoff run signoff/haber_lume.toml``.

In the second row the Gm-C lead's own share, read at the trip point as
ap - 12.06 (eqp - eqn), was 9.3 mV at ap, and post_amp with the slicer was
0.93 mV at eqp,eqn. The unit's offset is now mostly its input pair, so the
last step grew the pair of every unit and the post_amp pair together. It keeps
9% over the 8x limit at the worst corner (ff_cold, where cap_cmim is 10% low
and the device capacitance is not) and 8% under the 18 mV limit. The slicer's
later push-pull output stage (note *Slicer output stage short of the rails*)
moved the 30-sample figure to 17.0 mV, 6% under the limit, with the other
blocks unchanged (``signoff sim signoff/haber_lume.toml offset --corner tt``).
With the extracted core in its place, the same 30 seeds read 13.0 mV in the
``signoff run`` of ``.ci/run``, and ``make yield`` read 14.7 mV over its 20
seeds at tt. The drawn core has the schematic's device sizes, but its fingers
come out of extraction as separate devices in another order, so each seed
draws other offsets. We have not traced how much of the drop is that redraw,
which moves a 30-sample sigma by about 13%, and how much is the split fingers.

The follower's 1/(gm + gmb) stands in series with Ca inside the Gm-C lead's time
constant. ``eq_ac`` prints it as ``follower_rout_ohm``. ``make follower-sweep``
repeats code 0 on a copy of the tree with the follower sinks doubled:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rout (ohm)
     - Code-0 ratio
     - Rout, current doubled (ohm)
     - Code-0 ratio, current doubled
   * - tt
     - 120.7
     - 9.285
     - 76.6
     - 9.425
   * - ss_cold
     - 155.6
     - 9.633
     - 98.7
     - 9.809
   * - ff_cold
     - 120.8
     - 8.725
     - 76.0
     - 8.872

Doubling the follower current buys under 2% of ratio for about 1.2 mW more
(twice 500 uA a side at 1.2 V, computed, not simulated), which
the 2.8 mW limit cannot carry, so the followers stay at their present current.
At ss_cold the constant-gm bias runs about a third low and Rout reaches 156
ohm, above the 150 ohm of the plan's budget, with the ratio still at 9.6.

Drawn core
----------

Once gm_core was drawn, its wire loads left the schematic and the chain benches
moved to its extracted netlist. Cp is Ca times the fitted (Ca + Cp)/Ca - 1 that
``eq_ac`` prints as ``cp_over_ca``, with the code-0 Ca of 1.59 pF scaled by the
corner's cap_cmim (1.1 at the slow corners, 0.9 at ff_cold). The schematic
column is ``signoff sim signoff/haber_lume.toml eq_ac --schematic --corner
tt,ss_hot,ss_cold,ff_cold --at code=0``, which now has no wire loads inside
gm_core. The extracted column is the same command without ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cp, schematic (pF)
     - Cp, extracted (pF)
     - Code-0 ratio, schematic
     - Code-0 ratio, extracted
   * - tt
     - 0.362
     - 0.325
     - 9.33
     - 9.57
   * - ss_hot
     - 0.311
     - 0.281
     - 9.82
     - 10.03
   * - ss_cold
     - 0.301
     - 0.260
     - 9.68
     - 9.94
   * - ff_cold
     - 0.416
     - 0.374
     - 8.76
     - 9.02

The extracted Cp is about 10% below the schematic's although eqp and eqn
carry 61 and 53 fF of wiring inside the core, twice its 30 fF budget
(``doc/gm_core_layout.rst``). The schematic's junction areas are those the
kit's MOS wrapper computes for unshared diffusions, while the drawn fingers
share theirs, and at the 12 gm2 input pairs and 13 unit outputs that saving
is larger than the extra wiring. The worst corner stays ff_cold, now 13% over
the 8x limit and still short of the 10x stretch row.

post_amp stack repaired for the hot corners
-------------------------------------------

The post_amp's pair and cascodes were taken back into saturation at ff_hot
(note *post_amp's stack left saturation at the fast and hot corner*). The
pair's size, and so its share of Cp and of the offset, did not change. The
code-0 ratio rose at every corner, because the post_amp now keeps its gain
near 11 wherever its cascodes used to squeeze the pair. Before is the CI
signoff run on commit 2563590 (ff_hot from ``make crossings`` on the same
design), after is the CI signoff run on commit 0726419, both with gm_core
extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code-0 ratio, before
     - Code-0 ratio, after
   * - tt
     - 9.57
     - 9.71
   * - ss_hot
     - 10.03
     - 10.29
   * - ss_cold
     - 9.94
     - 9.98
   * - ff_cold
     - 9.02
     - 9.11
   * - ff_hot
     - 8.90
     - 9.36

The supply power at tt read 1.967 mW before and 1.984 mW after, because the
cascode bias takes its current from the post_amp's own tail. The offset sigma
over the 30 seeds read 12.96 mV before and 14.69 mV after. The repair also
redrew gm_core, whose extracted devices then come in another order, so each
seed draws another die. The same seeds on the repaired design read 12.83 mV
one bias_gen change earlier (a cascode of four fingers instead of six). Two
independent 30-sample sigmas differ by about 18% (one standard error each of
13%), and 12.83 against 14.69 mV is 14%. The tenfold stretch row stays out of reach at 9.11x
at ff_cold (``signoff/pending``, ``tenfold_stretch``).
