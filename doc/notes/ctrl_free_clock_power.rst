The controller on a free clock drew more than the chain
=======================================================

The first routed controller ran every flip-flop on the free 100 MHz bit
clock, busy or not. A vectorless estimate of that routed block at the typical
corner (OpenROAD ``report_power``, dout toggling half the time, the other
inputs still) gave 3.1 mW while idle, almost all of it in the 306 flip-flops'
clock pins and in the clock tree, more than the whole chain's 2.0 mW at tt.
The controller works for at most 159 us after a request and idles for the
rest of the receiver's life.

The logic's clock now passes an integrated clock gate (sg13g2_lgcp_1), open
from a request until the report is out. Only the reset synchronizer, the two
request flops and the tree up to the gate run free. The same estimate on the
gated block (``make flow-power``) gives 3.3 mW busy and 0.25 mW idle. Most
of the idle figure is in the delay buffers with which the clock tree
balances the free flops against the gated ones.
