The calibration transient lost a tenth of its noise
===================================================

``cal_loop`` sizes its seeded noise source so that op,on carries the rms of
the bench's own ``.noise`` run, with cal high. The source is a B-source PWL
with points 0.5 ns apart, which sets no breakpoints, and the transient's
largest step was the same 0.5 ns. At reltol 1e-3 the integrator then took most
steps at that limit, its points fell between the source's corners and cut
them, and op,on's rms over the controller's settling wait read 0.864 to 0.910
of the ``.noise`` figure over the five corners (run on commit 74dd046). The
search then decided on less noise than the chain makes.

The largest step is now half the spacing. op,on's rms reads 0.974 to 0.996 of
the ``.noise`` figure at the five corners, at 0 to 14% more CPU, and the row
``cal_loop_noise`` holds it between 0.95 and 1.05. Scaling the source by the
measured ratio gave the same codes at tt and ff_hot at no extra cost, but it
leaves the cause in place. The comparison is in ``doc/simulation_cost.rst``.
