haber-lume training through the controller, Verilog-A model of the chain
* The training driver places the receiver's clock edge from a short run of this
* deck without a request, then runs it with train_req and reads the pins at the end.

.param code_in=0 bitrate=100e6 fchan=5e6 tbit={1/bitrate}
.param vpp=0.1 chain_offset=0
.param rsource=50 rchannel=950
.param cchannel={1/(6.283185307*(rsource+rchannel)*fchan)}
.param reset_at=50n train_at=200n tstop=170u tmax={tbit/20}
.param in0={code_in-2*floor(code_in/2)} in1={floor(code_in/2)-2*floor(code_in/4)} in2={floor(code_in/4)}
.param follower_gain=0.87 follower_rout=120 gm1=48e-6 gm_unit=48e-6 ro=5e6 cout=10e-15
.param ca_fixed=1.59e-12 ca_step=1.4e-12 cp=0.2e-12 cp_step=0 amp_gain=10 amp_pole=300e6
.param switch_r=0 trim_current=50e-9 slicer_range=2e-3 slicer_pole=150e6

* SUPPLY
Vdd vdd 0 {vdd}

* CONTROLLER AND TRANSMITTER
.include ctrl_cosim.inc
.param tx_low={vcm_in-vpp/4} tx_high={vcm_in+vpp/4}
Vrst rst_n 0 pwl(0 0 {reset_at} 0 {reset_at+100p} {vdd})
Vtrain train_req 0 pwl(0 0 {train_at} 0 {train_at+100p} {vdd})
Vcal_req cal_req 0 0
Vin0 code_in0 0 {vdd*in0}
Vin1 code_in1 0 {vdd*in1}
Vin2 code_in2 0 {vdd*in2}

* RC CHANNEL
Rsp tx_p chp {rsource}
Rsn tx_n chn {rsource}
Rchp chp inp {rchannel}
Rchn chn inn {rchannel}
Cchp inp 0 {cchannel}
Cchn inn 0 {cchannel}

* MODEL AND ITS LOAD
Nchain inp inn code0 code1 code2 cal trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 dout vdd 0 chain
.model chain haber_lume follower_gain={follower_gain} follower_rout={follower_rout}
+ gm1={gm1} gm_unit={gm_unit} ro={ro} cout={cout} ca_fixed={ca_fixed} ca_step={ca_step}
+ switch_r={switch_r} cp={cp} cp_step={cp_step} amp_gain={amp_gain} amp_pole={amp_pole}
+ trim_current={trim_current} slicer_range={slicer_range} slicer_pole={slicer_pole} offset={chain_offset}
Cwire dout 0 20f

* The model runs at ngspice's default reltol of 1e-3 instead of the project's 1e-4.
* At ff_cold the controller then chose the same code and trim with no error after
* training, its eye read 76 steps against 78, and the transient took 34 s against 57 s.
.option reltol=1e-3
.tran {tmax} {tstop} 0 {tmax}

.control
save vdd dout done fail cal tx_p tx_n nchain#op nchain#on code0 code1 code2 trim_sign trim0 trim1 trim2 trim3
save trim4 trim5 trim6 clamped busy eye0 eye1 eye2 eye3 eye4 eye5 eye6 eye7
run
rusage time
let slicer_in = v(nchain#op) - v(nchain#on)
let code_word = (v(code0) + 2 * v(code1) + 4 * v(code2)) / v(vdd)
let trim_magnitude = v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4) + 32 * v(trim5) + 64 * v(trim6)
let trim_word = (1 - 2 * v(trim_sign) / v(vdd)) * trim_magnitude / v(vdd)
write training.raw v(dout) slicer_in v(done) v(cal) v(tx_p) v(tx_n) code_word trim_word
* pins at the end and the status edges
let last = length(time) - 1
foreach pin code0 code1 code2 trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 done fail clamped busy eye0 eye1 eye2 eye3 eye4 eye5 eye6 eye7
  let level = v($pin)[last]
  echo "pin $pin $&level"
end
.endc
.end
