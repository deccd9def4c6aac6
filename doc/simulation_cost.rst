CI on commit 41d4181: 171 CPU-minutes, 24.5 minutes on 8 cores (the netlists of 5f4c7ec, which took 163 and 23.1, and of 7d8e041, 196 and 27.8)

Simulation cost
===============

CI runs every bench of both configurations at five corners on 8 cores, and
most of its time is the whole chain in ngspice. The plan holds it to 25
minutes. Its cost comes down by choosing each transient's step and tolerance
from a comparison of the bench's own figures at every corner, by reading trip
points on a coarse sweep before the fine grid, and by starting the longest
jobs first. No row, corner,
sample count, counted period or fault has left CI for it. Three runs of the
same netlists took 23.1 to 27.8 minutes, a spread wider than the margin to
the 25 minutes (the README's CPU table; ``signoff/pending``, ci_wall_time).
The tables below are from the run on 5f4c7ec.

A new setting is taken only if, at every corner:

- errors, bits right and latency are identical;
- the eye height moves by at most 0.5% and at most 0.2 mV;
- the eye and dout widths move by at most 0.01 UI;
- power moves by at most 0.5%, and Q by at most 2%;
- ``trim``'s found codes are identical, and its step, full scale and drift
  move by at most 1%;
- ``cal_loop``'s trim code is identical on the same noise samples, and its
  residual moves by at most 0.2 LSB;
- ``training``'s chosen code and trim are the same.

A setting that moves a figure further is not taken.

CPU by bench
------------

``time bash .ci/run`` on a clean clone of commit 5f4c7ec, with an empty HOME,
took 23 min 3 s of real time and 160.2 user plus 2.9 system CPU-minutes. On
commit 74dd046 it took 33.0 minutes and 203.3 CPU-minutes. Each bench's
minutes on one thread are the spans of its job folders added up
(``python3 -m haber_lume.run_cost build/signoff/haber_lume``). The before
column is the same measure from the CI run on commit 74dd046, where it was
recorded for the ten largest benches only. Faults count separately, because
signoff runs them after the rows. ``gm_core``'s configuration ran beside these
jobs and ended after 39 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Jobs
     - Minutes on one thread, before
     - Minutes on one thread, after
     - Longest job (min)
     - Started, ended (min into the run)
   * - ``cal_loop``
     - 5
     - 31
     - 42.4
     - 10.3
     - 6.5, 17.0
   * - ``ber``
     - 6
     - 56
     - 22.3
     - 4.2
     - 1.3, 5.5
   * - ``trim``
     - 35
     - 27
     - 18.6
     - 1.2
     - 14.9, 18.7
   * - ``steps``
     - 5
     - 12
     - 11.7
     - 2.5
     - 13.0, 16.9
   * - ``training``
     - 5
     - 11
     - 11.6
     - 2.7
     - 7.3, 14.2
   * - ``eq_ac``
     - 40
     - 12
     - 10.7
     - 0.4
     - 0.0, 1.5
   * - ``ctrl_flow``
     - 1
     - 6, on two threads
     - 6.5
     - 6.5
     - 6.5, 13.0
   * - ``model``
     - 5
     - 7
     - 6.4
     - 1.6
     - 5.5, 7.8
   * - ``startup``
     - 5
     - 9
     - 5.4
     - 1.1
     - 5.1, 6.5
   * - ``fault dead_startup``
     - 5
     - not recorded
     - 5.3
     - 1.1
     - 19.4, 22.6
   * - ``loops``
     - 5
     - not recorded
     - 4.0
     - 1.1
     - 4.3, 5.6
   * - ``offset``
     - 30
     - 6
     - 3.9
     - 0.2
     - 1.8, 3.8
   * - ``fault trim_sign_reversed``
     - 5
     - not recorded
     - 3.7
     - 1.2
     - 19.4, 21.2
   * - ``trim_dac``
     - 35
     - not recorded
     - 2.6
     - 0.1
     - 18.3, 18.9
   * - ``training_slow``
     - 1
     - not recorded
     - 2.0
     - 2.0
     - 12.5, 14.5
   * - ``psrr``
     - 5
     - not recorded
     - 1.8
     - 0.5
     - 18.8, 19.3
   * - ``headroom``
     - 5
     - not recorded
     - 1.4
     - 0.3
     - 3.8, 4.4
   * - ``fault gm1_uncrossed``
     - 10
     - not recorded
     - 1.1
     - 0.1
     - 19.4, 20.0
   * - ``slicer``
     - 5
     - not recorded
     - 0.7
     - 0.1
     - 1.4, 1.9
   * - ``fault ctrl_steady_low_locks``
     - 1
     - not recorded
     - 0.1
     - 0.1
     - 19.3, 19.4
   * - ``ctrl_tb``
     - 1
     - not recorded
     - 0.0
     - 0.0
     - 6.5, 6.5
   * - ``cal_mux``
     - 5
     - not recorded
     - 0.0
     - 0.0
     - 18.3, 18.3
   * - total
     - 220
     -
     - 162.3
     -
     -

The rows ended 19.3 minutes into the chain's configuration (``psrr``'s last
corner), with ``cal_loop``'s last corner ending at 17.0 minutes, and the faults
took the last 3.3 minutes, set by ``dead_startup``'s three rounds of
``startup``. ``cal_loop`` rose from 31 to 42.4 minutes,
because its largest step is now half its noise spacing and the repaired
trim DAC adds devices to the chain, and it costs 6.2 to 9.8 CPU-minutes a
corner (its own ``cpu_s``). ``ctrl_flow`` runs the controller's flow on two
threads.

