.include gm_unit.spice
.include bias_gen.spice
.include gm_cmfb.spice

.subckt gm_core ap an eqp eqn ib_sf ib_amp ib_slc vdd vss

* BIAS
Xbias ib_sf ib_amp ib_slc vbp vbnf vcp vcn vref vdd vss bias_gen

* COMMON-MODE FEEDBACK
Xcmfb eqp eqn vref vcm vbp vdd vss gm_cmfb

* LEAD: GM1 CROSSED
Xgm1 an ap eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit

* LOAD: TWELVE DIODE-CONNECTED GM2
Xgm2a eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2b eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2c eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2d eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2e eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2f eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2g eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2h eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2i eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2j eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2k eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2l eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
.ends gm_core
