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
