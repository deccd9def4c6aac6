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

Every figure here comes from the schematic netlists with estimated wire
loads (gm_core is not drawn yet), through ``signoff sim`` with the rows and
benches of the sign-off configuration.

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

The figures below were made by ``make crossings CORES=2
CROSSING_BENCHES="eq_ac headroom loops startup" BER_CROSSING=`` (4 minutes
20 seconds on two cores).

Results
-------

Every binding row that was run holds at every crossing. The only miss is the
stretch row for tenfold equalization at code 0, which the sign-off corners miss
too. ``slicer`` and ``ber`` have not been run at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 14 10 40 18 12

   * - Crossing
     - Bench
     - Figures
     - Limit
     - Status
   * - ss_cold
     - eq_ac
     - bw_ratio 9.63x (code 0), 10.35x (code 7); peaking 0 dB at both;
       zero_error_pct 21.3 to 22.7% (worst at code 2)
     - at least 8x; at most 1 dB; at most 30%
     - met
   * - ss_cold
     - headroom
     - margin_mv 282.1 (ap,an), 179.7 (eqp,eqn), 68.6 (op,on)
     - at least 50 mV
     - met
   * - ss_cold
     - loops
     - phase_margin_deg 83.7, 79.1, 85.9 (eqp,eqn CMFB, gm2 array, post_amp
       CMFB at code 0); 93.2, 95.1, 86.0 (code 7)
     - at least 60 deg
     - met
   * - ss_cold
     - startup
     - settle_us 3.18, 3.22, 2.90 (bias, eqp,eqn, op,on after 1 us);
       3.75, 0, 0 (after 100 us)
     - at most 5 us
     - met
   * - ff_hot
     - eq_ac
     - bw_ratio 8.70x (code 0), 10.75x (code 7); peaking 0 dB at both;
       zero_error_pct 15.0 to 17.2% (worst at code 0)
     - at least 8x; at most 1 dB; at most 30%
     - met
   * - ff_hot
     - headroom
     - margin_mv 245.5 (ap,an), 306.0 (eqp,eqn), 221.5 (op,on)
     - at least 50 mV
     - met
   * - ff_hot
     - loops
     - phase_margin_deg 85.1, 81.0, 81.1 (code 0); 97.6, 92.6, 81.1 (code 7)
     - at least 60 deg
     - met
   * - ff_hot
     - startup
     - settle_us 1.88, 2.68, 2.18 (1 us ramp); 0.79, 0, 0 (100 us ramp)
     - at most 5 us
     - met
   * - ss_hot_fast_rc
     - eq_ac
     - bw_ratio 9.32x (code 0), 10.50x (code 7); peaking 0 dB at both;
       zero_error_pct 8.3 to 10.9% (worst at code 0)
     - at least 8x; at most 1 dB; at most 30%
     - met
   * - ss_hot_fast_rc
     - headroom
     - margin_mv 241.9 (ap,an), 158.3 (eqp,eqn), 79.3 (op,on)
     - at least 50 mV
     - met
   * - ss_hot_fast_rc
     - loops
     - phase_margin_deg 90.1, 79.0, 81.8 (code 0); 100.4, 94.0, 81.8 (code 7)
     - at least 60 deg
     - met
   * - ss_hot_fast_rc
     - startup
     - settle_us 2.36, 3.20, 2.66 (1 us ramp); 3.37, 0, 0 (100 us ramp)
     - at most 5 us
     - met
   * - ff_cold_slow_rc
     - eq_ac
     - bw_ratio 9.30x (code 0), 10.73x (code 7); peaking 0 dB at both;
       zero_error_pct 13.5 to 14.4% (worst at code 7)
     - at least 8x; at most 1 dB; at most 30%
     - met
   * - ff_cold_slow_rc
     - headroom
     - margin_mv 412.1 (ap,an), 338.6 (eqp,eqn), 199.7 (op,on)
     - at least 50 mV
     - met
   * - ff_cold_slow_rc
     - loops
     - phase_margin_deg 80.7, 80.5, 80.9 (code 0); 91.0, 92.6, 81.0 (code 7)
     - at least 60 deg
     - met
   * - ff_cold_slow_rc
     - startup
     - settle_us 2.75, 2.81, 2.24 (1 us ramp); 1.04, 0, 0 (100 us ramp)
     - at most 5 us
     - met
   * - every crossing
     - eq_ac
     - bw_ratio at code 0: 9.63x, 8.70x, 9.32x, 9.30x (in the order above)
     - stretch, at least 10x
     - missed
   * - every crossing
     - slicer
     - not run yet
     - delay at most 3 ns
     - open
   * - ff_hot
     - ber
     - not run yet
     - 0 errors, 127 bits right
     - open

A settling time of 0 means that the common mode was already inside its band
when the slow ramp reached 90% of the supply.

Reading the figures
-------------------

- ff_hot gives the lowest code-0 bandwidth of any corner so far, 8.70x against
  8.73x at ff_cold in the sign-off run, with the follower's 1/(gm + gmb) at
  98 ohm. The row keeps 8.8% over its limit.
- Best-case passives on slow transistors take the zero error down to 8 to
  11%, and worst-case passives on fast transistors leave it at 13 to 14%. The
  largest zero error of the crossings is at ss_cold (22.7%, code 2).
- The op,on headroom is the narrowest margin at the slow crossings (68.6 mV at
  ss_cold, 79.3 mV at ss_hot_fast_rc).
- No loop falls under 78.9 deg and no start-up takes longer than 3.75 us.

Not run yet
-----------

``slicer`` at the crossings and ``ber`` at ff_hot wait for the slicer's
output stage to change (the design review's slicer finding), because both
figures depend on that stage. They are in the target and run with a plain
``make crossings``. Until then the crossings are not closed, and
``crossings`` stays in ``signoff/pending``.
