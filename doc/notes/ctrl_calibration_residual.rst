The controller's search left the trim a step and a half off
===========================================================

The first controller ended calibration with the successive-approximation
search alone, each decision the majority of 16 dout samples. On the bench's
case ``calibration_positive`` (stand-in offset 23.4 steps, noise of two steps
rms on each sample, seed 11) it returned trim 22, 1.4 steps from the offset,
against the bench's bar of one step. ``calibration_negative`` (-37.7 steps,
seed 12) returned -37 and passed.

The search has no redundancy. When the offset lies within a step of a trial
point, a 16-sample vote with two steps of noise is wrong about one time in
three, and a wrong late bit leaves an error that the remaining bits cannot
take back. A vote of 16 samples at two steps of noise leaves about 0.6 steps
of decision noise, so a residual over one step is common rather than rare.

The controller now follows the search with a fine step. It counts dout over
64 samples at the result and at each neighbour and keeps the trim whose count
lies nearest half high, with the result kept on a tie. At 1.4 steps from the
offset the counts at the result and at its better neighbour are about 16 and
5 away from half, against a spread of 4, so a search that ended a step off is
moved back. The step costs 207 bits. On the same two
cases the result is 23 and -38, and the whole calibration takes 441 bits.
