Capacitance at eqp,eqn against offset
=====================================

The gm2 input pairs and the post_amp pair carry both the capacitance Cp at
eqp,eqn, which sets how far code 0 widens the bandwidth, and most of the
chain's offset. An offset at eqp,eqn refers to the input multiplied by 12 and
divided by the follower gain (0.845 at tt), and the twelve gm2 units and gm1
add their offsets in power, so the lead refers about sqrt(13) times a unit's
offset to ap,an. Both figures were therefore sized once, on the same netlist,
with ``eq_ac`` at code 0 and ``offset`` at tt.

Cp is taken from the fitted lead at tt, (Ca + Cp)/Ca = fz / (fp K), where K is
the lead's DC gain. Every figure below is from the schematic with wire loads.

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
     - 0.38
     - 9.23
     - 8.45
     - 15.4

The first row is after the capacitor-bank fix in
``doc/notes/cap_bank_unused_units.rst``. The runs are ``eq_ac`` at code 0 and
``offset`` with 30 fixed-seed samples, through ``signoff sim``.

In the second row the lead's own share, read at the trip point as
ap - 12.06 (eqp - eqn), was 9.3 mV at ap, and post_amp with the slicer was
0.93 mV at eqp,eqn. The unit's offset is now mostly its input pair, so the
last step grew the pair of every unit and the post_amp pair together. It keeps
5.6% over the 8x limit at the worst corner and 14% under the 18 mV limit.
Drawing the core will add wiring to Cp, which the budget holds at 30 fF a side.

The follower's 1/(gm + gmb) stands in series with Ca inside the lead's time
constant. ``eq_ac`` prints it (``follower_rout_ohm``, 116 to 122 ohm), and
``make follower-sweep`` repeats code 0 with the follower current doubled.
