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
at every corner, because the lead boosts its noise about tenfold at code 0.

trim_dac
--------

trim_dac is a 7-bit sign and magnitude current DAC. Each binary source (1 to
64 units of about 0.1 uA) steers its current through one of three PMOS
switches to op, to on or to vss, decoded from trim_sign and its bit by two
NAND gates, so no bus and no switch in triode hang on op,on. A positive code
(trim_sign low) sources into on, which lowers op - on and moves the chain's
trip point up. Sign and magnitude keeps the major carry away from zero, where
most dies calibrate, and the code saturates at +/-127 without wrapping.

A unit current copied from the constant-gm bias would make the step follow
I/gm of the post_amp pair, which rises by about a third from 27 to 105 C,
while a threshold offset hardly moves. The reference therefore forces the
V_GS of an NMOS diode, fed by a copy of the post_amp's 10 uA reference line
``ib_amp``, across an rppd of the loads' type. The copy's rise with
temperature and the threshold's fall leave the step within a few percent, and
the rppd tracks the loads over process. The XM1-XM2 loop that forces V_GS has
its dominant pole at node a (``XCc``) and is opened at its own port in
``loops``. It needs no start-up circuit, since the bias copy keeps it away
from zero current.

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

The full scale is op,on's shift over the small-signal chain gain, because gm1
limits the lead's output long before the end codes (note *The trip point
leaves the input range near the trim's end codes*). The planted fault
``trim_sign_reversed`` swaps trim_dac's output ports in a patched copy, and
``trim_range`` catches it with a negative full scale.
