haber-lume post-equalizer and data slicer
=========================================

haber-lume equalizes the differential output of a visible-light receiver's TIA
and slices it into CMOS bits at 100 Mb/s. The LED limits the TIA output to a
single pole between 0.7 and 5 MHz. A Gm-C lead cancels that pole with a zero
set by a 3-bit code and places its own pole at least eight times higher. A
post-amplifier restores part of the Gm-C lead's DC gain of 1/12, and a clockless
slicer drives dout to the rails. The block is built in IHP SG13G2 on sg13_lv
MOS, rppd and cap_cmim, and every block is transistor level.

The Gm-C lead's transfer function is

    H(s) = (gm1 + s Ca) / (gm2 + s (Ca + Cp))

with gm1 one gm unit and gm2 twelve copies of it. The zero gm1/Ca cancels the
channel pole, and the equalized bandwidth over the channel pole is
12 Ca/(Ca + Cp). That is a ratio of matched parts, so the process corner
hardly moves it. Both roots are real, so the cancellation adds no resonant
peaking.

Block diagram
-------------

::

    inp,inn --> sf_buffer --ap,an--> lead: gm1 + Ca(code) + 12 x gm2 --eqp,eqn--> post_amp --op,on--> slicer --> dout
     0.9 V CM    NMOS followers       H(s) = (gm1 + sCa) / (gm2 + s(Ca + Cp))       gain ~10       preamp, gain stage,
                                      zero gm1/Ca, pole gm2/(Ca + Cp)                              push-pull, inverter
    code[2:0] --> cap_bank (1.59 pF + k x 1.4 pF a side)
    gm_core: 13 gm_unit, eqp,eqn CMFB, constant-gm bias_gen with start-up; it biases every other block

gm_core holds the 13 gm units, the common-mode feedback on eqp,eqn and the
constant-gm bias with its start-up circuit. It is the drawn part of the block.
The other blocks are used as schematics with estimated wire loads.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 30 48

   * - Pin
     - Direction
     - Level
     - Function
   * - inp
     - input
     - 0.9 V common mode, 100 mVpp differential with inn
     - Positive data input from the TIA
   * - inn
     - input
     - 0.9 V common mode, 100 mVpp differential with inp
     - Negative data input from the TIA
   * - code0
     - input
     - CMOS at vdd
     - Code bit 0, adds 1.4 pF to Ca on each side
   * - code1
     - input
     - CMOS at vdd
     - Code bit 1, adds 2.8 pF to Ca on each side
   * - code2
     - input
     - CMOS at vdd
     - Code bit 2, adds 5.6 pF to Ca on each side
   * - cal
     - input
     - CMOS at vdd
     - High: both follower gates take inp, so the chain sees zero difference
   * - trim_sign
     - input
     - CMOS at vdd
     - Sign of the trim code, high for a negative code (current into op)
   * - trim0 to trim6
     - input
     - CMOS at vdd
     - Magnitude of the trim code, trim6 the MSB, about 1.07 mV a step at the input (tt)
   * - dout
     - output
     - CMOS at vdd
     - Sliced data, high when inp is above inn
   * - vdd
     - supply
     - 1.14 to 1.32 V
     - Supply of every block
   * - vss
     - ground
     - 0 V
     - Ground

The code k = code0 + 2 code1 + 4 code2 selects Ca = 1.59 pF + k x 1.4 pF on
each side. The code whose zero lies nearest the channel pole should be
selected. The nominal zero is 50 uS / (2 pi Ca):

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Ca (pF)
     - 1.59
     - 2.99
     - 4.39
     - 5.79
     - 7.19
     - 8.59
     - 9.99
     - 11.39
   * - Nominal zero (MHz)
     - 5.00
     - 2.66
     - 1.81
     - 1.37
     - 1.11
     - 0.93
     - 0.80
     - 0.70

The zero is not trimmed. The fitted zeros at every corner are plotted under
Equalizer response.

Calibrated mode
---------------

