* haber-lume top level: post-equalizer and slicer
.subckt haber_lume inp inn code0 code1 code2 dout vdd vss
Xbuffer inp inn ap an ib_sf vdd vss sf_buffer
Xbank ap an eqp eqn code0 code1 code2 vdd vss cap_bank
Xcore ap an eqp eqn ib_sf ib_amp ib_slc vdd vss gm_core
Xamp eqp eqn op on ib_amp vdd vss post_amp
Xslicer op on dout ib_slc vdd vss slicer
.ends haber_lume
