Controller
==========

``haber_lume_ctrl`` (``rtl/haber_lume_ctrl.sv``) drives the chain's code,
cal and trim pins. It calibrates the offset with the input shorted, then
trains the code on a repeated PRBS7 preamble: for every code it measures the
vertical eye in trim steps, keeps the widest, and sets the trim to the middle
of that eye. It runs on the demodulator's 100 MHz bit clock, whose rising
edge samples dout near the centre of each bit, and it meets timing at
200 MHz. The whole sequence takes at most 15,913 preamble bits (159 us at
100 Mb/s).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - Bit clock, 100 MHz (timed at 200 MHz)
   * - rst_n
     - in
     - Asynchronous reset, released on the clock through two flops
   * - dout
     - in
     - The slicer's output, through a two-flop synchronizer
   * - cal_req, train_req
     - in
     - A rising edge starts calibration, or calibration then training;
       ignored while busy and while held through a reset. Taken from the
       third rising clock edge after rst_n rises (see Reset)
   * - code_in[2:0]
     - in
     - The code after reset, during a first calibration and after a failed
       training
   * - code[2:0]
     - out
     - To code0..code2; code_in until a training has chosen a code
   * - cal
     - out
     - To cal, high during calibration
   * - trim_sign, trim[6:0]
     - out
     - To trim_sign and trim0..trim6. They pass the same output register
       as cal, so cal falls with the calibrated trim in place
   * - busy, done, fail
     - out
     - Status. done with fail low means that a trim (and after training a
       code) was chosen
   * - eye_lsb[7:0]
     - out
     - The chosen code's eye in trim steps, 0 after a calibration alone or a
       failure
   * - clamped
     - out
     - An edge of the chosen eye reached the search window or the DAC's end,
       so eye_lsb is a lower bound

The port table of *haber-lume architecture* (section Trained mode) lists no
``clamped`` pin. We added it because a clamped edge must be visible to the
system that reads eye_lsb.

Calibration
-----------

Calibration raises cal, waits for the chain to settle and runs a
successive-approximation search on the signed trim. The sign comes from trim
0, and then each magnitude bit from trim6 down is set and kept while dout
keeps the level of the sign decision. A high dout with the input shorted
means a negative trip point, which positive codes move up. Each decision is
the majority of 16 samples, because the input noise (2.3 mV rms at tt) is
about two steps. The search has no redundancy, so a wrong late decision
would leave the result a step or more off (note *The controller's search
left the trim a step and a half off*). A fine step therefore counts dout over
64 samples at the result and at each neighbour and keeps the trim whose count
lies nearest half high. cal then falls and the trim is held. A result at
full scale (+/-127) has not nulled the offset and ends in fail.

Training
--------

Training follows calibration with cal low and the preamble at the input. For
each code from 0 to 7 the controller:

- sets the code and the calibrated trim and waits for the equalizer to
  settle,
- loads seven sampled bits into a PRBS7 checker (x^7 + x^6 + 1), which then
  runs free and predicts every following bit,
- checks one whole period (127 bits) at the calibrated trim. It must arrive
  without error and hold exactly 64 ones. Seven loaded zeros never lock,
  because an all-zero register would predict zeros for ever. A failed load
  or period is tried once more, and a code that fails twice has no eye,
- finds by binary search the largest offset above the calibrated trim, and
  then below it, at which a whole period passes the same check. The search
  stays inside +/-45 steps (48 mV at 1.07 mV a step) and inside the DAC's
  +/-127. An edge that reaches either limit is marked clamped, and
- records the eye as the span between the two edges and its centre.

The checker runs free through every trial, so an error at one trim does not
disturb the next. The chosen code is the lowest code whose eye is within two
steps of the widest, because each edge is floored to a step and a lower code
has the wider bandwidth. The trim is set to the middle of that eye, which
also takes out the TIA's offset, present during training and absent during
calibration. If no code has an eye, fail rises, code returns to code_in and
the calibrated trim stays. A calibration alone after a training keeps the
trained code but replaces the centred trim with the calibrated one, so a
change of temperature calls for train_req rather than cal_req when the
TIA's offset matters.

