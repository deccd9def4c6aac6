haber-lume Verilog-A model, a bit pattern through the RC channel at one code
* The code map and the long-pattern run set the model's parameters from their
* own block measurements at this corner. The pattern file is prbs7.inc unless
* the driver writes its own beside a copy of this deck.

.param code=0 bitrate=100e6 fchan=5e6 bits=270
.param vpp=0.1 tedge=1n tbit={1/bitrate} tdelay=0 input_offset=0
.param rsource=50 rchannel=950
.param cchannel={1/(6.283185307*(rsource+rchannel)*fchan)}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.param tstop={bits*tbit} tstep={tbit/50}
.param follower_gain=0.87 follower_rout=120 gm1=48e-6 gm_unit=48e-6 ro=5e6 cout=10e-15
.param ca_fixed=1.59e-12 ca_step=1.4e-12 cp=0.2e-12 cp_step=0 amp_gain=10 amp_pole=300e6
.param switch_r=0 trim_current=50e-9 slicer_range=2e-3 slicer_pole=150e6 chain_offset=0

* SUPPLY
Vdd vdd 0 {vdd}

* PATTERN AND RC CHANNEL
.include prbs7.inc
Rsp sp chp {rsource}
Rsn sn chn {rsource}
Rchp chp inp {rchannel}
Rchn chn inn {rchannel}
Cchp inp 0 {cchannel}
Cchn inn 0 {cchannel}

* CODE PINS
Vc0 code0 0 {vdd*bit0}
Vc1 code1 0 {vdd*bit1}
Vc2 code2 0 {vdd*bit2}

.include benches/trim_pins.inc

* MODEL AND ITS LOAD
Nchain inp inn code0 code1 code2 cal trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 dout vdd 0 chain
.model chain haber_lume follower_gain={follower_gain} follower_rout={follower_rout}
+ gm1={gm1} gm_unit={gm_unit} ro={ro} cout={cout} ca_fixed={ca_fixed} ca_step={ca_step}
+ switch_r={switch_r} cp={cp} cp_step={cp_step} amp_gain={amp_gain} amp_pole={amp_pole}
+ trim_current={trim_current} slicer_range={slicer_range} slicer_pole={slicer_pole} offset={chain_offset}
Cwire dout 0 20f

.tran {tstep} {tstop} 0 {tstep}

.control
run
let slicer_in = v(nchain#op) - v(nchain#on)
write model_ber.raw v(dout) slicer_in
.endc
.end