How the runs are scheduled
--------------------------

signoff starts its jobs on eight threads in the order of the rows, bench by
bench and corner by corner, and the faults only after every row has run. The
locked rows come first, in the order of the locked file, and the project's own
rows follow in the order of ``signoff/haber_lume.toml``. This was seen on a
scratch configuration of command benches that print their start time: with 14
benches and 8 threads the first 8 rows started together and the next 6 when
those ended, reversing the rows reversed the start order, and a planted fault
started after the last row had ended. In CI each of the four planted faults
then runs its corners two at a time, so the fault with the longest bench sets
the end of the run. ``cal_loop`` and ``training``, the
longest of the project's own jobs, therefore stand first among its rows. The
two configurations also run at once (``make test``), because ``gm_core``'s
short jobs held up the chain's long ones while they ran first.

ber
---

``ber`` ran at ``.tran 50p`` with reltol 1e-4, which forces about 55,000
points over its 2.7 us however quiet the chain is between edges. It now runs
with a largest step of 200 ps and reltol 1e-3 for the transient alone. That
still gives ten points a cycle up to 500 MHz, so the post_amp's and the
slicer's ringing is resolved. The settling before the counted period is still
one whole PRBS7 period. A shorter lead-in was not tried, because the
transient at 200 ps is no longer the larger part of a corner's run.

The comparison below is from ``signoff sim signoff/haber_lume.toml ber``
(``--at bitrate=100e6``) at each corner, with 50 ps and 1e-4 on commit
74dd046 and 200 ps and 1e-3 on commit 4dac628, extracted gm_core and the other
blocks as schematics. Both runs shared the machine with other jobs, so CPU is
each transient's user plus system time, read from the process.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Latency (bits)
     - Eye (mV)
     - Eye width (UI)
     - dout width (UI)
     - Power (mW)
     - Q
     - Transient CPU (s)
   * - tt
     - 0, 0
     - 0, 0
     - 62.065, 62.119
     - 0.983, 0.983
     - 0.975, 0.976
     - 2.0152, 2.0152
     - 17.392, 17.407
     - 613, 200
   * - ss_hot
     - 0, 0
     - 1, 1
     - 63.340, 63.393
     - 0.924, 0.924
     - 0.905, 0.906
     - 2.0630, 2.0630
     - 15.880, 15.893
     - 598, 194
   * - ss_cold
     - 0, 0
     - 1, 1
     - 65.165, 65.215
     - 0.922, 0.922
     - 0.905, 0.906
     - 1.1891, 1.1891
     - 21.247, 21.264
     - 604, 202
   * - ff_cold
     - 0, 0
     - 0, 0
     - 45.144, 45.189
     - 0.918, 0.918
     - 0.910, 0.909
     - 2.0899, 2.0899
     - 14.248, 14.262
     - 628, 206
   * - ff_hot
     - 0, 0
     - 0, 0
     - 43.993, 44.040
     - 0.934, 0.934
     - 0.922, 0.923
     - 2.8558, 2.8558
     - 11.758, 11.771
     - 586, 184
   * - tt, 200 Mb/s
     - 0, 0
     - 1, 1
     - 35.878, 35.787
     - 0.845, 0.845
     - 0.819, 0.821
     - 2.0266, 2.0266
     - 10.054, 10.028
     - 380, 127
   * - tt, input_offset 30 mV
     - 0, 0
     - 1, 1
     - 63.956, 63.986
     - 0.532, 0.533
     - 0.479, 0.481
     - 1.9973, 1.9973
     - 17.922, 17.930
     -
   * - tt, input_offset 33 mV
     - 32, 32
     - 0, 0
     - 66.282, 66.115
     - 0.468, 0.469
     - 0.475, 0.474
     - 1.9957, 1.9958
     - 18.574, 18.527
     -

