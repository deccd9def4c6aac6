.include gm_unit.spice
.include bias_gen.spice

.subckt gm_cmfb eqp eqn vref vcm vbp vdd vss

* SENSE AND REFERENCE PAIRS
Xtail ct vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=8    ; eight bias units
Xsp sd eqp ct ct sg13_lv_pmos w=4u l=0.5u ng=1
Xsn sd eqn ct ct sg13_lv_pmos w=4u l=0.5u ng=1
Xref vcm vref ct ct sg13_lv_pmos w=8u l=0.5u ng=2
Xdis sd sd vss vss sg13_lv_nmos w=8u l=3u ng=8      ; matches the drain voltage of the reference side

* SINK CONTROL
* The sinks are driven from the reference side, so eqp,eqn high turns them
* harder on and a power-up with eqp,eqn near vdd pulls itself down.
Xdio vcm vcm vss vss sg13_lv_nmos w=8u l=3u ng=8     ; half the tail at balance, about 1:11 to each sink
.ends gm_cmfb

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