Timing in bits
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Bits
     - Made of
   * - Calibration
     - 441
     - 64 to settle, 8 decisions of 4 + 16 + 1, a fine step of 3 x (4 + 64 + 1), 2 to report
   * - Training, one code
     - 1,532 to 1,798
     - 64 to settle, 7 to load, 128 to check, 5 or 6 trials a side of 133
   * - Training, a second load
     - 135
     - at most once a code
   * - Calibration and training
     - 12,698 to 15,913
     - with the whole window on both sides, against the budget of 20,000

A trial is one search step, the 4 bits for the trim to settle through the
output register and the synchronizer, the 127-bit period and one bit to
judge it. The binary search over 46 offsets takes five or six trials,
depending on its path. The bench's training cases took 12,832 to 14,561 bits
(``ctrl_tb``, see below).

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Parameter
     - Value
     - Reason
   * - CAL_SETTLE
     - 64 bits
     - The equalizer's slowest time constant is about 20 ns at code 7, so
       640 ns is 32 of them
   * - TRIM_SETTLE
     - 4 bits
     - The trim enters at op,on after the equalizer and settles in ns. The
       output register and the synchronizer take three clocks
   * - VOTES
     - 16
     - Input noise of about two steps a sample. The vote leaves about 0.6
       steps
   * - FINE_VOTES
     - 64
     - Separates a neighbour one step off by about three times the count's
       spread
   * - CODE_SETTLE
     - 64 bits
     - As CAL_SETTLE, since a code change moves Ca and the equalizer's pole
   * - LOCK_TRIES
     - 2
     - A bit error while loading costs one more load, not the code
   * - WINDOW
     - 45 steps
     - 48 mV at the input at 1.07 mV a step (tt), the half-eye that training
       searches
   * - TIE
     - 2 steps
     - Each edge is floored to a step, so two eyes within two steps cannot
       be told apart

Bad input
---------

A preamble that is absent (random data), a steady input level (a dark
transmitter), a stuck dout and a clock whose edge falls on the transitions
all end in fail. Random data and a clock on the transitions give errors in
every checked period. A steady low level never locks the checker, a steady
high level locks it on seven ones and then mispredicts, and the 64-ones count
catches either if the other guard were missing. A stuck dout also drives
calibration to full scale, which fails on its own. A reset during training
returns every output to its reset value at once, and the next request starts
a clean run. A request while busy is ignored.

Reset
-----

rst_n clears every register at once and is released through two flops on
clk, so the logic leaves reset on the second rising edge after rst_n rises.
The request flops sample cal_req and train_req from the third edge on. A
request is therefore taken when its pin is low at the third rising edge after
rst_n rises and goes high after it. A pin that is already high at that edge is
taken as a request held through reset and ignored until it falls and rises
again, so a request must not be issued in the first two clocks after reset.

Testbench
---------

``tb/ctrl_tb.sv`` drives the controller from ``tb/chain_standin.sv``, a
behavioural stand-in for the chain. The clock gate is simulated from the
kit's own Verilog model of sg13g2_lgcp_1. The stand-in has, per code, an eye centre
and height in trim steps and an input offset. Each decision gets seeded
Gaussian noise of two steps rms. With cal high dout is the sign of the offset
less the trim. With cal low dout is the preamble bit while the trim lies
inside the eye, and otherwise a seeded random bit. For 24 bits after each
code or cal change dout is random, to model the settling equalizer. The default
eyes are 30 to 66 steps high, with code 1 the widest.