Each pair is before, after. The eye moves by at most 0.054 mV (0.09%) at
100 Mb/s, 0.091 mV (0.25%) at 200 Mb/s and 0.167 mV (0.25%) in the failing
offset case. The widths move by at most 0.002 UI and Q by at most 0.26%, and
errors, bits right, latency, op_first_bit_mv and power are identical. The
transient costs a third of its time. Every bits-right count is 127 where the
errors are 0.

The marginal cases carry a static offset at the source. At 30 mV, the last
error-free step of ``make yield``'s margin runs, the op,on eye keeps 9.3 mV on
its narrow side at the sampling point and dout keeps 0.48 UI. At 33 mV dout
loses 32 bits while op,on still keeps 8.2 mV, so the bits are lost in the
slicer's timing and not at its threshold. Steps between 30 and 33 mV, where
the op,on margin would be nearer 5 mV, were not run. Both cases lose the same
bits before and after.

A 200 ps step was also run at 200 Mb/s at the other four corners after the
change (0 errors at each, eye 33.65 to 35.79 mV), but not before it.

cal_loop
--------

``cal_loop`` keeps its noise points 0.5 ns apart and its transient at reltol
1e-3. At 1e-3 with the largest step equal to the spacing, the integrator's
points fall between the noise source's corners, and op,on's rms over the
controller's settling wait (``window_noise_mv``) read 9 to 14% below the
bench's own ``.noise`` figure (``noise_mv``). The largest step is now half the
spacing, which brings the ratio within 3% at every corner. Scaling the source
by the measured ratio was the other way out, and was run at tt and ff_hot for
the record.

The runs below are ``signoff sim signoff/haber_lume.toml cal_loop`` on the
seed-14 die (extracted gm_core, the other blocks as schematics), on commit
74dd046 for the old step and on the scratch variants of commit 4dac628 for the
others. CPU is the bench's own ``cpu_s`` (user plus system of all its runs) on
a shared machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setting
     - window_noise_mv / noise_mv
     - Ratio
     - Trim code
     - Residual (LSB)
     - CPU (s)
   * - tt
     - 0.5 ns, 1e-3 (before)
     - 1.5749 / 1.7712
     - 0.889
     - 32
     - 0.025
     - 462
   * - tt
     - 0.25 ns, 1e-3 (taken)
     - 1.7402 / 1.7712
     - 0.982
     - 32
     - 0.025
     - 527
   * - tt
     - 0.5 ns, 1e-3, source x 1.13
     - 1.7837 / 1.7712
     - 1.007
     - 32
     - 0.025
     - 493
   * - ss_hot
     - 0.5 ns, 1e-3 (before)
     - 1.7902 / 1.9846
     - 0.902
     - 31
     - 0.139
     - 432
   * - ss_hot
     - 0.25 ns, 1e-3 (taken)
     - 1.9675 / 1.9846
     - 0.991
     - 31
     - 0.139
     - 420
   * - ss_cold
     - 0.5 ns, 1e-3 (before)
     - 1.3789 / 1.5146
     - 0.910
     - 27
     - 0.235
     - 320
   * - ss_cold
     - 0.25 ns, 1e-3 (taken)
     - 1.5090 / 1.5146
     - 0.996
     - 27
     - 0.235
     - 365
   * - ff_cold
     - 0.5 ns, 1e-3 (before)
     - 1.3558 / 1.5691
     - 0.864
     - 34
     - 0.419
     - 569
   * - ff_cold
     - 0.25 ns, 1e-3 (taken)
     - 1.5276 / 1.5691
     - 0.974
     - 34
     - 0.419
     - 586
   * - ff_cold
     - 0.5 ns, 1e-4 (reference)
     - 1.5106 / 1.5691
     - 0.963
     - 34
     - 0.419
     - 981
   * - ff_hot
     - 0.5 ns, 1e-3 (before)
     - 1.6361 / 1.8830
     - 0.869
     - 34
     - 0.427
     - 534
   * - ff_hot
     - 0.25 ns, 1e-3 (taken)
     - 1.8345 / 1.8830
     - 0.974
     - 33
     - 0.536
     - 543
   * - ff_hot
     - 0.5 ns, 1e-3, source x 1.13
     - 1.8484 / 1.8830
     - 0.982
     - 33
     - 0.536
     - 473
   * - ff_hot
     - 0.5 ns, 1e-4 (reference)
     - 1.8455 / 1.8830
     - 0.980
     - 34
     - 0.427
     - 969

