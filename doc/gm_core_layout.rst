Drawn gm_core
=============

.. image:: gm_core_layout.png

The picture is made by ``make layout-png`` (``layout/render_png.py``) from the
GDS that ``make layout`` writes with ``layout/gm_core.py``.

Floorplan
---------

The 13 units stand in one row, 9 um apart, with gm1 in the middle, six gm2 on
each side and a dummy unit at each end. The dummies are the same drawing with
every terminal tied to the supply of its well, so LVS drops them. Each unit is a
column, from the bottom:

- the folding sinks, twelve single fingers stacked and interleaved
  p n n p p n n p p n n p, with the two CMFB sinks under them
- the NMOS cascodes
- the input pair in its own n-well tied to its source, four fingers ABBA with
  shared diffusions, inp contacted below the pair and inn above it
- the PMOS cascodes
- the loads and the tail, stacked lp ln tail tail ln lp on one gate, so the
  mirror that sets the unit's currents is common-centroid within the unit

The nets that the units share run along the row on Metal4. eqp and eqn are
straight tracks across the input-pair band. They reach the CMFB sense pair, which
is drawn like a unit pair at the row's left end, and their ports are at the
row's right end. ap and an are short tracks at gm1 only, and the wires from
the follower to gm1 and to the bank are left to the level above. The bias
tracks vbp, vcp, vcn, vbnf and vcm run to a column of Metal5 links at the left.

bias_gen and the rest of gm_cmfb sit under the row in three bands. Each band is
a row of devices, a channel of Metal4 tracks and a second row, with the gates
facing the channel. The 138 um and 48 um rppd resistors are drawn straight,
without bends or series segments, so their extracted values equal the schematic's.

Sizes
-----

Every size is the schematic's. Two devices have a finger width that is not on
the 5 nm grid, and both are drawn exactly by splitting the fingers:

- the unit sinks (6.5 um in six fingers) as four fingers of 1.085 um and two of 1.08 um
- Xamp and Xslc in bias_core (13.24 um in ten fingers) as eight fingers of 1.325 um and two of 1.32 um

The kit's PCell would otherwise truncate both to 6.48 um and 13.2 um.

Results
-------

From ``signoff run signoff/gm_core.toml`` (SIGNOFF PASS, 46 s with two cores
from a built GDS). The bench figures come from the
extracted layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gm1 transconductance, gm_us (40 to 60 uS)
     - 47.9
     - 41.6
     - 42.6
     - 55.6
   * - Unit output resistance, ro_kohm
     - 4555
     - 3114
     - 6646
     - 6010
   * - Unit output capacitance with its share of sensing and wiring, cout_ff
     - 6.6
     - 7.8
     - 6.2
     - 6.2
   * - eqp,eqn common mode (mV)
     - 374
     - 394
     - 418
     - 355

DRC finds no error and LVS matches 215 devices and 95 nets once parallel fingers
are merged and the dummies dropped. The block is 17,556 um2 and Magic puts
1,426 fF of wiring capacitance in it (``gm_core.wiring_fF``). The planted
fault ``tests/faults/gm_core_swapped_pair.patch`` contacts every unit pair ABAB
instead of ABBA, and LVS catches it. The second,
``tests/faults/gm_core_half_tail.patch``, draws every unit tail at one bias unit
instead of two, in the schematic and the layout alike. That core is still clean
in DRC and LVS, but the eqp,eqn common mode falls to 135 to 193 mV and unit gm
to 24.3 to 33.4 uS over the corners, which fails unit_gm.

The ``unit`` bench holds eqp,eqn through 1 F, so they sit at the operating
common mode that the core sets and are held at 1 MHz. gm_us is taken with
ap,an at 0.42 V. For ro_kohm and cout_ff, ap,an move to the eqp,eqn common mode
so that all 13 units share one operating point, and the deck subtracts twelve
diode-connected units from the admittance at eqp,eqn. What is left is 13 unit
outputs, the CMFB sense gates and the wiring, so cout_ff holds a thirteenth of
the last two. The deck's comments give the algebra.

Capacitance on eqp and eqn
--------------------------

Summing the capacitors of ``build/extracted/gm_core.spice`` (``signoff extract
signoff/gm_core.toml gm_core``) on each net gives the following. The schematic
had 5 fF of wire load on each of eqp and eqn in gm_core, plus 1 fF on each
unit output.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To inner nets of the units and the CMFB, ap, an
     - To the other side
     - To the units' pair wells
     - To supplies and bias
   * - eqp
     - 55.0
     - 21.8
     - 11.1
     - 8.7
     - 13.4
   * - eqn
     - 48.7
     - 12.1
     - 11.1
     - 11.7
     - 13.7

Both are still well above the 30 fF a side that the Cp budget gives the wiring,
and the 11.1 fF between eqp and eqn counts twice for a differential signal.
The folding nodes reach the pair on Metal2 from the cascode sources, so the
Metal3 output lines no longer run beside the folding lines. The inp line sits
beside outp and the inn line beside outn, so each input line runs beside its
own side's output. Most of what is left is fixed by the drawing of the devices.
The gate bars of the twelve gm2 pairs and the cascode drain strips of the 13
units hold about 31 fF on eqp and 26 fF on eqn. The Metal4 tracks add little,
because moving eqp and eqn to Metal5 changed the totals by less than 1 fF.
``doc/notes/gm_core_eq_coupling.rst`` has the figures of every draw.

In the chain
------------

``signoff/haber_lume.toml`` gives gm_core its layout, so ``eq_ac``, ``ber``,
``offset``, ``headroom``, ``startup`` and ``steps`` simulate the extracted core.
Although eqp and eqn carry more wiring than the budget, the extracted Cp is
about 10% below the schematic's, because the drawn devices share their
diffusions and the schematic's junction areas assume none. At code 0 the
extracted chain widens the bandwidth 9.57 times at tt against 9.33 times for
the schematic (``doc/trade.rst`` has every corner).
