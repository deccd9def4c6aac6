* Top of the small chain
.subckt haber_lume inp code0 vdd vss
Xbuffer inp ap ib_sf vdd vss sf_buffer
Xbank ap eqp code0 vdd vss cap_bank
Xcore eqp ib_sf ib_amp ib_slc vdd vss gm_core
Xamp eqp eqn op on ib_amp vdd vss post_amp
Xslicer op on ib_slc vdd vss slicer
.ends haber_lume