Every setting ends calibration at 441.6 bits. The half step keeps the code at
four corners and costs 0 to 14% more. At ff_hot it lands one step lower, on
33, where the die's trip point lies nearly midway between two codes (+0.46 mV
at 34 and -0.58 mV at 33). The residual then moves from 0.427 to 0.536 LSB,
within the rule's 0.2 LSB, but the code is not identical. The scaled
source lands on 33 there too, while reltol 1e-4 keeps 34 at twice the CPU
(969 against 534 s). No setting within the budget met both the 5% noise bar
and the identical code at ff_hot, so we took the half step, which removes the
cause of the lost noise instead of scaling it back, and list the ff_hot code
in ``signoff/pending``. The project row ``cal_loop_noise`` now holds the ratio
between 0.95 and 1.05 at every corner.

training and model
------------------

Both run the Verilog-A model, whose parameters come from short runs of the
transistor chain at the same corner, so most of their time is those runs, not
the model's transient. ``training``'s transient of 170 us runs at
``tbit/20`` (0.5 ns) and reltol 1e-3. At ``tbit/10`` the chosen code stayed
the same at every corner, but the trim moved from 35 to 36 at ff_cold and from
29 to 28 at ss_cold, so 1 ns was not taken.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, 0.5 ns and 1 ns
     - Trim, 0.5 ns and 1 ns
     - errors_after
     - eye_shortfall_lsb
     - Training transient (s, elapsed)
   * - tt
     - 0, 0
     - 33, 33
     - 0, 0
     - 0, 0
     - 71.6, 67.9
   * - ss_hot
     - 0, 0
     - 32, 32
     - 0, 0
     - 0, 0
     - 86.5, 75.0
   * - ss_cold
     - 0, 0
     - 29, 28
     - 0, 0
     - 0, 0
     - 60.0, 57.8
   * - ff_cold
     - 1, 1
     - 35, 36
     - 0, 0
     - 0, 0
     - 62.5, 45.7
   * - ff_hot
     - 1, 1
     - 34, 34
     - 0, 0
     - 0, 0
     - 55.2, 63.9

The whole ``training`` job took 114 to 168 CPU-seconds a corner, of which the
training transient is about 21 s. ``model``'s only transient is the 6 ns
full-level flip of its decision run, at 20 ps, which keeps the slicer's delay
resolved; it was not changed. ``model`` at every corner gave the same figures
on commits 74dd046 and 4dac628 to the last printed digit (bw_error_pct 0.531,
0.036, 0.024, 1.140 and 1.428%), so the change to ``eq_ac``'s deck below
reaches it unchanged.

DC and AC benches
-----------------

