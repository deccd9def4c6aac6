Schematic edits that no longer reach the drawn core
===================================================

Once gm_core got its layout key in ``signoff/haber_lume.toml``, every bench
that lists gm_core simulates the flat netlist that Magic extracts from the
GDS. Two things still leaned on the schematic of gm_core and broke:

- ``headroom``, ``loops`` and the reference of ``startup`` rebuild parts of
  the core from ``gm_unit``, ``gm_cmfb`` and ``bias_gen``, which used to come
  in with the schematic of gm_core. The extracted gm_core holds none of them,
  so the first crossing runs on the drawn core stopped with "unknown subckt"
  (``make crossings``).
- The planted faults ``dead_startup`` and ``gm1_uncrossed`` patched only
  ``circuits/bias_gen.spice`` and ``circuits/gm_core.spice``. The chain
  would have simulated the unpatched layout, so neither fault could have
  moved its row.

Fix: ``gm_cmfb`` has its own file, and the three benches include the
schematic subcircuits they rebuild and print which netlist each part uses.
Each fault now patches the layout script in the same way as the schematic,
and its ``build = "make layout"`` redraws the core in the fault's copy. On a
copy of the tree with each patch applied and the layout rebuilt, ``signoff
sim signoff/haber_lume.toml startup --corner tt`` gave no settling figure and
``eq_ac --corner tt --at code=0`` no bandwidth figure, and the ``signoff run``
of ``.ci/run`` catches both faults.
