done rose a clock before the trim pins held the result
======================================================

In the first controller the last state set busy low and done high on the
same clock edge as it wrote the final trim, while the trim pins follow the
internal trim through an output register one clock later. A reader that
takes the trim when done rises then saw the previous trial's trim for one
clock. Training hid it, because the chosen trim is written a clock ahead in
the selection step. It showed when a calibration at full scale overrode the
trained trim in that last state: the bench's copy with the checker's guards
removed read trim -105 against the calibrated -127 in ``dout_stuck_low``.

The controller now raises done in a state of its own, one clock after the
result is written, so the pins hold the result when done rises. It costs one
bit, and calibration takes 441 bits instead of 440.
