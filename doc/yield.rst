Offset against the signal: bit errors under mismatch
====================================================

The chain's input-referred offset sigma is 13.0 mV over 30 fixed-seed
mismatch samples at tt on the drawn core, within the specification's 18 mV
(``offset_sigma`` in the ``signoff run signoff/haber_lume.toml`` of
``.ci/run``; the schematic gave 17.0 mV on the same seeds). One bit is only
+/-50 mV at the input, and the eye at op,on suggested that it closes for an
input offset near 39 mV at tt and 29 mV at ff_cold. No row holds this figure,
so we measure it outside CI with ``make yield``.

Every figure in this note comes through ``signoff sim`` with gm_core as its
extracted layout and the other blocks as schematics with estimated wire
loads.

The calibrated mode came later (``doc/calibrated_mode.rst``). Its record, in
the next section, was made on the present design and supersedes the older
figures where they differ. The sections after it keep the record made before
the post_amp's headroom repairs and before cal_mux and trim_dac were added.

Calibrated mode
---------------

``make yield`` now also runs the bench ``ber_cal`` on the same 20 seeds at tt
and ff_cold. For each die it runs the calibration search of ``trim`` first
(``benches/trim_search.sp``) and then the ``ber`` transient with the code that
the search found. The two runs draw the same die, which the record checks.
The search prints op,on with the first bit at the input untrimmed, which must
equal ``offset``'s figure for the same seed, and with its trim, which must
equal the first point of the ``ber`` transient. Both pairs agreed within
0.0001 mV for all 40 samples. The bench ``trim_drift`` calibrates the 20 tt
seeds at 27 C and then reads the residual again at -40 and 105 C in the same
ngspice run, with the trim left as it was.

The runs were made with the command lines of the target, with the machine
shared with a ``.ci/run``. Under that load 12 of the 40 uncalibrated ``ber``
runs (tt samples 11 to 20, ff_cold samples 1 and 2) passed signoff's
20-minute time-out and printed nothing. They were rerun one by one in their
own run folders, with the header, cells and environment that signoff had
given them, by ``python3 -m haber_lume.ber``. The ``ber_cal`` runs at ff_cold
came from a second ``signoff sim`` started with ``--corner ff_cold``, whose
run folders were copied beside the tt ones before ``python3 -m
haber_lume.yield_record build/yield --corners tt,ff_cold --samples 20
--input-offsets= --reference-sigma-mv 14.69 --drift-corner tt`` wrote the
record. The static offset steps were not run this time (``INPUT_OFFSETS``
empty).

Every figure here is from ``signoff sim``, gm_core as its extracted layout
and the other blocks as schematics.

The calibrated column uses the DC trim search, not the controller, and the
record's second line says so. The controller calibrating the transistor chain
through d_cosim (``cal_loop``, *Calibration through the controller on
transistors*) costs 5.5 to 10 CPU-minutes a die with its seeded noise, which
is about 6 CPU-hours for the 40 dies of both corners, and a calibrated ``ber``
run adds as much again. Where it was run on the same dies it lands on the
search's code or one step beside it: seed 14 took code 32 at tt and 34 at
ff_cold against the search's 32 and 33, and seed 1 took -1 with the same
residual as the search (``make cal-loop`` at tt). A die that receives with
the search's code also receives one step away, since a step moves the
trip point by about 1.1 mV while the eye of seed 14 at ff_cold is 48.6 mV at
op,on, but that is inferred and not run.

.. list-table:: Errors before and after calibration, 20 seeds a corner
   :header-rows: 1

   * - Figure
     - tt
     - ff_cold
   * - Samples with errors before calibration
     - 1 of 20 (seed 14)
     - 2 of 20 (seeds 2 and 14)
   * - Samples with errors after calibration
     - 0 of 20
     - 0 of 20
   * - Offset sigma of the 20 samples, untrimmed (mV)
     - 15.19
     - 15.39
   * - Trim codes found
     - -22 to 32
     - -23 to 33
   * - Residual after calibration, sigma (mV)
     - 0.675
     - 0.604
   * - Largest residual (mV)
     - 1.041
     - 1.043

