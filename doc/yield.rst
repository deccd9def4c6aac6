Offset against the signal: bit errors under mismatch
====================================================

The chain's input-referred offset sigma is 16.5 mV over 30 fixed-seed
mismatch samples at tt, within the specification's 18 mV (``offset_sigma`` in
``signoff run signoff/haber_lume.toml``, schematic with wire loads). One bit
is only +/-50 mV at the input, and the eye at op,on (63 mV at tt, 46 mV at
ff_cold in ``ber`` of the sign-off run, with a chain gain near 0.8) suggests that it closes for an input
offset near 39 mV at tt and 29 mV at ff_cold. A Gaussian offset of 16.5 mV
puts 1.8% of dies beyond 39 mV and 7.9% beyond 29 mV. No row holds this
figure, so we measure it outside CI with ``make yield``.

Every figure in this note comes from the schematic netlists with estimated
wire loads (gm_core is not drawn yet).

What the record holds
---------------------

- ``ber`` at tt and ff_cold, 100 Mb/s, under ``SAMPLES`` fixed-seed mismatch
  samples each (20 by default), with the errors, the bits right and the eye at
  op,on of every sample.
- ``offset`` with the same samples, so that every ``ber`` sample stands beside
  its own input-referred offset, and ``offset`` without mismatch for the
  nominal trip point.
- ``ber`` on the nominal chain with a static differential offset added at the
  source, stepped over ``INPUT_OFFSETS`` (10 to 40 mV in 5 mV steps, both
  signs), for the largest offset that is received without error.
- The share of dies that a Gaussian offset puts beyond that range, for the
  16.5 mV sigma of the sign-off run and for the sigma of the record's own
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

Results so far
--------------

The full record has not been run. It waits for the slicer's output stage to
change, because the errors and the margin depend on that stage. The target
was built and checked with two samples at tt and two offset steps
(``signoff sim`` takes no single sample), and two samples were run at
ff_cold to time them:

::

    make yield SAMPLES=2 YIELD_CORNERS=tt INPUT_OFFSETS=0.035,0.04 CORES=2
    signoff sim sweeps/yield.toml ber --corner ff_cold --samples 2 --at bitrate=100e6 -j 2
    signoff sim sweeps/yield.toml offset --corner ff_cold --samples 2

.. list-table:: Mismatch samples, ``ber`` at 100 Mb/s and ``offset`` with the same seed
   :header-rows: 1

   * - Corner
     - Seed
     - Offset (mV)
     - Errors
     - Bits right
     - Eye at op,on (mV)
     - op_first_bit_mv, ber / offset
   * - tt
     - nominal
     - -1.52
     - 0
     - 127
     - 63.0
     - -38.9353 / -38.9354
   * - tt
     - 1
     - 35.57
     - 32
     - 95
     - 20.4
     - -66.8142 / -66.8143
   * - tt
     - 2
     - 23.41
     - 0
     - 127
     - 64.1
     - -55.3372 / -55.3373
   * - ff_cold
     - nominal
     - -9.46
     - 0
     - 127
     - 46.3
     - -39.2305 / -39.231
   * - ff_cold
     - 1
     - 25.70
     - 5
     - 122
     - 22.2
     - -65.6574 / -65.6575
   * - ff_cold
     - 2
     - 15.03
     - 0
     - 127
     - 46.8
     - -55.5647 / -55.5648

.. list-table:: Nominal chain at tt, static offset added at the source
   :header-rows: 1

   * - input_offset (mV)
     - Errors
     - Bits right
   * - 0
     - 0
     - 127
   * - +35
     - 32
     - 95
   * - +40
     - 32
     - 95

Two of the four samples fail, one at each corner. At tt the sample with a
35.6 mV trip point loses 32 bits of the period, and the nominal chain loses
the same 32 bits with 35 mV added at the source. The margin at tt is
therefore below 35 mV, short of the 39 mV that the op,on eye suggests, so the
eye alone overstates it. With the 16.5 mV sigma of the sign-off run, a margin
under 35 mV on the side that was stepped puts at least 1.69% of dies beyond it
(1 - Phi(35 / 16.5)), and at least 3.4% if the other side is alike. Sample 1
suggests that it is, since its trip point of +35.6 mV stands for -37.1 mV
added to the nominal chain. At
ff_cold a trip point of 25.7 mV, 35 mV from the nominal -9.5 mV, already
costs 5 bits. These are two samples a corner and bound nothing yet. The
design failure is kept in the note on offset yield.

The ``ber_200m`` line that ``signoff sim`` prints for these runs is at
100 Mb/s, because ``--at bitrate=100e6`` takes the place of that row's own
bit rate. It is no 200 Mb/s figure.

Running the full record
-----------------------

::

    make yield                  # 20 samples at tt and ff_cold, 14 offset steps, CORES=4
    make yield SAMPLES=30       # more samples; the seeds stay fixed (1 to SAMPLES)

One ``ber`` sample took 191 to 219 s at tt (168 to 195 s of ngspice analysis
time in the transient) and 199 to 237 s at ff_cold (178 to 208 s), each on
one core with four runs at once. The full record is 70 ``ber`` runs (20
samples, the nominal chain and 14 offset steps at each of two corners), about
4.2 CPU hours, so about 65 minutes on four cores. The ``offset`` runs take
seconds. The check above took 10 minutes 21 seconds on two cores
(17.5 CPU minutes).
