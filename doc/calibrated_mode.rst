Calibrated mode
===============

The chain's untrimmed offset sigma is 14.7 mV over 30 seeds at tt, and the
nominal chain receives a static input offset of only about +/-30 mV at tt and
+/-25 mV at ff_cold, so a few percent of dies would not receive at all. The
calibrated mode takes the offset out in the foreground. With cal high the
input is shorted, a successive-approximation search sets a trim current into
the post_amp's loads from dout, and the result is held when cal falls. The
trim enters at op,on, behind the slow Gm-C lead, so a trim step settles in
nanoseconds. The search nulls the slicer's own decision point, so every offset
of the chain is cancelled, the slicer's included.

Two leaf blocks carry it, and both come after every other instance in
``haber_lume`` and in every deck that builds the chain, so mismatch sample k
still draws the same devices in the existing blocks.

::

    inp ──►┌─────────┐ gp,gn  ┌──────────┐       ┌──────────┐ op,on ┌────────┐ dout
    inn ──►│ cal_mux ├───────►│sf_buffer ├─ ... ►│ post_amp ├───┬──►│ slicer ├──────►
    cal ──►└─────────┘        └──────────┘       └──────────┘   │   └────────┘
                                                  ┌──────────┐  │
    trim_sign, trim0..trim6 ─────────────────────►│ trim_dac ├──┘
                                                  └──────────┘

cal_mux
-------

Four identical transmission gates sit in front of the followers' gates. One
passes inp to gp at all times, one passes inn to gn with cal low, one passes
inp to gn with cal high, and a fourth from inn to gp is held off, so each
input and each output carries one gate on and one gate off in either mode and
no input common mode turns into a difference. With cal high both followers
see inp, which is zero difference at the TIA's own common mode whatever the
TIA sends. The PMOS of each gate carries the signal, because the NMOS has
only 0.24 V of Vgs at 0.9 V on a 1.14 V supply. Each gate is held to 200 ohm
at every corner, because the Gm-C lead boosts its noise about tenfold at code 0.

trim_dac
--------

trim_dac is a 7-bit sign and magnitude current DAC. Each binary source (1 to
64 units of about 0.1 uA) feeds a small PMOS cascode, which steers the current
through one of three PMOS switches to op, to on or to vss, decoded from
trim_sign and its bit by two NAND gates, so no bus hangs on op,on. A positive
code (trim_sign low) sources into on, which lowers op - on and moves the
chain's trip point up. Sign and magnitude keeps the major carry away from
zero, where most dies calibrate, and the code saturates at +/-127 without
wrapping.

The cascodes' gate ``cas`` sits one diode and an rppd drop below vdd, sunk by
sixteen units of the unit current and bypassed to vdd with 1 pF. The sources'
drains therefore follow vdd and keep 0.24 to 0.29 V of Vsd, and their drain
junctions and Cgd put no supply current into op,on. The wells and gates of the
sources follow vdd while the switches' side is held to vss, and that step falls
on the cascodes, which are 0.15 to 2.4 um wide. Without them the selected bits
carried about 24 fF from vdd into op or on (note *trim_dac passed the supply
into op,on at large codes*).

A unit current copied from the constant-gm bias would make the step follow
I/gm of the post_amp pair, which rises by about a third from 27 to 105 C,
while a threshold offset hardly moves. The reference therefore forces the
V_GS of an NMOS diode, fed by a copy of the post_amp's 10 uA reference line
``ib_amp``, across an rppd of the loads' type. The copy's rise with
temperature and the threshold's fall leave the step within a few percent, and
the rppd tracks the loads over process. The XM1-XM2 loop that forces V_GS has
its dominant pole at node a (``XCc``) and is opened at its own port in
``loops``. It needs no start-up circuit, since the bias copy keeps it away
from zero current. The bias copy follows gm_core's bias current, which moves
with vdd, so the unit current rises by about 10% a volt at low frequency. On a
nominal die at full scale that dependence offsets part of the chain's own
conversion of the supply under unbalanced op,on, and it was kept.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - cal
     - input
     - High: both follower gates take inp, the chain sees zero difference
   * - trim_sign
     - input
     - High for a negative code, which sources into op and moves the trip point down
   * - trim0 to trim6
     - input
     - Magnitude of the trim code, binary, trim6 the MSB

The search
----------