Seed 14 fails untrimmed at both corners and seed 2 at ff_cold. At ff_cold seed 14 its offset is -34.7 mV,
it loses 32 of 127 bits, and with trim code 33 it receives all 127 with a
48.6 mV eye at op,on. Calibration costs the other measured dies at most 2.1 mV
of eye (seed 7 at tt, 62.5 to 60.4 mV), because a trim current into one output
moves the post_amp's operating point. The residual is quantization only,
since devices are silent in a DC run. ``trim`` estimates what noise adds to a
search that votes 16 dout samples a decision, 0.60 to 0.83 mV over the
corners.

.. list-table:: Residual after calibration at 27 C, same trim, 20 seeds at tt
   :header-rows: 1

   * - Temperature
     - Sigma (mV)
     - Largest (mV)
   * - 27 C
     - 0.675
     - 1.041
   * - -40 C
     - 2.898
     - 4.743
   * - 105 C
     - 2.987
     - 5.433

The drift is mostly the chain's own offset moving with temperature, not the
trim's step. The step moves 3.9% over the range (``trim_tempco``), which is at
most 1.3 mV for the largest code here (seed 14, code 32), and seed 14's
residual moved by only 1.7 and 0.2 mV. Seed 8, with code 7, moved by 5.0 and
5.0 mV. Taken linearly between the two ends, the worst seed drifts about
0.07 mV/K, so a recalibration after roughly 15 C of temperature change keeps
the residual near 1 mV. We have not run temperatures between the ends, and
the untrimmed offset itself was not read at -40 and 105 C, so the split
between the chain's drift and the trim's is inferred from the step's tempco.

What the record holds
---------------------

- ``ber`` at tt and ff_cold, 100 Mb/s, under ``SAMPLES`` fixed-seed mismatch
  samples each (20 by default), with the errors, the bits right and the eye at
  op,on of every sample.
- ``offset`` with the same samples, so that every ``ber`` sample stands beside
  its own input-referred offset, and ``offset`` without mismatch for the
  nominal trip point.
- ``ber`` on the nominal chain with a static differential offset added at the
  source, stepped over ``INPUT_OFFSETS`` (20 to 35 mV in 5 mV steps, both
  signs), for the largest offset that is received without error.
- The share of dies that a Gaussian offset puts beyond that range, for the
  13.0 mV sigma of the sign-off run and for the sigma of the record's own
  samples at each corner.