The offset is trimmed in the foreground. With cal high, cal_mux connects both
follower gates to inp, and a successive-approximation search sets the trim
code from dout: the sign at code 0, then the magnitude from trim6 down, each
bit kept while dout keeps the level of the sign decision. The code is held
when cal falls. trim_dac sources about 0.1 uA a step into on for a positive
code and into op for a negative one, so the code moves the chain's trip point
up or down by about 1.07 mV a step at tt (0.99 to 1.25 mV over the corners),
and it saturates at +/-127 (at least 122 mV at every corner). The step
changes by 3.9% from -40 to 105 C at tt. Its rows are in the table below
(``trim``, ``trim_dac`` and ``cal_mux`` benches), and the design is described
in ``doc/calibrated_mode.rst``.

The search leaves a residual below one step, 0.67 mV sigma over 30 seeds at
tt from the sign-off run (quantization only, since devices are silent in a
DC run). A search that votes 16 dout samples a decision is estimated to add
0.60 to 0.83 mV of noise over the corners. Calibration should be repeated
after a change of temperature of about 15 C. Calibrated at 27 C and read at
-40 and 105 C with the same code, the residual reached 3.0 mV sigma and
5.4 mV at worst over 20 seeds (``make yield``, ``doc/yield.rst``).

.. list-table:: Bit errors under mismatch before and after calibration (``make yield``, 20 seeds a corner)
   :header-rows: 1

   * - Corner
     - Dies with errors, untrimmed
     - Dies with errors, calibrated
     - Residual sigma (mV)
   * - tt
     - 1 of 20 (seed 14)
     - 0 of 20
     - 0.675
   * - ff_cold
     - 2 of 20 (seeds 2 and 14)
     - 0 of 20
     - 0.604

Controller
----------

The logic ``haber_lume_ctrl`` drives code0..code2, cal, trim_sign and
trim0..trim6 from dout, on the receiver's 100 MHz bit clock. A rising edge
on cal_req calibrates the offset. A rising edge on train_req calibrates and
then trains the code: the transmitter must send a repeated PRBS7 preamble
(x^7 + x^6 + 1, 127 bits a period) at 100 Mb/s for the whole training.
Calibration takes 441 bits (4.4 us) and calibration with training 12,698 to
15,913 bits (127 to 159 us). For every code the controller measures the
vertical eye in trim steps, then keeps the lowest code within two steps of
the widest eye and sets the trim to that eye's middle. Without a preamble,
with a steady input or with a clock on the transitions it raises fail and
keeps code_in and the calibrated trim. The logic meets timing at 200 MHz at
the slow and fast logic corners with a 5% derate, and the routed block holds
2,363 logic cells on 0.085 mm2 of core (``ctrl_flow``). Its clock is gated
while it is idle. A vectorless estimate of the routed block at the typical
corner and 100 MHz gives about 3.3 mW while it calibrates or trains and
0.25 mW idle (``make flow-power``), which the chain's power row does not
include. The design, its
testbench and its flow are described in ``doc/controller.rst``.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - Bit clock, sampling dout near the centre of each bit
   * - rst_n
     - input
     - Asynchronous reset, low active
   * - dout
     - input
     - From the chain's dout
   * - cal_req, train_req
     - input
     - A rising edge starts calibration, or calibration then training. The
       pin must be low at the third rising clk edge after rst_n rises and
       rise after it; an earlier edge is ignored
   * - code_in[2:0]
     - input
     - The code used until a training succeeds
   * - code[2:0], cal, trim_sign, trim[6:0]
     - output
     - To the chain's pins of the same names (code0..code2, trim0..trim6)
   * - busy, done, fail
     - output
     - Status, fail valid with done
   * - eye_lsb[7:0], clamped
     - output
     - The chosen eye in trim steps, and whether an edge of it met the
       search window or the DAC's end

Operating modes
---------------

The block has three modes. The first needs no logic, and the other two need
``haber_lume_ctrl`` on the receiver's bit clock.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Mode
     - Pins
     - Use
   * - Manual
     - code0..code2 set by the system, cal low, trim pins at zero or at a
       stored code
     - A known channel and a die whose offset leaves enough eye; the code is
       the one nearest the channel pole (*Code selection*)
   * - Calibrated
     - The controller drives cal and the trim pins after a rising edge on
       cal_req, and code_in passes to the code pins
     - Every die, at power-up and after a change of temperature; no preamble
       is needed, since the input is shorted inside the block
   * - Trained
     - The controller calibrates, then drives code0..code2 and the trim pins
       after a rising edge on train_req
     - A channel whose pole is not known, with a repeated PRBS7 preamble
       from the transmitter

