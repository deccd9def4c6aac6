Calibration through the controller on transistors
=================================================

The ``cal_loop`` bench closes the calibration loop on the whole chain. The
controller's RTL runs inside the ngspice transient through d_cosim (Icarus),
drives cal, trim_sign and trim0..trim6 of the transistor chain and reads its
dout, exactly as it would on silicon. gm_core is its extracted layout and the
other blocks are schematics with estimated wire loads. The die is seed 14,
the worst of ``make yield`` (``doc/yield.rst``), whose untrimmed offset is
about -35 mV and which loses 32 of 127 bits before calibration at tt and
ff_cold. The row ``cal_loop`` asks for a residual of at most 2 trim steps at
every corner.

How the bench runs
------------------

``python3 -m haber_lume.cal_loop`` makes four runs on the same die:

- The sample header. signoff runs a nominal bench without mismatch, so when
  ``SIGNOFF_SEED`` is unset the bench rewrites the corner's header into that
  of sample 14: the MOS, resistor, capacitor and HBT libraries take their
  ``_mismatch`` sections and the seed option becomes 14. This is the header
  that signoff wrote for sample 14 in ``make yield`` (a test compares them
  line for line). A header with any other shape is refused. Under a sweep
  with samples (``SIGNOFF_SEED`` set) the header is used as given.
- A ``.noise`` run with cal high (``benches/cal_loop_noise.sp``), which sizes
  the noise source below.
- The transient (``benches/cal_loop.sp``). The chain starts from its
  operating point with ber's first bit (-50 mV) at the input and cal low, so
  the first point of op,on is the die's op_first_bit_mv. rst_n rises after 4
  bits, the input returns to zero difference at 6 bits and cal_req rises at
  10 bits. The run stops 451 bits after cal_req, 10 bits after the 441 that
  the calibration takes.
- A DC run (``benches/cal_loop_residual.sp``) with the trim that the
  controller left on its pins, cal low and the noise source at zero. It reads
  the residual trip point as ``trim_search.sp`` does, then the untrimmed
  offset and op_first_bit_mv, then the trip points at codes -16 and 16 for
  the step, as ``trim`` takes it.

The bench fails, and prints no figure, when done never rises, when fail
rises, when cal or busy stay high after done, when a trim pin does not hold a
logic level from one bit after done to the end, when the trim ends at full
scale, or when the residual trip point lies beyond +/-20 mV. cal_bits is the
time from cal_req's rising edge to done's, in bits, and the trim code is
read from the pins at the end.

The code is 0 at every corner. It is the code that ``ber`` picks for the
5 MHz channel in the ``make yield`` runs at tt and ff_cold, and it has the
widest bandwidth, so the most noise at op,on.

The same die in every run
-------------------------

Each run prints op_first_bit_mv, op,on with -50 mV at the input, untrimmed
and cal low: the ``.noise`` run from an operating point, the transient from
its first point, and the DC run from its sweep. The bench refuses the result
if the three differ by more than 0.001 mV, and they agreed within 0.0007 mV
in every run below. The figure also matches ``make yield``'s record of
sample 14 (``build/yield/record.txt``, -17.4713 mV at tt and -17.1416 mV at
ff_cold, offset with the same seed). In the transient the code buffers stand
ahead of the chain as in ``ber`` and the DC benches, because a mismatch
sample draws its devices in instance order.

The noise source
----------------

Devices make no noise in a transient, and the controller's votes only mean
something against the noise that silicon has. With cal high both follower
gates take inp, so a source at inp,inn would reach both sides and cancel. The
bench therefore writes a copy of ``circuits/haber_lume.spice`` at run time in
which cal_mux's gn output is renamed on the Xcal line alone and a source
joins it to the follower's gate. The copy refuses a top whose Xcal line is
missing or differs.

