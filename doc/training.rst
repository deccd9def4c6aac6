Training through the controller on the model
=============================================

The ``training`` bench closes the trained mode's loop. The controller's RTL
runs inside an ngspice transient through d_cosim (Icarus) and drives the code,
cal and trim pins of the Verilog-A model of the chain, which receives a
repeated PRBS7 preamble through the RC channel and returns dout. The model's
parameters are measured at each corner on the same netlists as the ``model``
bench measures them (gm_core extracted, the other blocks as schematics), and
its input offset is that of the worst die of ``make yield``.

Bench
-----

``python3 -m haber_lume.training`` (``--pole`` sets the channel pole, 5 MHz by
default, and ``--at fchan=...`` of ``signoff sim`` overrides it) runs these
steps at one corner:

- The model's parameters, from ``haber_lume.model.measure``.
- The die. A DC run of ``benches/offset.sp`` on the transistor chain with the
  header of mismatch sample 14 (built from the corner's nominal header as
  ``cal_loop`` builds it) gives the die's input offset, -34.7 to -37.0 mV over
  the corners, and its ``op_first_bit_mv``. The model takes that offset.
- The receiver's clock. ``tb/ctrl_cosim.sv`` holds the controller, a PRBS7
  transmitter (x^7 + x^6 + 1, the register at 7'h7f before the first edge) and
  both bit clocks, so that no clock edge becomes an analog breakpoint. A short
  run of each code without offset and without a request gives the centre of
  dout's eye, from the mean phase of its crossings, and the delay from a
  transmitter edge to the middle of the channel input's transition (1.5 ns).
  During training the receiver's edge sits at the centre of the eye of the
  code that the controller has set, as a clock recovery keeps it. The centres
  move by up to 0.3 UI from code 0 to code 7, and a fixed edge at one code's
  centre cost the 1.4 MHz channel at tt the widest code (code 1 chosen with an
  eye 6.4 steps short), which is why the edge follows the code. A slot whose
  edge would come within half a bit of the last one is skipped.
- The training run (``benches/training.sp``). Reset ends at 50 ns and
  train_req rises at 200 ns with code_in at the code nearest the channel pole.
  The run lasts 16,000 bits after the request plus two periods, and the pins
  are read at its end.
- The count. ``errors_after`` is the error count at dout over one whole PRBS7
  period that starts four bits after done rises.
- The code-map row. Each code receives the ``ber`` pattern through the same
  channel without offset or trim (``benches/model_ber.sp``, as ``make
  code-map`` runs it), which gives its eye height at op,on and its errors at
  dout. A static shift at op,on moves neither the eye's height nor, once
  calibrated, the decision, so these eyes stand for the trained die's. Each
  eye is divided by the model's op,on shift a trim step to give steps, and
  ``eye_shortfall_lsb`` is the widest code's eye less the chosen code's.

The bench fails when done never rises, on a missing pin level or figure and
on any ngspice error. It prints fail and clamped, the chosen code and trim,
the controller's own ``eye_lsb``, the bits from the request to done and the
code-map row.

Figures
-------

``signoff sim signoff/haber_lume.toml training --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot`` and ``training_slow --corner tt`` on
commit 9b13558, model parameters from the extracted gm_core and the other
blocks' schematics. Eyes are in trim steps.

.. list-table::
   :header-rows: 1

   * - Corner, channel
     - Die offset (mV)
     - Open codes
     - Widest code, eye
     - Chosen code, trim
     - Controller's eye
     - Shortfall
     - Errors after
     - Bits to done
   * - tt, 5 MHz
     - -35.5
     - 0 to 4
     - 0, 74.1
     - 0, 33
     - 72
     - 0
     - 0
     - 9,906
   * - ss_hot, 5 MHz
     - -37.0
     - 0 to 3
     - 0, 70.7
     - 0, 31
     - 69
     - 0
     - 0
     - 8,177
   * - ss_cold, 5 MHz
     - -36.0
     - 0 to 3
     - 0, 64.6
     - 0, 29
     - 62
     - 0
     - 0
     - 7,113
   * - ff_cold, 5 MHz
     - -34.7
     - 0 to 5
     - 1, 79.3
     - 1, 35
     - 78
     - 0
     - 0
     - 11,370
   * - ff_hot, 5 MHz
     - -35.1
     - 0 to 5
     - 1, 75.8
     - 1, 34
     - 74
     - 0
     - 0
     - 11,104
   * - tt, 1 MHz
     - -35.5
     - 1, 2
     - 2, 5.3
     - 2, 33
     - 2
     - 0
     - 0
     - 4,193

The controller picks code 1 at ff_cold and ff_hot, where the code nearest
the 5 MHz pole is 0, as design-review finding 16 asked. Training ends well
inside the 20,000-bit budget, because a code without an eye at the
calibrated trim is left after its first period. Through the 1 MHz channel at
tt the widest eye is only 5.3 steps (4.4 mV at op,on), and the controller
still finds it and receives the counted period without error. The trims of 29 to
35 steps null the die's -35 to -37 mV with the input-referred step of each
corner (1.0 to 1.25 mV).

Every channel and corner
------------------------

``make training-map`` runs the bench at the five corners through the channel
poles 0.7, 1, 1.4, 2, 2.8, 4 and 5 MHz and writes ``build/training_map/record.txt``,
one line a run beside that channel's code-map row. It counts a miss where a
code receives but training ends in fail, with a code that loses bits, with
errors after training or with an eye more than two steps short, and where no
code receives but fail stays low. TRAINING_MAP_RESULT