Calibration takes 441 bits at 100 Mb/s (4.4 us) from the request to done.
Calibration and training take at most 15,913 bits (159 us) by the
controller's own count, and the transmitter must send PRBS7 for that long
after train_req. On the model of the chain with the worst die of ``make
yield`` (-34.7 to -37.0 mV of offset), training through the 5 MHz channel
took 6,980 to 11,370 bits over the five corners and 4,193 bits through the
1 MHz channel at tt (*Training through the controller on the model*).

.. figure:: datasheet_calibration.png

   Calibration of the worst die of ``make yield`` (seed 14) at tt by the
   controller through d_cosim on the transistor chain, with seeded noise at
   the follower's gate (``cal_loop``). The trim settles on code 32 and leaves
   0.20 mV of offset.

.. figure:: datasheet_training.png

   Calibration and training of the same die's offset on the Verilog-A model
   through the 5 MHz channel at tt (``training``). After calibration each code
   is tried with the trim stepped above and below, and code 0 is kept with the
   trim at its eye's middle.

The closed loops at every corner, from the runs behind this datasheet:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Residual after calibration, seed 14, transistor chain (LSB)
     - 0.17
     - 0.31
     - 0.44
     - 0.19
     - 0.31
   * - Code chosen by training, 5 MHz channel, model
     - 0
     - 0
     - 0
     - 1
     - 1
   * - Errors over a PRBS7 period after training
     - 0
     - 0
     - 0
     - 0
     - 0

Channel range at 100 Mb/s: in a noiseless run of the model, some code
receives PRBS7 at 100 Mb/s at every corner for channel poles of 1 MHz and
above (*Code map and long pattern*, Code map, ``make code-map`` on commit
e09f08a). Through 1 and 1.4 MHz the widest eye at op,on there is 4.7 to
5.6 mV and 14.0 to 16.4 mV over the map's four corners, small against the
chain's own noise at op,on, 1.53 to 1.99 mV rms over the corners in
``ber`` (*Noise and error rate*: CI run on commit 5f4c7ec, extracted core,
code 0 through the 5 MHz channel). Those channels therefore lose bits on a
chip. Training on the model is noiseless too. It ends with a code that receives without error in 29 of the 30 runs
from 1 to 5 MHz over the five corners. Through 1 MHz at ss_cold, where only
one code has a 2-step eye, it raises fail, and in four slow-channel runs at
the fast corners it keeps a code 2.3 to 4.0 steps short of the widest eye
(``make training-map``, *Training through the controller on the model*).
At 50 Mb/s the noiseless model also receives the 0.7 and 0.5 MHz channels at
tt and ff_cold, with eyes no larger against the noise (*Code selection*). Q
and the error rate that it extrapolates to through the 5 MHz channel are
given at every corner under *Noise and error rate*.

Recalibration: calibrated at 27 C, the residual grew to 3.0 mV sigma and
5.4 mV at worst at -40 and 105 C over 20 seeds, about 0.07 mV/K for the
worst seed (``make yield``). Calibrate again after a temperature change of
about 15 C to keep the residual near 1 mV, which costs 441 bits without a
preamble.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.14 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Input common mode
     - 0.9 V
   * - Input signal
     - 100 mVpp differential
   * - Channel pole (LED and TIA)
     - 0.7 to 5 MHz
   * - Data
     - OOK, 100 Mb/s through the 5 MHz channel (see Code selection for the
       slower channels)
   * - dout load
     - one sg13g2_buf_1 input and 20 fF of wire

Electrical characteristics
--------------------------

The table below is generated from one ``signoff run
signoff/haber_lume.toml`` and names that run in every row. The corners are
tt (1.2 V, 27 C), ss_hot (1.14 V, 105 C), ss_cold (1.14 V, -40 C), ff_cold
(1.32 V, -40 C) and ff_hot (1.14 V, 105 C), with rppd and cap_cmim at their
worst case on the slow corners and their best case on the fast ones. Min and Max are taken over
every corner and every code, node or loop that the row covers, and Typ over
the same at tt alone.

The Source column gives the netlist that made each figure:

- extracted core: gm_core from its Magic extraction (wiring capacitance
  only), the other blocks as schematics with estimated wire loads
