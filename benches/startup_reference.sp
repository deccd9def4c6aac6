haber-lume start-up reference: the chain without its start-up circuit at its operating point
* The startup driver runs this deck first and hands its four figures to the
* ramp deck, so the reference chain is solved once and not through each ramp.

* SCHEMATIC SUBCIRCUITS OF GM_CORE
* gm_core itself may be the extracted layout, which has none of these inside.
.include circuits/gm_unit.spice
.include circuits/gm_cmfb.spice
.include circuits/bias_gen.spice

* GM_CORE WITHOUT ITS START-UP, FOR THE REFERENCE
.subckt core_nostart ap an eqp eqn ib_sf ib_amp ib_slc vdd vss
Xcore vbg vbn ib_sf ib_amp ib_slc vbp vbnf vcp vcn vref vdd vss bias_core
Xcmfb eqp eqn vref vcm vbp vdd vss gm_cmfb
Xgm1 an ap eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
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
.ends core_nostart

* CHAIN AROUND A CORE
* The bias current is read as the current into sf_buffer's ibias pin, through
* a 0 V source between the sense ports. cal and the trim code sit at 0.
.subckt chain_nostart inp inn sense_in sense_out dout vdd vss
Xbuffer gp gn ap an sense_out vdd vss sf_buffer
Xg0 code vss vdd vss sg13g2_buf_1
Xbank ap an eqp eqn code code code vdd vss cap_bank
Xcore ap an eqp eqn sense_in ib_amp ib_slc vdd vss core_nostart
Xamp eqp eqn op on ib_amp vdd vss post_amp
Xslicer op on dout ib_slc vdd vss slicer
Xcal inp inn vss gp gn vdd vss cal_mux
Xtrim op on vss vss vss vss vss vss vss vss ib_amp vdd vss trim_dac
.ends chain_nostart

* REFERENCE
* The nodeset steers the operating point away from the zero-current state,
* which is also a solution of the core without its start-up.
Vddr vddr 0 {vdd}
Vinr vinr 0 {vcm_in}
Rinpr vinr inpr 1k
Rinnr vinr innr 1k
Xref inpr innr sfr sfmr doutr vddr 0 chain_nostart
Vsfr sfr sfmr 0
Xloadr sinkr doutr vddr 0 sg13g2_buf_1
Cwirer doutr 0 20f
.nodeset v(xref.xcore.vbn)=0.4 v(xref.xcore.vbg)={vdd-0.45} v(xref.xcore.vbp)={vdd-0.55} v(xref.xcore.vcp)={vdd-0.85} v(xref.xcore.vcn)=0.53

.control
echo "netlist: reference core rebuilt from its schematic subcircuits"
op
let iref = i(vsfr)
let cmref = (v(xref.eqp) + v(xref.eqn))/2
let ocmref = (v(xref.op) + v(xref.on))/2
let trefref = v(xref.xtrim.xref.b)
echo "iref = $&iref"
echo "cmref = $&cmref"
echo "ocmref = $&ocmref"
echo "trefref = $&trefref"
.endc
.end