``make yield`` runs ``signoff sim sweeps/yield.toml`` for each part, keeps
what it printed in ``build/yield/*.txt`` and writes the tables to
``build/yield/record.txt`` with ``python3 -m haber_lume.yield_record``.
``sweeps/yield.toml`` includes the sign-off configuration and adds one row,
``ber_mismatch`` (zero errors in every sample), which only gives the ``ber``
bench its samples. It lives outside ``signoff/``, so CI never runs it. The
target does not stop at a sample with errors, since those are the data, but
it fails when a run or a figure is missing.

How a mismatch sample is drawn and paired
-----------------------------------------

For sample k, signoff writes a header that loads the kit's mismatch
libraries (``mos_tt_mismatch``, ``res_typ_mismatch``, ``cap_typ_mismatch``
and so on) and sets ``.option seed=k``. The kit's device subcircuits draw
their width, length, threshold and mobility offsets with ``agauss`` as the
netlist is expanded, one device after another. A plain deck (``offset``) and
every deck of a command bench (the eight zero fits and the transient of
``ber``) get the same header for the same sample, with the same cells. Both
benches instantiate the code buffers, the chain and the load buffer in the
same order, so sample k draws the same devices in both.

We checked the pairing rather than assume it. Both benches print
``op_first_bit_mv``, the op,on difference at the operating point with the
first PRBS7 bit (-50 mV) at the input: ``ber`` reads it from the first point
of its transient, and ``offset`` reads it from its DC sweep. For the same
seed the two agree to the last printed digit (0.0001 mV), while the seeds
differ from each other by about 10 mV and from the nominal chain by 16 to
28 mV. Reading a device's drawn threshold shift in both decks of seed 2 at tt
(the inp follower, -0.318 mV), in copies of both decks with an ``op`` in
place of their analyses, gave the same value too. The record prints
both figures of every sample and the largest difference, so a bench change
that breaks the pairing (a device added ahead of the chain in one deck only)
shows in the next record.

Static offset at the source
---------------------------

``benches/ber.sp`` has a parameter ``input_offset`` (default 0), a static
differential offset at the source with inp above inn. The PRBS7 levels carry
+/-input_offset/2 on each side. With 0 they evaluate to exactly the levels of
before, so no figure of the sign-off run moves. A chain whose trip point is
vt receives a signal as the nominal chain (trip point vt0) does with vt0 - vt
added at the source. If the nominal chain receives without error from d_low
to d_high added, a die works for a trip point from vt0 - d_high to
vt0 - d_low, and the share beyond is

    (1 - Phi(d_high / sigma)) + (1 - Phi(|d_low| / sigma)),

which is 2 (1 - Phi(vmax / sigma)) when both sides are equal. The record
gives both forms, the second with the narrower side as vmax.

Results
-------

The full record was made by ``make yield CORES=4`` with 20 samples at each
corner and eight static offsets (+/-20, 25, 30 and 35 mV). The ``ber`` part
with samples took about two hours on four cores while other runs shared the
machine. Its last step, the static offsets, was started by hand with the
target's own command line while the samples still ran, and the record was
then written with ``python3 -m haber_lume.yield_record build/yield --corners
tt,ff_cold --samples 20 --input-offsets=-0.035,-0.03,-0.025,-0.02,0.02,0.025,0.03,0.035``.

.. list-table:: Samples that lose bits (the other 19 at each corner received all 127)
   :header-rows: 1

   * - Corner
     - Seed
     - Offset (mV)
     - Errors
     - Bits right
     - Eye at op,on (mV)
   * - tt
     - 14
     - -43.98
     - 32
     - 95
     - 23.3
   * - ff_cold
     - 14
     - -42.06
     - 37
     - 90
     - 29.8

.. list-table:: Whole record
   :header-rows: 1

   * - Figure
     - tt
     - ff_cold
   * - Samples with errors
     - 1 of 20
     - 1 of 20
   * - Offset sigma of the 20 samples (mV)
     - 14.73
     - 14.58
   * - Largest offset of a sample received without error (mV)
     - -24.78 (seed 11)
     - -22.15 (seed 10)
   * - Nominal trip point (mV)
     - -0.45
     - 0.47
   * - Static offset received without error (mV added at the source)
     - -30 to +30 (35 fails, 32 errors)
     - -25 to +25 (30 fails, 32 errors)
   * - Dies beyond the margin, sigma 13.0 mV of the offset_sigma row
     - 2.1%
     - 5.5%
   * - Dies beyond the margin, sigma of these 20 samples
     - 4.2%
     - 8.6%
   * - Largest difference of op_first_bit_mv, ber against offset
     - 0.0002 mV
     - 0.0002 mV

The pairing held for all 40 samples, so each sample's offset is that of the
die that ``ber`` simulated. The samples agree with the static steps. Seed 14
sits 44 and 42 mV from nominal and fails at both corners, and every other
sample lies within 25 mV and passes. The margin is symmetric to within the
5 mV step, and it is narrower than the op,on eye suggested (30 mV against 39
at tt, 25 against 29 at ff_cold). Those eye figures came from the schematic
before the slicer changed, and we have not traced which bits fail first. The
steps are 5 mV apart, so each margin is known to 5 mV and the shares above
are those of the last passing step. The specification's limit is met, so
these shares are the figure that offset cancellation must improve.

The ``ber_200m`` line that ``signoff sim`` prints for these runs is at
100 Mb/s, because ``--at bitrate=100e6`` takes the place of that row's own
bit rate. It is no 200 Mb/s figure.

Running it
----------

::

    make yield                  # 20 samples at tt and ff_cold, 8 offset steps, calibrated runs, CORES=4
    make yield INPUT_OFFSETS=   # the same without the static offset steps
    make yield SAMPLES=30       # more samples; the seeds stay fixed (1 to SAMPLES)

On the drawn core one ``ber`` sample took about 12 minutes on one core with
eight runs sharing the machine. On an idle machine the transient of ``.ci/run``
takes 444 to 507 s of ngspice analysis time, against about 190 s for a
schematic sample. The
full record is 58 ``ber`` runs, about 11 CPU hours at that rate.