The source is straight lines between Gaussian samples 0.5 ns apart, drawn
by numpy from a fixed seed from cal_req on. Its two-sided spectrum is
sigma^2 dt sinc^4(f dt). The ``.noise`` run gives, with the source as its
input, the output density at op,on and the density referred to the source,
whose ratio is the gain ``|H(f)|`` from the source to op,on. sigma is chosen so
that

    integral from 1 kHz to 1 GHz of 2 sigma^2 dt sinc^4(f dt) \|H(f)\|^2 df

equals the square of the ``.noise`` run's own rms at op,on over the same
band (default solver, never KLU; the post_amp loads are checked for thermal
noise). As a check, the bench prints op,on's rms in the transient over bits
20 to 60 after cal rises, inside the controller's settling wait, with its
straight-line trend removed (``window_noise_mv``), and its ratio to
``noise_mv`` (``window_noise_ratio``), which the row ``cal_loop_noise`` holds
between 0.95 and 1.05. The window leaves out the band below a few MHz, and 40
bits of noise carry a few percent of sampling error.

The source is a B-source ``pwl``. A voltage source's PWL makes every point a
breakpoint, after which ngspice cuts the step tenfold, and that alone tripled
the run. The transient runs at reltol 1e-3 with a largest step of half the
points' spacing. With the step at the spacing itself, the integrator's points
fell between the source's corners and the ratio read 0.86 to 0.91 (note *The
calibration transient lost a tenth of its noise*); at half the spacing it
reads 0.97 to 1.00 (``doc/simulation_cost.rst``, cal_loop).

Figures
-------

``signoff sim signoff/haber_lume.toml cal_loop --corner tt,ss_hot,ff_cold -j 3``
on commit f49ab07, and ``--corner ss_cold,ff_hot -j 2`` on commit cc21fb9
(the same bench with ``window_noise_mv`` added), with gm_core extracted and
the other blocks as schematics. The machine was shared with other runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - op_first_bit_mv, every run of the die
     - -17.4713
     - -17.3089
     - -16.8841
     - -17.1416
     - -17.6339
   * - Untrimmed offset (mV)
     - -35.54
     - -37.00
     - -36.04
     - -34.69
     - -35.15
   * - noise_mv, op,on with cal high (mV rms)
     - 1.771
     - 1.985
     - 1.515
     - 1.569
     - 1.883
   * - input_noise_sigma_mv, the source's samples (mV)
     - 0.542
     - 0.602
     - 0.469
     - 0.485
     - 0.633
   * - window_noise_mv (mV rms)
     - 1.796
     - 1.974
     - 1.468
     - 1.506
     - 1.841
   * - cal_bits
     - 441.6
     - 441.6
     - 441.6
     - 441.6
     - 441.6
   * - trim_code
     - 32
     - 31
     - 27
     - 34
     - 34
   * - residual_mv
     - -0.030
     - -0.172
     - -0.355
     - 0.472
     - 0.462
   * - lsb_mv, this die's step
     - 1.180
     - 1.235
     - 1.512
     - 1.127
     - 1.083
   * - residual_lsb, at most 2
     - 0.025
     - 0.139
     - 0.235
     - 0.419
     - 0.427
   * - Transient analysis time (s)
     - 826
     - 732
     - 448
     - 949
     - 872
   * - Whole bench, CPU (s)
     - 871
     - 784
     - 495
     - 1000
     - 910

The step is taken at codes -16 and 16, as ``trim`` takes it. On this die
those codes put the trip point 20 to 60 mV from zero, where the chain's gain
has begun to fall, so the step reads larger than where the die is trimmed.
The same DC deck run by hand with codes 16 above and below the held trim, on
the same die (op_first_bit_mv within 0.0007 mV), gave 1.092, 1.169, 1.276,
1.012 and 1.040 mV in the order of the table, 4 to 18% less. residual_lsb
would then be 0.027, 0.147, 0.278, 0.466 and 0.445.

At tt and ff_cold the DC search of ``make yield`` found codes 32 and 33 on
the same die. With noise, the controller's fine step took 32 at tt and 34 at
ff_cold, half a step to the other side of the trip point. Both are within
half a step, which is what a fine step of 64 votes can resolve against about
1.5 steps of input noise.

Cost
----

