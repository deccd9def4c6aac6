Crossings of the corners
========================

The four sign-off corners put process, supply, temperature and the passives
at their ends together in the usual way: slow with cold or hot on 1.14 V and
worst-case rppd and cap_cmim, fast with cold on 1.32 V and best-case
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
     - Slow and cold. This is also a sign-off corner, so CI runs it as well.
   * - ff_hot
     - ff
     - 1.14
     - 105
     - bcs
     - Fast and hot at low supply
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
ss_cold,ff_hot,ss_hot_fast_rc,ff_cold_slow_rc -j 4`` for ``eq_ac``,
``headroom``, ``loops``, ``startup`` and ``slicer``, then ``ber`` once at
100 Mb/s at ``BER_CROSSING`` (ff_hot, which has the lowest code-0 bandwidth of
all crossings and corners). What each run printed is kept in
``build/crossings/BENCH.txt`` and its decks and logs under
``build/crossings/BENCH/``. ``eq_ac`` runs every code that a row asks for, so
codes 0 to 7. The target exits with an error when any row is missed or any
run fails, and writes every record first.

The figures below were made by ``make crossings`` with ``CORES=2`` (eq_ac,
slicer and ber at ff_hot), then ``make crossings CROSSING_BENCHES="headroom
loops startup" BER_CROSSING= CORES=2`` for the three benches whose first run
could not find the schematic subcircuits of the drawn core (see below).

Results
-------

Every binding row holds at every crossing. The only miss is the stretch row
for tenfold equalization at code 0, which the sign-off corners miss too.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Crossing
     - Code-0, code-7 ratio (at least 8x)
     - Worst zero error (at most 30%)
     - Least headroom (at least 50 mV)
     - Least phase margin (at least 60 deg)
     - Slowest start-up (at most 5 us)
     - Slicer delays, rise and fall (at most 3 ns)
   * - ss_cold
     - 9.94, 10.39
     - 22.6% (code 2)
     - 68.6 mV (op,on)
     - 79.4 deg
     - 3.63 us
     - 1.17, 1.40 ns
   * - ff_hot
     - 8.90, 10.78
     - 17.6% (code 0)
     - 221.6 mV (op,on)
     - 81.1 deg
     - 2.54 us
     - 1.24, 1.26 ns
   * - ss_hot_fast_rc
     - 9.61, 10.53
     - 11.2% (code 0)
     - 79.3 mV (op,on)
     - 79.3 deg
     - 3.31 us
     - 1.24, 1.57 ns
   * - ff_cold_slow_rc
     - 9.58, 10.77
     - 14.4% (code 7)
     - 199.7 mV (op,on)
     - 80.7 deg
     - 2.75 us
     - 1.12, 1.13 ns

Peaking is 0 dB at codes 0 and 7 at every crossing. The slicer's ``out``
reaches 0.06 to 0.19 V and 0.93 to 1.27 V at 10 mV overdrive, and dout
reaches both rails within 0.2 mV.

``ber`` ran once at ff_hot, the crossing with the lowest code-0 bandwidth. It
picked code 0 (zero at 5.88 MHz) and received the counted PRBS7 period with 0
errors and 127 bits right. The eye at op,on was 31.2 mV high and 0.93 UI wide,
dout was 0.92 UI wide, and the transient took 452 s of ngspice analysis time.
The supply power there read 2.803 mW. The specification sets power at the
typical corner only, so this is not a miss, but it shows that the fast, hot
corner carries about 40% more current than tt.

Reading the figures
-------------------

- ff_hot gives the lowest code-0 bandwidth of any corner, 8.90x, and the
  smallest eye at op,on. The follower's 1/(gm + gmb) is 98 ohm there, so the
  ratio is lost to Cp, which is largest with fast devices and best-case
  cap_cmim.
- Best-case passives on slow transistors take the zero error down to 8 to
  11%, and worst-case passives on fast transistors leave it at 13 to 14%. The
  largest zero error of the crossings is at ss_cold (22.6%, code 2).
- The op,on headroom is the narrowest margin at the slow crossings (68.6 mV at
  ss_cold, 79.3 mV at ss_hot_fast_rc).

A failure met on the way
------------------------

The first run of ``headroom``, ``loops`` and ``startup`` with the drawn core
stopped with "unknown subckt" at every crossing. These benches rebuild parts
of gm_core from ``gm_unit``, ``gm_cmfb`` and ``bias_gen``, which used to reach
them inside the schematic of gm_core. The extracted gm_core is flat and holds
none of them. ``gm_cmfb`` now has its own file, and the three benches include
the schematic subcircuits themselves and print which netlist each part uses.