An operating point of the whole chain costs about 2.4 CPU-seconds, because
Newton's method from the initial guess never converges on this chain and
ngspice then steps gmin, some 500 iterations. Every ``ac`` and ``noise``
analysis solves its own operating point, so an ``op`` before them is repeated
work.

- ``eq_ac``'s deck ran an ``op`` before its two ``ac`` analyses and now runs
  none. Its runs at tt and ff_cold, codes 0 and 7, printed the same figures
  to the last digit before and after, at 59 against 78 CPU-seconds for the
  eight runs. The deck also serves ``ber``'s zero fits and ``model``.
- ``offset`` takes its trip point on a 5 mV pass, then on the 0.2 mV grid of
  the old sweep over that interval and two points either side, so the crossing
  is interpolated between the same two grid points. Over its 30 samples at tt
  the offset moved by at most 1e-6 mV and op_first_bit_mv by 1e-4 mV, and the
  sigma stayed 14.6868 mV, in 208 against 420 CPU-seconds.
- ``trim`` reads its trip points the same way, takes the chain's gain from
  code 0's pass, and reads the residual on +/-2.4 mV of its grid first. Its
  decks skip the direct Newton attempt (``.option noopiter``), which always
  failed and cost 100 iterations an operating point. The 30 samples at tt
  found the same code on every sample, offset_mv, op_first_bit_mv and
  residual_mv moved by at most 1e-4 mV, and cal_residual stayed 0.6735 mV.
  The nominal runs kept lsb_mv, range_mv, step_drift_pct and both noise
  figures to the last printed digit at every corner. The 30 samples and the
  tt nominal run took 13.1 against 21.1 CPU-minutes, and the five nominal
  runs 3.8 against 7.2.
- ``cal_loop``'s residual deck was tried with the same coarse pass and was
  not changed, because each fine window's first operating point cost what its
  saved points did (26 to 42 against 28 to 36 CPU-seconds a corner).
- ``headroom`` and ``trim`` have no transient.

startup
-------

``startup`` compares the ramped chain with a copy of the chain whose core has
no start-up circuit, held at its operating point by a nodeset. Both sat in one
deck, so the reference was solved at every time step of both ramps although
only its first point was read. It is now solved once by
``benches/startup_reference.sp``, and the ``startup`` driver passes its bias
current, common modes and trim reference to the ramp deck as parameters. The
ramps keep their steps (5 ns and 50 ns). Every settling time of both ramps
at every corner moved by at most 1.3 ns (ss_cold, bias current after the
100 us ramp: 3.63808 to 3.63683 us), and each corner took 65 to 78
CPU-seconds against about 134 a job in the CI run on commit 43a0bb1. The
planted fault ``dead_startup`` reruns this bench at every corner after the
rows, so the change also shortens the end of CI.

A quantity that never enters its band now prints the time from 90% of the
supply to the end of the run (20.1 us after the 1 us ramp, 30 us after the
100 us ramp) as its settling time, which fails the row. The deck bench left
such a run without a figure, which signoff counts as a failed row, while a
command bench that stops counts as a check that could not run, and the fault
would then not have been seen to turn its row from pass to fail. Under
``dead_startup`` the row now reads 20.1 us at tt and 30 us at ss_cold.

Kept as they were
-----------------

``steps`` and ``startup`` keep their steps, because their rows look for
ringing and settling: a step chosen on today's well-damped chain would read a
true 12% overshoot as about 8% at 1 ns. The slicer's 50 ns transient at 10 ps
and ``model``'s 6 ns flip are short.

Records outside CI
------------------

``make yield``, ``make crossings``, ``make cal-loop`` and ``make
training-map`` run the same decks. ``make cal-loop CAL_SAMPLES=2 CORES=2`` was
run once after the change, on commit ed968fa (the half step, the DAC before
its repair). Seed 1 landed on code -1 with a residual of 0.139 LSB, as in its
earlier record, and seed 2 on code 25 with 0.324 LSB, at 464 and 380
CPU-seconds. ``signoff sim sweeps/yield.toml trim_drift --corner tt --samples
2``, a part of ``make yield``, also ran on the new trim decks and gave the old
deck's codes and residuals on both dies at 39 instead of 66 s a sample. The
other records were not rerun.
