A fixed receiver clock lost the widest code on slow channels
=============================================================

The first ``training`` bench placed one receiver clock edge at the centre of
code_in's dout eye and kept it for the whole preamble. The centre of dout's
eye moves with the code, by up to 0.3 UI from code 0 to code 7 and by about
0.07 UI a code through the slow channels, where the eyes are also narrow in
time. Through the 1.4 MHz channel at tt the controller then read code 2's eye
off its centre and kept code 1, 6.4 steps short of the widest, and through
the 1 MHz channel it found no eye at all and raised fail, because code_in 4
does not receive there. A second cause hid in the first: the transmitter's
delay was taken as 0.5 ns from the clock edge while the run showed 1.5 ns.

The bench now measures the transmitter's delay from its own output and the
centre of every code's eye in a short run each, and the receiver's edge
follows the code that the controller sets, as a clock recovery does. Both
channels then chose the widest code (``training`` and ``training_slow`` on
commit 9b13558, model). The remaining slow-channel misses of ``make
training-map`` are listed in ``signoff/pending``.