The bench runs every case on its own fixed seed and prints each outcome,
``failures`` and ``preamble_bits``. A watcher counts every clock with an
unknown output from the first reset on, and another counts every trial trim
that leaves the window around the calibrated trim. The outcome below is from
``signoff sim signoff/haber_lume.toml ctrl_tb --corner tt`` on the RTL
(``make ctrl-tb`` runs the same).

.. list-table::
   :header-rows: 1
   :widths: 24 44 32

   * - Case
     - Set-up and bar
     - Outcome
   * - reset_known
     - Outputs in reset: known, code = code_in, nothing busy
     - pass
   * - calibration_positive
     - Offset 23.4 steps, trim within one step
     - pass, trim 23
   * - calibration_negative
     - Offset -37.7 steps, trim within one step
     - pass, trim -38
   * - widest_code
     - Offset 12.3 steps: code 1, trim within two steps of its centre, at
       most 20,000 bits
     - pass, code 1, trim 8 against 8.3, 14,561 bits
   * - die_plus_60mV
     - Offset +56.1 steps (60 mV)
     - pass, code 1, trim 52 against 52.1
   * - die_minus_60mV
     - Offset -56.1 steps
     - pass, code 1, trim -61 against -60.1
   * - tie_to_lower_code
     - Codes 2 and 3 one step apart (61 and 62), the rest narrower: code 2
     - pass, code 2, trim -6 against -6.6
   * - eye_beyond_window
     - Code 5 120 steps high: code 5, clamped, trim at its centre
     - pass, eye 90, clamped
   * - edge_at_dac_end
     - Offset 100.4 steps, code 1's top at 129.4: clamped expected
     - listed miss, clamped 0 (see below)
   * - edge_past_dac_end
     - Offset 110.4 steps, code 1's top at 139.4: clamped, trim at least 10
       steps inside both edges
     - pass, trim 102, eye 49, clamped
   * - no_preamble
     - Random data: fail, code_in and the calibrated trim kept
     - pass
   * - dout_stuck_high
     - dout high in both modes
     - pass, calibration at +127
   * - dout_stuck_low
     - dout low in both modes
     - pass, calibration at -127
   * - input_steady_high
     - A steady high level during training only
     - pass
   * - input_steady_low
     - A steady low level during training only
     - pass
   * - clock_on_transitions
     - A random sample wherever the bit changes
     - pass
   * - reset_mid_training
     - Reset after 7,000 bits: every output back to reset at once
     - pass
   * - training_after_reset
     - A new request after that reset
     - pass, code 1, trim -18 against -18.8
   * - request_while_busy
     - cal_req and train_req pulsed after 5,000 bits: no second calibration
     - pass, code 1
   * - request_third_clock
     - cal_req rises just after the third clock edge after rst_n rises
     - pass, busy within 8 clocks
   * - request_second_clock
     - cal_req rises just after the second edge, one clock too early
     - pass, ignored as held through reset
   * - clock_stopped_idle
     - No edge of the gated clock in 1,000 idle bits after the last case
     - pass
   * - no_unknown_output
     - No clock with an x or z output from the first reset on
     - pass

``failures`` is 0 and ``listed_misses`` is 1. The case ``edge_at_dac_end``
was written expecting the upper edge of code 1 to lie past the DAC's end.
The stand-in's eye top is at 129.4 steps, but with two steps of noise on
each of 127 bits a period passes only about five steps inside an edge, so
the usable top is near 124, below the end. The controller found that edge
and, rightly, raised no clamp. The case stays in the bench as a listed miss
with that reason, printed apart from the failures, and ``edge_past_dac_end``
places the top at 139.4 steps, past the end.

A planted fault (``tests/faults/ctrl_steady_low_locks.patch``) removes both
of the checker's guards against a steady level. signoff applies it to a
copy, and ``input_steady_low`` then ends done with code 0 chosen from a
dark input, which fails ``ctrl_bench``.

The bench does not model the chain's pattern-dependent eye, its drift
during training, or a clock whose phase wanders. Training on the Verilog-A
model and calibration on transistors through d_cosim come with the loops
closed through the controller.

