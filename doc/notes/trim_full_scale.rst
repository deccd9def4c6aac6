The trip point leaves the input range near the trim's end codes
================================================================

The full scale of the trim was first taken, like its step, as the shift of
the chain's trip point at codes -127 and 127, from a DC sweep of the input of
+/-0.4 V (``trim_steps.sp``, tt, extracted gm_core). At code 100 the trip sat
at 177 mV where the small-signal gain predicts 113 mV, and at the end codes
the sweep found no trip at all. gm1 is a single unit whose pair saturates
near 100 mV at its input, so the Gm-C lead's output, and with it op,on, cannot
follow the input far enough to cancel the trim's full 110 mV at op,on.

The trim is therefore referred to the input the usual way. Its step is still
the trip shift from code -16 to 16, where most dies calibrate (25 of the 30
samples of ``cal_residual`` at tt found a code within 16 steps of zero in a
``signoff sim`` run of ``trim``), and its full scale is the shift of op,on at the end codes with
the input shorted, divided by the chain's small-signal gain. Because gm1
compresses, a die that needs a large trim gets at least that much shift of
its trip point, so the figure is a lower bound of what the DAC moves.
