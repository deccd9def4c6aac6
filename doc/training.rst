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
code receives but fail stays low. The record below comes from ``make
training-map CORES=7`` on the tree of commit f03d0a2 (35 runs, model
parameters from the extracted gm_core and the other blocks' schematics).
Eyes are the controller's own ``eye_lsb``, and the shortfall is measured on
the code-map row.

::

    corner   pole MHz  code_in  open codes   widest  chosen  fail  eye (steps)  shortfall  errors  bits
    ff_cold       0.7        7  none             3       7     1            0      13.53      14  3003
    ff_cold         1        6  2,3,4            3       2     0            2       2.50       0  6715
    ff_cold       1.4        4  1,2,3,4          3       2     0           13       3.98       0  8711
    ff_cold         2        2  1,2,3,4,5        3       2     0           34       1.50       0  9780
    ff_cold       2.8        1  0,1,2,3,4,5,6,7      2       2     0           50       0.00       0 12701
    ff_cold         4        1  0,1,2,3,4,5      1       1     0           68       0.00       0 11503
    ff_cold         5        0  0,1,2,3,4,5      1       1     0           76       0.00       0 11104
    ff_hot        0.7        7  none             3       7     1            0      12.92      16  3130
    ff_hot          1        5  2,3              3       2     0            3       1.60       0  5519
    ff_hot        1.4        4  1,2,3,4          3       2     0           13       2.47       0  8716
    ff_hot          2        2  1,2,3,4,5        2       2     0           34       0.00       0  9775
    ff_hot        2.8        1  0,1,2,3,4,5,6      2       1     0           46       2.26       0 12567
    ff_hot          4        1  0,1,2,3,4,5      1       1     0           65       0.00       0 10838
    ff_hot          5        0  0,1,2,3,4,5      1       1     0           71       0.00       0  9907
    ss_cold       0.7        5  none             1       5     1            0      15.43      20  3002
    ss_cold         1        3  1                1       3     1            0      13.04       8  3001
    ss_cold       1.4        2  0,1,2            1       1     0            7       0.00       0  5528
    ss_cold         2        1  0,1,2            1       1     0           22       0.00       0  7513
    ss_cold       2.8        1  0,1,2,3          1       1     0           35       0.00       0  8715
    ss_cold         4        0  0,1,2            0       0     0           54       0.00       0  7118
    ss_cold         5        0  0,1,2,3          0       0     0           62       0.00       0  7379
    ss_hot        0.7        5  none             1       5     1            0      17.51      19  3002
    ss_hot          1        3  1                1       1     0            2       0.00       0  4064
    ss_hot        1.4        2  0,1,2            1       1     0           10       0.00       0  5528
    ss_hot          2        1  0,1,2            1       1     0           28       0.00       0  7114
    ss_hot        2.8        1  0,1,2,3          1       1     0           41       0.00       0  8444
    ss_hot          4        0  0,1,2,3          0       0     0           59       0.00       0  7379
    ss_hot          5        0  0,1,2,3          0       0     0           70       0.00       0  7246
    tt            0.7        7  none             2       7     1            0      21.21      20  3130
    tt              1        4  1,2              2       2     0            2       0.00       0  4193
    tt            1.4        3  1,2,3            2       2     0           13       0.00       0  7253
    tt              2        2  0,1,2,3,4        2       2     0           30       0.00       0 10046
    tt            2.8        1  0,1,2,3,4,5      1       1     0           48       0.00       0 11104
    tt              4        0  0,1,2,3,4        1       1     0           58       0.00       0  8311
    tt              5        0  0,1,2,3,4        0       0     0           71       0.00       0  8842
    miss: ff_cold 1 MHz: eye 2.50 steps short of the widest code's
    miss: ff_cold 1.4 MHz: eye 3.98 steps short of the widest code's
    miss: ff_hot 1.4 MHz: eye 2.47 steps short of the widest code's
    miss: ff_hot 2.8 MHz: eye 2.26 steps short of the widest code's
    miss: ss_cold 1 MHz: fail rose although codes [1] receive; 8 errors after training; eye 13.04 steps short of the widest code's

- Through 0.7 MHz no code receives at any corner, and training raises fail
  at every corner. The fallback code_in then loses 14 to 20 bits, as the code
  map says it must.
- The other 25 runs keep a code within two steps of the widest and receive
  without error.
- Five runs are misses, and ``signoff/pending`` lists them. Through 1 and
  1.4 MHz at ff_cold and ff_hot and 2.8 MHz at ff_hot the controller keeps a
  lower code whose code-map eye is 2.3 to 4.0 steps short of the widest, and
  it receives without error. The controller measures each eye at dout at its
  own clock edge, where the slow channels' eyes are narrow in time and the
  slicer shrinks a small eye further, while the code map measures op,on at
  its own centre. At ff_cold through 1.4 MHz the widest code 3 has 19.1 steps
  at op,on, and the controller's tie to code 2 (13 steps at dout) means that
  it read code 3 below 15. We have not yet run the controller's eye of each
  code to confirm this.
- Through 1 MHz at ss_cold only code 1 receives, with a 2.0-step eye
  (2.0 mV at op,on). The controller finds no error-free trim there and raises
  fail, and the fallback code 3 loses 8 bits.
