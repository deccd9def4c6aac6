Crossings of the corners
========================

The five sign-off corners put process, supply, temperature and the passives
at their ends together: slow with cold or hot on 1.14 V and worst-case rppd
and cap_cmim, fast with cold on 1.32 V or hot on 1.14 V and best-case
passives. The specification's ranges also allow the other pairings, and the
design leans on several of them. The bias tracks rppd, the zero moves with
the RC product of rppd and cap_cmim, and the gm units' input common mode is
tightest on a low supply. We therefore run each block's shortest bench once
at the crossings below, outside CI, before the corners count as closed.

Every figure here comes through ``signoff sim`` with the rows and benches of
the sign-off configuration, so gm_core is its extracted layout and the other
blocks are schematics with estimated wire loads. ``headroom``, ``loops`` and
the reference of ``startup`` rebuild parts of gm_core from its schematic
subcircuits, as they do in the sign-off run.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply (V)
     - Temperature (C)
     - rppd, cap_cmim
     - Why
   * - ss_cold
     - ss
     - 1.14
     - -40
     - wcs
     - Slow and cold. A sign-off corner, so CI runs it.
   * - ff_hot
     - ff
     - 1.14
     - 105
     - bcs
     - Fast and hot at low supply. A sign-off corner since the first run
       of these crossings found the post_amp's smallest eye there.
   * - ss_hot_fast_rc
     - ss
     - 1.14
     - 105
     - bcs
     - Slow transistors against fast passives
   * - ff_cold_slow_rc
     - ff
     - 1.32
     - -40
     - wcs
     - Fast transistors against slow passives

hbt follows the MOS corner and has no device in the design. Every crossing
sets ``vcm_in`` = 0.9 V, as the sign-off corners do. The crossings are the
extra corners of ``sweeps/crossings.toml``, which includes the sign-off
configuration and adds nothing else. It lives outside ``signoff/`` so that CI,
which runs every configuration there, never picks it up.

Running it
----------

::

    make crossings

runs ``signoff sim sweeps/crossings.toml BENCH --corner
ss_hot_fast_rc,ff_cold_slow_rc -j 4`` for ``eq_ac``, ``headroom``, ``loops``,
``startup`` and ``slicer``, then ``ber`` at 100 Mb/s at both crossings
(``BER_CROSSING``). ss_cold and ff_hot are sign-off corners, so CI covers
them. What each run printed is kept in ``build/crossings/BENCH.txt`` and its
decks and logs under ``build/crossings/BENCH/``. ``eq_ac`` runs codes 0 to 7,
``headroom`` prints the post_amp's and the bias mirrors' margins
(``amp_margin_mv``) beside the input ranges, and ``ber`` prints the noise and
Q. The target exits with an error when any row is missed or any run fails,
and writes every record first.

The figures below are from ``make crossings CORES=3`` on commit 605ffb5 (gm_core
extracted, the other blocks schematics).

Results
-------

Every row of the specification holds at both crossings. The project row
``amp_headroom`` is missed at ss_hot_fast_rc by the slicer's two tails, and
the stretch row for tenfold equalization is missed as at the sign-off
corners.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Crossing
     - Code-0, code-7 ratio (at least 8x)
     - Worst zero error (at most 30%)
     - Least input headroom (at least 50 mV)
     - Least amp margin (project, at least 50 mV)
     - Least phase margin (at least 60 deg)
     - Slowest start-up (at most 5 us)
     - Slicer delays, rise and fall (at most 3 ns)
   * - ss_hot_fast_rc
     - 9.92, 10.58
     - 11.3% (code 0)
     - 158.3 mV (op,on)
     - 21.6 mV (slicer XMPT2)
     - 78.6 deg
     - 3.22 us
     - 1.41, 1.77 ns
   * - ff_cold_slow_rc
     - 9.66, 10.80
     - 14.4% (code 7)
     - 131.1 mV (op,on)
     - 65.1 mV (bias_gen mirror)
     - 77.9 deg
     - 2.75 us
     - 1.41, 1.42 ns

Peaking is 0 dB at codes 0 and 7 at both crossings. The post_amp's pair and
cascodes keep 110 and 104 mV above Vdsat at ss_hot_fast_rc and 154 and
138 mV at ff_cold_slow_rc, and its tail 52 and 398 mV.

``ber`` at 100 Mb/s through the 5 MHz channel:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Errors
     - Eye at op,on (mV)
     - Noise at op,on (mV rms)
     - Input-referred noise (mV rms)
     - Q
     - Supply power (mW)
   * - ss_hot_fast_rc
     - 0
     - 0 of 127
     - 52.2
     - 1.99
     - 2.67
     - 13.1
     - 2.57
   * - ff_cold_slow_rc
     - 0
     - 0 of 127
     - 66.2
     - 1.56
     - 1.90
     - 21.2
     - 1.63

Reading the figures
-------------------

- At ss_hot_fast_rc the slicer's tails sit in weak inversion at their Vdsat
  floor while op,on and the preamp's outputs sit highest, so they keep 21.6
  and 44.5 mV. The slicer still meets its delay there, and the chain receives
  with Q = 13.1. Two attempts to mend it cost more elsewhere, and the item
  stands in ``signoff/pending`` (``slicer_tails_ss_hot_fast_rc``).
- The ss_hot_fast_rc crossing draws 2.57 mW, because fast rppd raises the
  constant-gm bias current at slow, hot transistors. The specification sets
  power at the typical corner only.
- Worst-case passives on fast transistors give the lowest code-0 ratio of the
  crossings (9.66x), still above the 9.1x of ff_cold.

Before ff_hot became a sign-off corner, the first run of these crossings gave
8.90x and a 31.2 mV eye at op,on there, with the post_amp's pair
and cascode in triode. The repair is in *post_amp's stack left saturation at
the fast and hot corner*.

A failure met on the way
------------------------

The first run of ``headroom``, ``loops`` and ``startup`` with the drawn core
stopped with "unknown subckt" at every crossing. These benches rebuild parts
of gm_core from ``gm_unit``, ``gm_cmfb`` and ``bias_gen``, which used to reach
them inside the schematic of gm_core. The extracted gm_core is flat and holds
none of them. ``gm_cmfb`` now has its own file, and the three benches include
the schematic subcircuits themselves and print which netlist each part uses.