- schematic: every block from its schematic (the slicer bench, and the loop
  bench, which rebuilds gm_core from its schematic subcircuits to open the loops)
- extracted core with schematic input ranges or reference: the operating
  points come from the chain with the extracted core, and the headroom bench's
  input ranges or the start-up bench's reference from schematic subcircuits
- model against the extracted core: the Verilog-A model, with parameters from
  block runs on the extracted core, against the transistor chain

signoff's own summary calls every row "met on the schematic", because the
configuration is of kind models and not every block is drawn. The Source
column follows the netlists that the benches actually used.

.. include:: datasheet_table.rst

A settling time of 0 us means that the node was already inside its band when
the supply reached 90%, which happens for the common modes on the 100 us ramp.

Equalizer response
~~~~~~~~~~~~~~~~~~

.. figure:: datasheet_response.png

   Response from the channel's source to op,on at tt for every code, with the
   channel pole at the code's fitted zero (CI signoff run on commit 5f4c7ec,
   extracted core).

.. figure:: datasheet_codes.png

   Fitted zero and bandwidth ratio against code at every corner (CI signoff
   run on commit 5f4c7ec, extracted core).

In this run code 0 has the narrowest ratio, 8.98x at ff_cold, where cap_cmim
is at its best case and the device capacitance at eqp,eqn is not. The zero
error is largest at ff_cold code 0 (25.7%), where most of it is the RC product
of rppd and cap_cmim.

Receive eye
~~~~~~~~~~~

.. figure:: datasheet_eye.png

   Eyes at op,on and at dout over the counted PRBS7 period at 100 Mb/s, at tt
   and at ff_hot, the corner with the smallest op,on eye (CI signoff run on
   commit 5f4c7ec, extracted core).

The counted period is the second PRBS7 period, which starts 127 bit times
after the first bit. The eye height in each title is the ``ber`` bench's
eye_height_mv, read at the sampling point of the error count.

Supply rejection
~~~~~~~~~~~~~~~~

The ``psrr`` bench drives vdd with ac 1 and refers op - on to the input by the
chain's own gain at each frequency, at code 0 and trim codes 0, +127 and -127
(CI signoff run on commit 5f4c7ec, extracted core). The worst of the three
trims is given per band, with trim 0 in brackets.

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - 10 kHz to 10 MHz (dB)
     - 42.3 (54.3)
     - 40.0 (52.9)
     - 36.7 (55.6)
     - 40.2 (53.7)
     - 34.1 (50.8)
   * - 10 to 100 MHz (dB)
     - 42.7 (53.3)
     - 40.8 (52.9)
     - 38.2 (54.3)
     - 40.2 (52.7)
     - 29.0 (50.7)

50 mVpp of supply ripple below 10 MHz therefore reaches the input as at most
1 mVpp at trim codes 0 and +/-127. At full-scale trim the chain itself converts more of
the supply above 10 MHz while op,on is unbalanced, which the 29.0 dB at ff_hot
shows (note *trim_dac passed the supply into op,on at large codes*).

Noise and error rate
~~~~~~~~~~~~~~~~~~~~

One PRBS7 period without error says little about the error rate, so ``ber``
also runs ``.noise`` on the same netlist, code and corner. The source and
channel resistors are noiseless, because their noise is the TIA's, and the
bench fails if the post_amp's rppd loads show no thermal noise. The output
noise at op,on is integrated from 1 kHz to 1 GHz, which is conservative
because the slicer filters further. Q is half the eye height at op,on over
that rms noise, and the error rate is what Q gives for Gaussian noise,
0.5 erfc(Q / sqrt 2). At tt the density at op,on is 185 nV/sqrt(Hz) at
1 MHz, 161 nV/sqrt(Hz) at 10 MHz and 95 nV/sqrt(Hz) at 100 MHz, and the band
above 10 MHz carries 1.68 of the 1.78 mV rms (read from the noise run of
``ber`` at tt in the run below). The smallest Q is at ff_hot, where the eye is
smallest and the hot devices are noisiest.

.. include:: datasheet_noise.rst

Mismatch and yield
------------------