With cal high, the sign is decided at trim 0: a high dout means a negative
trip point, which a positive code moves up. The magnitude is then set bit by
bit from the MSB, and a bit stays set while dout keeps the level of the sign
decision. This leaves a residual below one step, with the sign of the
untrimmed offset. Until the controller exists the search is the ``trim``
command bench, which runs it in one ngspice run a die with ``alter`` on the
pin sources and an operating point a decision. Devices are silent in an
operating point, so the residual is quantization only. The controller takes
the majority of 16 dout samples a decision, and ``trim`` prints what such a
vote leaves of the input noise as an estimate.

The controller's own calibration of the transistor chain, with a seeded noise
source at the follower's gate, is the bench ``cal_loop``
(``doc/cal_loop.rst``).

Benches and rows
----------------

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Bench
     - What it runs
     - Rows (the project's own)
   * - ``trim``
     - Nominal runs: trip points at codes -16, 0 and 16 for the step, op,on
       at codes -127 and 127 with cal high for the full scale, and at tt the
       step again at -40 and 105 C. A ``.noise`` run with cal high gives
       ``cal_noise_mv`` and ``vote_noise_mv``. Sample runs: the untrimmed
       offset, the search and the residual with the found code, read as
       ``offset`` reads the untrimmed one on a finer sweep.
     - ``trim_lsb`` (at most 1.5 mV), ``trim_range`` (at least 110 mV),
       ``trim_tempco`` (at most 10%, tt), ``cal_residual`` (sigma of 30
       samples at tt, at most 1 mV)
   * - ``trim_dac``
     - The block alone with op,on held at 0.33 V and an ideal 10 uA
       reference: its current against a swept code, its supply current and
       its capacitance at op and on at 100 MHz at codes 0 and +/-127.
     - ``trim_monotonic`` (every step above zero, nominal and 30 samples),
       ``trim_load`` (at most 5 fF), ``trim_supply`` (at most 50 uA)
   * - ``cal_mux``
     - The block alone into the followers' gates, inputs at 0.85 and
       0.95 V: the resistance of every conducting gate in both modes.
     - ``cal_gate`` (at most 200 ohm)
   * - ``psrr``
     - The whole chain at code 0 with trim codes 0 and +/-127: ac from vdd
       and from the differential input to op - on, 10 kHz to 100 MHz. The
       rejection is the input's gain over the supply's at each frequency,
       with ``psrr_high_db`` from 10 to 100 MHz printed beside it.
     - ``psrr_trim`` (at least 34 dB from 10 kHz to 10 MHz)

The full scale is op,on's shift over the small-signal chain gain, because gm1
limits the Gm-C lead's output long before the end codes (note *The trip point
leaves the input range near the trim's end codes*). The planted fault
``trim_sign_reversed`` swaps trim_dac's output ports in a patched copy, and
``trim_range`` catches it with a negative full scale.

Figures
-------

From the ``signoff run signoff/haber_lume.toml`` of ``.ci/run`` on a clean
clone (commit 88033b9), gm_core extracted and the other blocks schematic. The
block benches' figures are of the block alone. The residual is the sigma of
30 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Step at the input (mV), at most 1.5
     - 1.072
     - 1.154
     - 1.246
     - 0.987
     - 1.025
   * - Full scale (mV), at least 110
     - 133.1
     - 143.2
     - 150.7
     - 122.0
     - 123.9
   * - Input noise with cal high (mV rms, estimate)
     - 2.29
     - 2.60
     - 1.91
     - 1.98
     - 2.64
   * - Left by a 16-sample vote (mV rms, estimate)
     - 0.72
     - 0.82
     - 0.60
     - 0.62
     - 0.83
   * - cal_mux gate, worst (ohm), at most 200
     - 84.9
     - 105.0
     - 105.8
     - 67.4
     - 63.4
   * - trim_dac load on op or on, codes 0 / +-127 (fF), at most 5
     - 1.15 / 2.67
     - 1.20 / 3.23
     - 1.19 / 2.52
     - 1.08 / 2.61
     - 1.13 / 4.23
   * - trim_dac supply (uA), at most 50
     - 27.6
     - 26.3
     - 28.0
     - 29.0
     - 26.5
   * - trim_dac smallest step (LSB), above 0
     - 0.85
     - 0.70
     - 0.74
     - 0.89
     - 0.87

At tt the step changes by 3.87% from 27 C to -40 and 105 C (1.114 and
1.068 mV against 1.072 mV), against a 10% bar. The residual after the search
is 0.674 mV sigma over 30 samples, against 1 mV. Over the same 30 samples the
DAC's smallest step is 0.69 LSB at worst.

The table above predates the cascodes. On the repaired DAC (``signoff sim
signoff/haber_lume.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`` for
``trim``, ``trim_dac`` and ``psrr`` on commit de83789, gm_core extracted and
the other blocks schematic) the figures are:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Step at the input (mV), at most 1.5
     - 1.065
     - 1.148
     - 1.236
     - 0.978
     - 1.019
   * - Full scale (mV), at least 110
     - 132.5
     - 143.1
     - 150.1
     - 121.2
     - 123.5
   * - trim_dac load on op or on, codes 0 / +-127 (fF), at most 5
     - 1.97 / 3.26
     - 2.06 / 3.45
     - 2.03 / 3.30
     - 1.86 / 3.18
     - 1.95 / 4.25
   * - trim_dac supply (uA), at most 50
     - 31.5
     - 30.0
     - 31.8
     - 33.2
     - 30.3
   * - trim_dac smallest step (LSB), above 0
     - 0.98
     - 0.97
     - 0.98
     - 0.98
     - 0.97
   * - Supply rejection, 10 kHz to 10 MHz (dB), at least 34
     - 42.3
     - 40.0
     - 36.7
     - 40.2
     - 34.1
   * - Supply rejection, 10 to 100 MHz (dB)
     - 42.7
     - 40.8
     - 38.2
     - 40.2
     - 29.0

At tt the step changes by 3.69% from 27 C to -40 and 105 C. Over 30 samples
at tt the smallest step is 0.82 LSB at worst (``trim_dac --corner tt
--samples 30``) and the residual after the search is 0.678 mV sigma
(``trim --corner tt --samples 30``).

Cost to the existing rows
-------------------------

Before is the ``.ci/run`` on commit 0726419, after is the run above. Neither
block was run alone in the chain, so where a figure moves the table names the
likelier cause from analysis.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Row
     - Before
     - After
     - Cause
   * - eq_bandwidth, code 0
     - 9.71x tt, 9.11x ff_cold worst
     - 9.61x tt, 8.99x ff_cold worst
     - cal_mux puts 163 to 274 fF on inp, which moves the bench's channel
       pole below the code's zero
   * - eq_bandwidth, code 7
     - 10.79x tt
     - 10.78x tt
     -
   * - zero_accuracy, eq_peaking
     - 2.5 to 25.7%, 0 dB
     - 2.5 to 25.7%, 0 dB
     -
   * - power (tt)
     - 1.984 mW
     - 2.015 mW
     - trim_dac's reference and sources, about 27 uA
   * - slicer_delay, worst
     - 1.821 ns, ss_hot
     - 1.825 ns, ss_hot
     - trim_dac's drains on op,on
   * - cm_headroom, amp_headroom
     - 106.5 mV, 60.4 mV
     - 106.5 mV, 60.4 mV
     -
   * - stability, worst
     - 77.8 deg, ff_cold
     - 77.8 deg, ff_cold (trim reference 83.2 to 87.5 deg)
     -
   * - bias_startup, worst
     - 3.64 us, ss_cold
     - 3.64 us, ss_cold (trim reference 3.14 us at worst)
     -
   * - lead_step, cm_step, worst
     - 3.7%, 0.3%
     - 3.66%, 0.28%
     -
   * - q_factor
     - 17.6 tt, 11.9 ff_hot
     - 17.4 tt, 11.8 ff_hot
     - cal_mux's gates in the signal path, the trim's drains on op,on
   * - model_agreement, worst
     - 4.8%, ss_cold
     - 4.9%, ss_cold
     - trim_dac's load moves the post_amp's pole by about 3 MHz
   * - offset_sigma, same 30 seeds
     - 14.69 mV
     - 14.69 mV, every sample within 0.1 uV
     - the new instances come last

The headroom rows are read at code 0. A large code with no offset to cancel
takes amp_headroom below its bar (``headroom`` with ``--at trim``, scratch
runs: the slicer's XMPT2 at -7 mV at ss_hot and the post_amp cascodes at
23 mV at ff_hot, both at +/-127). On a calibrated die the trim cancels an
offset, so op,on sits near balance, but the training search moves the trim by
up to 48 mV around the calibrated code and will see part of that.
