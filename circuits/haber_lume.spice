* haber-lume top level: post-equalizer and slicer
* cal_mux and trim_dac come after every other block, so a mismatch sample draws
* the same devices in the existing blocks as before they were added.
.subckt haber_lume inp inn code0 code1 code2 cal trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 dout vdd vss
Xbuffer gp gn ap an ib_sf vdd vss sf_buffer
Xbank ap an eqp eqn code0 code1 code2 vdd vss cap_bank
Xcore ap an eqp eqn ib_sf ib_amp ib_slc vdd vss gm_core
Xamp eqp eqn op on ib_amp vdd vss post_amp
Xslicer op on dout ib_slc vdd vss slicer
Xcal inp inn cal gp gn vdd vss cal_mux
Xtrim op on trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 ib_amp vdd vss trim_dac
.ends haber_lume