The offset_sigma row gives 14.7 mV over 30 fixed-seed samples at tt in the
run above. One bit is only +/-50 mV at the input, so we also count bit errors
under mismatch outside CI (``make yield``), untrimmed and after the
calibration search on the same die. The record is *Offset against the
signal: bit errors under mismatch*, made with gm_core from its extraction and
the other blocks as schematics, 20 fixed-seed samples at each of tt and
ff_cold, on the design of this datasheet.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_cold
   * - Samples with bit errors, untrimmed
     - 1 of 20 (seed 14)
     - 2 of 20 (seeds 2 and 14)
   * - Samples with bit errors, calibrated
     - 0 of 20
     - 0 of 20
   * - Offset sigma of the 20 samples, untrimmed
     - 15.19 mV
     - 15.39 mV
   * - Residual after calibration, sigma and largest
     - 0.675 mV, 1.041 mV
     - 0.604 mV, 1.043 mV

The older record of the same note, made before the post_amp's headroom
repairs, found the nominal chain to receive a static input offset of
+/-30 mV at tt and +/-25 mV at ff_cold. No row of the specification holds
these shares.

Layout
------

.. figure:: gm_core_layout.png

   gm_core as drawn from the kit's PCells (``make layout-png``).

The 13 units stand in one common-centroid row with gm1 in the middle, six gm2
units on each side and a dummy at each end. The bias and the CMFB sit under the
row. The drawn core passes its own ``signoff run signoff/gm_core.toml`` with no
DRC error and an LVS match, and is described in *Drawn gm_core*.

Behavioural model
-----------------

``model/haber_lume.va`` is a Verilog-A model of the chain for OpenVAF, with
the pins of the block, cal and the trim pins included. It holds the cal
short and an input offset, the follower (gain and output resistance), the
Gm-C lead (gm1, twelve load units, every unit's ro and Cout, Ca with the bank's
switch resistance, and Cp at the code), post_amp (gain and one pole), the trim
DAC as a current at op,on and a slicer with a continuous tanh limiter. The
``model`` bench sets its parameters at each corner from runs on the extracted
core and the other blocks' schematics, the trim step and the slicer's range and
pole included, and holds its equalized bandwidth to the transistor chain's,
which the model_agreement row in the table above limits to 15%. The run of
that table predates the switch resistance. With it, the model reads 0.02 to
1.43% high at code 0 and 0.54 to 0.74% high at code 7 at the five corners
(``signoff sim signoff/haber_lume.toml model`` on commit a79cbee). The
equations, the source of every parameter and the agreement at every corner
are in *Verilog-A model of the chain*.

Code selection
--------------

The specification holds the bit rate at 100 Mb/s through the 5 MHz channel
only. The model's code map (*Code map and long pattern*) shows what the other
channels carry:

- In a noiseless run, some code receives PRBS7 at 100 Mb/s at every corner
  for a channel pole of 1 MHz and above, codes 0 to 3 from 2.8 MHz up.
  Through 1 and 1.4 MHz the widest eye is small against the chain's own
  noise (*Operating modes*), so those channels lose bits on a chip. No code
  receives 0.7 MHz or below, where the eightfold bandwidth is near 6 MHz. The
  transistor chain at tt through the 0.7 MHz channel with code 7 counts the
  same 20 errors in 127 bits as the model.
- In a noiseless run at 50 Mb/s (``make code-map`` on commit e09f08a), the
  0.7 MHz channel is received with codes 3 to 7 at tt and ff_cold and the
  0.5 MHz channel with codes 5 to 7. Their widest eyes at op,on, 17.9 to
  18.9 mV and 6.5 to 7.2 mV, are no larger against the noise than those
  through 1.4 and 1 MHz at 100 Mb/s.
- At ff_cold the 5 MHz channel gives a larger eye with code 1 (65.6 mV) than
  with code 0 (46.7 mV), the code nearest the pole. Code selection should be
  made by the eye.
- A PRBS15 period through the 5 MHz channel at ff_cold is received with no
  error and a 44.9 mV eye at op,on (model).

Regenerating the figures
------------------------

The plots and the table are written by ``haber_lume/datasheet.py`` from the
output folder of a signoff run::

    make datasheet                                   # RUN=build/signoff/haber_lume
    make datasheet RUN=path/to/run LABEL="name of the run"

The figures in this document come from the CI signoff run on commit 5f4c7ec
on a clean clone. The script fails on a missing run folder, raw file or
figure, and on any log line that it cannot read, rather than leave a plot or a
row out.
