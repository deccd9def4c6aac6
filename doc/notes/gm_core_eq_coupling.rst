eqp and eqn coupled inside every unit
=====================================

The first drawn gm_core was clean in DRC and LVS. Its extracted netlist, though,
put 71.6 fF on eqp and 67.4 fF on eqn, and 28 fF of that lay between them (the
sum of the capacitors on each net in ``build/extracted/gm_core.spice``,
``signoff extract signoff/gm_core.toml gm_core``). A gm2 unit has inp on eqp
and inn on eqn, so two things coupled the sides in every unit:

- both gate bars of the ABBA pair sat above it, with the inn bar on a second
  level over the inp bar and the inn gates passing under it
- the outp and outn lines ran side by side, 0.72 um apart, for about 8 um
  between the NMOS and PMOS cascodes

Fix: inp is now contacted below the pair and inn above it. The NMOS and PMOS
cascodes on the n side take outn from their far strip, so the fn line runs
between outp and outn. The coupling fell to 10.5 fF, the totals to 60.7 fF on
eqp and 53.3 fF on eqn, and the unit's cout_ff at tt from 7.5 to 6.5 fF
(``signoff sim signoff/gm_core.toml unit --corner tt``).

Both totals are still about twice the 30 fF a side that the Cp budget gives the
wiring. Moving the eqp and eqn tracks from Metal4 to Metal5 was tried and
changed them by less than 1 fF, so it was not kept. The rest lies inside the
units, where each output line runs beside the folding lines, so it is listed as
open in ``signoff/pending``.

Attempt 3
---------

We first split a gm2 unit's share by piece. The eqp,eqn tracks and the jumps
from Metal2 to Metal3 were left out of a copy of the script, so that each piece
came out as a net of its own, and that copy was extracted with Magic outside
the signoff flow. Per gm2 unit, before the change:

.. list-table::
   :header-rows: 1

   * - Piece
     - eqp side (fF)
     - eqn side (fF)
   * - Input gate bar (poly, contacts, Metal1), mostly to the pair's n-well
     - 1.45
     - 1.33
   * - Input line on Metal3 to the track
     - 0.24
     - 0.17
   * - Output line on Metal3 between the cascodes
     - 1.33
     - 1.21
   * - Drain strips of the NMOS and PMOS cascodes
     - 1.05
     - 0.80

The output lines were the only large piece that the wiring sets, and about
0.75 fF of each outp line lay on the fp and fn lines beside it. The fp and fn
lines now end at the cascode sources, and Metal2 takes the folding nodes on to
the pair (fp beside the pair, fn straight up to its middle strip). cs crosses
the pair at its top instead of its bottom. The inp line moved from beside outn
to beside outp, and the inn line from the left of the pair to beside outn, so
each input line runs next to its own side's output. Device sizes, placement,
the ABBA pair and the schematic are unchanged.

The figures were measured with ``make layout``, ``signoff extract
signoff/gm_core.toml gm_core`` (summing the capacitors on each net as above),
``signoff sim signoff/gm_core.toml unit --corner tt`` and ``signoff sim
signoff/haber_lume.toml eq_ac --corner tt --at code=0``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - eqp total (fF)
     - 60.7
     - 55.0
   * - eqn total (fF)
     - 53.3
     - 48.7
   * - Between eqp and eqn (fF)
     - 10.5
     - 11.1
   * - Unit cout_ff at tt (fF)
     - 6.49
     - 6.56
   * - eq_ac bw_ratio, tt, code 0
     - 9.567
     - 9.568
   * - eq_ac cp_over_ca, tt, code 0
     - 0.2045
     - 0.2039

``signoff run -j 2 signoff/gm_core.toml`` ends SIGNOFF PASS with both planted
faults caught. The change is kept. Note that cout_ff rose by 1% although both
totals fell. A likely cause is that the bench subtracts twelve times gm1's
input admittance and gm1's input lines (an, ap) now run beside outp and outn,
but this was not isolated. The hunk lines of ``tests/faults/dead_startup.patch`` and
``tests/faults/gm1_uncrossed.patch`` moved by three, and those two faults were
not run here.

Two other drawings were tried on the copy and not kept:

- outp and outn on Metal5 between the cascodes gave 57.3 fF and 51.2 fF, but
  13.8 fF between the sides
- the Metal2 folding nodes without moving the input lines gave 55.2 fF and
  50.6 fF, but 12.8 fF between the sides, because the fn line no longer stood
  between outp and outn. At tt code 0 eq_ac then gave bw_ratio 9.556 and
  cp_over_ca 0.2056, both worse than before

The budget is still missed because most of the rest is fixed by the devices.
The gate bars of the twelve gm2 pairs and the cascode drain strips of the 13
units hold about 31 fF on eqp and 26 fF on eqn before any line or track is
counted. Getting near 30 fF a side needs a different drawing of the pair and
cascodes, and ``signoff/pending`` still lists it as open.
