haber-lume loop gains: eqp,eqn common mode, gm2 array, post_amp output common mode, trim_dac reference
* The chain is rebuilt here from the inner subcircuits with every loop open at
* one point, in two identical copies: voltage injection in A, current injection
* in B (Middlebrook's double injection). One loop is excited at a time and the
* others stay closed through their 0 V probes. The post_amp loop must see the
* lead's real common-mode impedance at eqp,eqn: with a 1.7 kohm resistor in its
* place the margin read 32 degrees instead of 77. Codes 0 and 7 are both run.

.param code=0 rsource=50 rchannel=950
.param fchan={50e-6/(6.283185307*(1.59e-12+1.4e-12*code))}
.param cchannel={1/(6.283185307*(rsource+rchannel)*fchan)}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* SCHEMATIC SUBCIRCUITS OF GM_CORE
* gm_core itself may be the extracted layout, which has none of these inside.
.include circuits/gm_unit.spice
.include circuits/gm_cmfb.spice
.include circuits/bias_gen.spice

* CHAIN WITH ITS LOOPS OPEN
* vcmo is the Gm-C lead CMFB output and vcmi the units' CM input; eqpi,eqni are the
* gm2 gates; ctlo is the post_amp CMFB output and ctli its sink gates; trefo and
* trefi are node a and XM2's gate of a trim_dac reference rebuilt from the
* schematic's trim_reference. It hangs on ib_amp beside the closed trim_dac,
* which loads op,on at code 0. Its c carries XM3 alone: the binary sources'
* gates there moved the margin by 0.1 degree.
.subckt chain_open inp inn code0 code1 code2 vcmo vcmi eqpi eqni eqp eqn ctlo ctli trefo trefi vdd vss
Xbuffer gp gn ap an ib_sf vdd vss sf_buffer
Xbank ap an eqp eqn code0 code1 code2 vdd vss cap_bank
Xbias ib_sf ib_amp ib_slc vbp vbnf vcp vcn vref vdd vss bias_gen
Xcmfb eqp eqn vref vcmo vbp vdd vss gm_cmfb
Xgm1 an ap eqp eqn vbp vcp vcn vbnf vcmi vdd vss gm_unit
Xgm2a eqpi eqni eqp eqn vbp vcp vcn vbnf vcmi vdd vss gm_unit
Xgm2b eqpi eqni eqp eqn vbp vcp vcn vbnf vcmi vdd vss gm_unit
Xgm2c eqpi eqni eqp eqn vbp vcp vcn vbnf vcmi vdd vss gm_unit
Xgm2d eqpi eqni eqp eqn vbp vcp vcn vbnf vcmi vdd vss gm_unit
Xgm2e eqpi eqni eqp eqn vbp vcp vcn vbnf vcmi vdd vss gm_unit
Xgm2f eqpi eqni eqp eqn vbp vcp vcn vbnf vcmi vdd vss gm_unit
Xgm2g eqpi eqni eqp eqn vbp vcp vcn vbnf vcmi vdd vss gm_unit
Xgm2h eqpi eqni eqp eqn vbp vcp vcn vbnf vcmi vdd vss gm_unit
Xgm2i eqpi eqni eqp eqn vbp vcp vcn vbnf vcmi vdd vss gm_unit
Xgm2j eqpi eqni eqp eqn vbp vcp vcn vbnf vcmi vdd vss gm_unit
Xgm2k eqpi eqni eqp eqn vbp vcp vcn vbnf vcmi vdd vss gm_unit
Xgm2l eqpi eqni eqp eqn vbp vcp vcn vbnf vcmi vdd vss gm_unit
Xweqp eqp vss cparasitic c=5f
Xweqn eqn vss cparasitic c=5f
Xwcm vcmi vss cparasitic c=10f
Xwbp vbp vss cparasitic c=10f
Xampref ib_amp ref cas tail vdd vss post_amp_ref
Xampcore eqp eqn op on ctli cas tail ib_amp vdd vss post_amp_core
Xampcmfb op on ref ctlo ib_amp vdd vss post_amp_cmfb
Xslicer op on dout ib_slc vdd vss slicer
Xload sink dout vdd vss sg13g2_buf_1
Cwire dout vss 20f
Xcal inp inn vss gp gn vdd vss cal_mux
Xtrim op on vss vss vss vss vss vss vss vss ib_amp vdd vss trim_dac
Xtref trefo trefi tref_c ib_amp vdd vss trim_reference
.ends chain_open

* An idle, unpowered gm_core makes the netlister load the file that holds its inner subcircuits.
Xidle 0 0 0 0 0 0 0 0 0 gm_core
Xidle2 0 0 0 0 0 0 0 post_amp

* SUPPLIES, CHANNEL AND CODE
* The follower's output impedance depends on what drives its gate, so the
* inputs see the RC channel at the code's nominal zero.
Vdd vdd 0 {vdd}
Vin vin 0 {vcm_in}
Rsp vin chp {rsource}
Rsn vin chn {rsource}
Rchp chp inp {rchannel}
Rchn chn inn {rchannel}
Cchp inp 0 {cchannel}
Cchn inn 0 {cchannel}
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Xg0 code0 b0 vdd 0 sg13g2_buf_1
Xg1 code1 b1 vdd 0 sg13g2_buf_1
Xg2 code2 b2 vdd 0 sg13g2_buf_1

* COPY A: VOLTAGE INJECTION
Xa inp inn code0 code1 code2 vcmoa vcmia eqpia eqnia eqpa eqna ctloa ctlia trefoa trefia vdd 0 chain_open
Vcmv vcmia vcmoa dc 0 ac 0
Vdpv eqpia eqpa dc 0 ac 0
Vdnv eqnia eqna dc 0 ac 0
Vctv ctlia ctloa dc 0 ac 0
Vtrv trefia trefoa dc 0 ac 0

* COPY B: CURRENT INJECTION
Xb inp inn code0 code1 code2 vcmob vcmib eqpib eqnib eqpb eqnb ctlob ctlib trefob trefib vdd 0 chain_open
Vcmi vcmib vcmob dc 0
Icmi 0 vcmib dc 0 ac 0
Vdpi eqpib eqpb dc 0
Vdni eqnib eqnb dc 0
Idpi 0 eqpib dc 0 ac 0
Idni 0 eqnib dc 0 ac 0
Vcti ctlib ctlob dc 0
Icti 0 ctlib dc 0 ac 0
Vtri trefib trefob dc 0
Itri 0 trefib dc 0 ac 0

.control
echo "netlist: gm_core rebuilt here from its schematic subcircuits, never the extracted layout; trim_dac reference rebuilt from its schematic subcircuit"
foreach level 0 7
  alterparam code = $level
  reset
  op

  * EQP,EQN COMMON MODE
  alter vcmv acmag=1
  alter icmi acmag=1
  ac dec 40 1e4 3e9
  let tv = -v(vcmoa)/v(vcmia)
  let ia = -i(vcmi)
  let ti = -ia/(ia+1)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac cross_hz when loop_db=0
  meas ac cross_deg find loop_deg at=cross_hz
  let phase_margin_deg = 180 + cross_deg
  echo "cmfb loop, code $level: crossover $&cross_hz Hz"
  echo "phase_margin_deg = $&phase_margin_deg"
  alter vcmv acmag=0
  alter icmi acmag=0

  * GM2 ARRAY, DIFFERENTIAL
  alter vdpv acmag=1
  alter vdnv acmag=-1
  alter idpi acmag=1
  alter idni acmag=-1
  ac dec 40 1e4 3e9
  let tv = -v(eqpa)/v(eqpia)
  let ia = -i(vdpi)
  let ti = -ia/(ia+1)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac cross_hz when loop_db=0
  meas ac cross_deg find loop_deg at=cross_hz
  let phase_margin_deg = 180 + cross_deg
  echo "gm2 array loop, code $level: crossover $&cross_hz Hz"
  echo "phase_margin_deg = $&phase_margin_deg"
  alter vdpv acmag=0
  alter vdnv acmag=0
  alter idpi acmag=0
  alter idni acmag=0

  * POST_AMP OUTPUT COMMON MODE
    alter vctv acmag=1
    alter icti acmag=1
    ac dec 40 1e4 3e9
    let tv = -v(ctloa)/v(ctlia)
    let ia = -i(vcti)
    let ti = -ia/(ia+1)
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac cross_hz when loop_db=0
    meas ac cross_deg find loop_deg at=cross_hz
    let phase_margin_deg = 180 + cross_deg
    echo "post_amp cmfb loop, code $level: crossover $&cross_hz Hz"
    echo "phase_margin_deg = $&phase_margin_deg"
    alter vctv acmag=0
    alter icti acmag=0
end

* TRIM_DAC REFERENCE
* Run once, at the last code: the loop sits on ib_amp and sees no Gm-C node.
alter vtrv acmag=1
alter itri acmag=1
ac dec 40 1e4 3e9
let tv = -v(trefoa)/v(trefia)
let ia = -i(vtri)
let ti = -ia/(ia+1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let cross_hz = -1
meas ac cross_hz when loop_db=0
if cross_hz > 0
  meas ac cross_deg find loop_deg at=cross_hz
  let phase_margin_deg = 180 + cross_deg
  echo "trim_dac reference loop: crossover $&cross_hz Hz"
  echo "phase_margin_deg = $&phase_margin_deg"
else
  * A reference loop without a crossover in the sweep is broken, so the row must fail.
  echo "trim_dac reference loop: no crossover below 3 GHz"
  echo "phase_margin_deg = 0"
end
.endc
.end
