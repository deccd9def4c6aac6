Bias settling on the slow ramp at ss_cold
=========================================

With the first bias core, ``startup`` gave 5.12 us for the bias current on the
100 us ramp at ss_cold, over the 5 us limit. The start-up circuit was not the
cause. The core's current still moved with the supply (a sensitivity of 0.41,
mostly from the short upper devices of the self-cascode NMOS mirror), so the
current kept drifting while the supply finished its ramp.

Fix: the upper self-cascode devices of the mirror and the cascode bias
(``Xmn1``, ``Xmn2``, ``Xmn3``, ``Xncp``) went from L = 1 to 3 um, which took the
sensitivity to 0.33 (a DC sweep of the bias current against supply at ss_cold,
not kept as a bench). ``startup`` in the whole ``signoff run`` now gives at
most 3.75 us, at ss_cold.

On the slow ramp the core also starts from leakage at about 0.4 V of supply,
before the start-up detector is active, so the planted dead start-up is caught
by the 1 us ramp only. That is how the core behaves, not a gap in the bench.