Flow
----

The controller is placed and routed by the OpenROAD flow scripts on the
ihp-sg13g2 platform (``make flow``, ``flow/ctrl_flow.py`` with
``flow/config.mk``), with everything the flow writes under ``build/flow``.
Yosys reads the SystemVerilog through slang. The settings follow the
sign-off tool's notes on closing a stock flow for this kit:

- The clock is 5 ns (200 MHz) on clk. Inputs and outputs carry 20% of the
  period, counted from the registers' mean clock arrival once the tree is
  built, with an sg13g2_buf_4 driver and 10 fF of load. dout keeps a plain
  input delay, since its synchronizer takes the asynchronous edges.
- The flow repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
  corners together, with 50 ps of hold margin.
- Clock-tree leaves are clustered by 8 and buffers placed every 100 um,
  because the Liberty fan-out limit of 8 binds the tree. The tree's own
  timing repair is skipped, and the SDC is read again after the tree,
  before timing repair.
- Routing tracks sit on the cells' grid (0.48 um in x, 0.42 um in y on
  Metal1 to Metal5) with a 30% layer adjustment. On a first stand-in of the
  logic this took routing from 167 s to 39 s.
- Fill cells, without decaps, go in before detailed routing.

The final figures are read from the routed database and its extracted
parasitics at both corners, with propagated clocks and a 5% derate
(``flow/ctrl_report.tcl``). The run below is ``make flow`` on the committed
RTL, the script that the bench ``ctrl_flow`` runs. It took 4.5 minutes and
7.4 CPU-minutes on two threads.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack at 200 MHz, 5% derate
     - 0.450 ns
     - 2.823 ns
   * - Worst hold slack, 5% derate
     - 0.189 ns
     - 0.077 ns
   * - Total negative slack, setup and hold
     - 0
     - 0
   * - Routing DRC violations
     - 0
     -
   * - Antenna violations, nets and pins
     - 0 and 0
     -
   * - Cells, of which logic (fill)
     - 6,972, 2,363 (4,609)
     -
   * - Flip-flops and clock gates
     - 298 and 1
     -
   * - Core and die area
     - 85,362 um2 and 108,034 um2
     -

The worst setup path runs from the edge search's low register through the
trial trim's saturating sum into the trim register, and the worst hold path
is the dout synchronizer's second flop at the fast corner. The eight codes'
eyes, centres and flags hold 136 bits. The core is placed at 40%
utilization. The flow's ``make lvs`` is not run, because it fails as
installed. The DRC figure is the detailed router's own count, and the routed
GDS has not been run through the kit's KLayout DRC deck, since the logic has
no sign-off configuration of its own.

.. figure:: controller_layout.png
   :width: 60%

   The routed controller (``make flow`` then ``make flow-png``).

Clock gate and power
--------------------

The logic's clock passes an integrated clock gate (sg13g2_lgcp_1, which the
platform keeps out of synthesis but which can be instantiated), opened from a
request until the report is out. Only the reset synchronizer, the two request
flops and the tree up to the gate run on the free clock. The dout
synchronizer is gated too, so its first two samples after a request are
stale, which the 64-bit settling wait covers.

``make flow-power`` (``flow/ctrl_power.tcl``) estimates the power of the
routed block at the typical corner and 100 MHz, vectorless, with dout
toggling half the time and the other inputs still. Busy, the block draws
about 3.3 mW, half of it in the flip-flops' clock pins and half in the clock
tree. Idle, with the gate closed, the free part draws about 0.25 mW, most of
it in the tree's delay buffers that balance the free flops against the gated
ones. A training lasts at most 159 us, so the busy figure matters only while
training. Both figures are estimates from the run above, not a simulation
with activity from the bench, and neither is part of the chain's own power
row, which measures the chain's supply alone.