Almost all of the bench's time is the transient. The points are dense where
the search sits near the trip point, from about 2 us to the end, because the
noise then toggles the slicer and each dout edge takes some twenty steps. The
fine step alone holds the chain at its trip point for 207 bits. In the
settling wait, with dout still, the noise's kinks hold the step near 0.2 ns.

Three changes were tried, each on the seed-14 die:

.. list-table::
   :header-rows: 1

   * - Change
     - Transient analysis time
     - Outcome
   * - Noise points 1 ns apart, reltol 1e-4
     - tt 764 s against 882 s
     - Same code; not taken, little gain
   * - reltol 1e-3, ngspice's default, for the transient only
     - tt 389 s against 882 s (``/tmp`` rerun of the tt run folder, then
       the five corners below)
     - Same code 32 at the same bit, op,on's first point within 1e-6 mV;
       taken, although the transient's op,on noise then reads 9 to 14% below
       the ``.noise`` run's
   * - Noise points 1 ns apart with reltol 1e-3
     - tt 337 s, ff_cold 429 s against 427 and 550 s
     - The transient's op,on noise fell to 1.25 and 1.08 mV against the
       ``.noise`` run's 1.77 and 1.57 mV, because the coarser source loses the
       band that the decision sees; not taken

With the transient at reltol 1e-3 (commit 9b13558, ``signoff sim
signoff/haber_lume.toml cal_loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j
5`` on a machine running eight simulations), the whole bench took 476 s at
tt, 447 s at ss_hot, 330 s at ss_cold, 604 s at ff_cold and 578 s at ff_hot,
41 CPU-minutes for the five corners, and gave the same codes and residuals
as the table above. That is still above the five minutes a corner planned
for it, and ``signoff/pending`` lists the overrun.

With the largest step at half the noise spacing and the repaired trim DAC
(note *trim_dac passed the supply into op,on at large codes*), the CI run on
commit 5f4c7ec gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - window_noise_ratio
     - 0.983
     - 0.992
     - 0.997
     - 0.974
     - 0.975
   * - trim_code
     - 32
     - 31
     - 28
     - 34
     - 34
   * - residual_lsb
     - 0.169
     - 0.305
     - 0.439
     - 0.194
     - 0.311
   * - cpu_s
     - 470
     - 429
     - 374
     - 591
     - 525

The residuals moved from the table above because the repaired DAC has other
devices, so the die's trim sources draw anew and its step is 0.5 to 0.9%
smaller, and ss_cold now lands on 28. The bench costs 39.8
CPU-minutes for the five corners, and CI fits within its 25 minutes with it.

More dies
---------

``make cal-loop`` runs the bench under ``sweeps/cal_loop.toml`` with
``CAL_SAMPLES`` fixed-seed samples (20 by default) at ``CAL_CORNERS`` (tt by
default), each with signoff's own sample header, and prints a table of seed,
offset, op_first_bit_mv, trim code, residual and cal_bits from
``build/cal_loop/record.txt``. It fails when a run or a figure is missing.
signoff also runs the nominal bench beside the samples, which is seed 14
again. At about 15 CPU-minutes a run, 20 samples take about five CPU-hours.

``make cal-loop CAL_SAMPLES=2 CORES=1`` on commit cc21fb9 gave, at tt:

.. list-table::
   :header-rows: 1

   * - Seed
     - Offset (mV)
     - op_first_bit_mv
     - trim_code
     - residual_mv
     - residual_lsb
     - cal_bits
     - Transient (s)
   * - 1
     - 1.23
     - -38.3667
     - -1
     - 0.148
     - 0.139
     - 441.6
     - 1157
   * - 14 (nominal run)
     - -35.54
     - -17.4713
     - 32
     - -0.030
     - 0.025
     - 441.6
     - 777

Seed 1 draws the die of ``make yield``'s sample 1 (-38.3667 mV) and lands on
the DC search's code and residual. Its transient is the dearest so far,
because a die near zero offset sits at its trip point, and the slicer toggles
on noise, from the first decision on.
