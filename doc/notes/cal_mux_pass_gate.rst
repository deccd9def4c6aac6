cal_mux's always-on gate was wired off
======================================

In the first cal_mux the gate from inp to gp took vss on its NMOS gate and vdd
on its PMOS gate, so it never conducted and gp floated. ``offset`` on its 30
fixed seeds at tt read trip points 40 to 100 mV off those of the chain
without the mux, five samples found no trip point at all, and the run took
twice as long as before. The gate's controls were swapped to vdd and vss, and
the same 30 seeds then read the earlier offsets to within 0.1 uV.
