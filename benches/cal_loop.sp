haber-lume calibration through the controller, whole chain in a transient
* The cal_loop driver runs this deck with a copy of the top that carries a noise
* source in front of the gn follower, and with the controller compiled into the
* run folder. Run by hand, it takes the plain top and needs ctrl_cosim beside it.

.param code=0 bitrate=100e6 tbit={1/bitrate}
.param tedge=100p tstep=0.5n tmax=0.25n
.param first_bit=-0.05
.param treset={4*tbit} tinput={6*tbit} tcal={10*tbit}
.param cal_bits=441 margin_bits=10
.param tstop={tcal+(cal_bits+margin_bits)*tbit}
.param rsource=50 rchannel=950
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

.include circuits/haber_lume.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* DIFFERENTIAL SOURCE
* The operating point sees ber's first bit, so the first point of op,on is the
* die's op_first_bit_mv. The input returns to zero difference before cal_req.
Vdiff diff 0 pwl(0 {first_bit} {tinput} {first_bit} {tinput+tbit} 0)
Bsp sp 0 v = {vcm_in} + v(diff)/2
Bsn sn 0 v = {vcm_in} - v(diff)/2
Rsp sp chp {rsource}
Rsn sn chn {rsource}
Rchp chp inp {rchannel}
Rchn chn inn {rchannel}

* CONTROLLER INPUTS
* The bit clock runs inside the logic and rises at tbit/2 in every bit. No preamble is sent.
Vrst rst_n 0 pwl(0 0 {treset} 0 {treset+tedge} {vdd})
Vcalreq cal_req 0 pwl(0 0 {tcal} 0 {tcal+tedge} {vdd})
Vtrain train_req 0 0
Vcode0 code_in0 0 {vdd*bit0}
Vcode1 code_in1 0 {vdd*bit1}
Vcode2 code_in2 0 {vdd*bit2}

* CODE PINS THROUGH LOGIC
* The buffers stand where ber and the DC benches have theirs, ahead of the chain,
* because a mismatch sample draws its devices in instance order.
Xg0 pin_code0 code0 vlogic 0 sg13g2_buf_1
Xg1 pin_code1 code1 vlogic 0 sg13g2_buf_1
Xg2 pin_code2 code2 vlogic 0 sg13g2_buf_1

* DEVICE AND ITS LOAD
Xdut inp inn pin_code0 pin_code1 pin_code2 cal trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 dout vdd 0 haber_lume
Xload sink dout vlogic 0 sg13g2_buf_1
Cwire dout 0 20f

.include benches/ctrl_cosim.inc

* The noise source is a B-source without breakpoints, so the step limit sets where
* the integrator meets its corners. The driver sets tmax to half the spacing.
* The transient runs at ngspice's default reltol of 1e-3 instead of the project's
* 1e-4. The step and reltol come from a comparison at every corner (Simulation
* cost). The residual is read at 1e-4 in its own DC run.
.option reltol=1e-3
.tran {tstep} {tstop} 0 {tmax} ; half the noise spacing, so op,on keeps its noise

.control
save vdd cal_req cal done fail busy trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 xdut.op xdut.on dout code0 code1 code2
run
rusage time
let slicer_in = v(xdut.op) - v(xdut.on)
let code_word = (v(code0) + 2 * v(code1) + 4 * v(code2)) / v(vdd)
let trim_magnitude = v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4) + 32 * v(trim5) + 64 * v(trim6)
let trim_word = (1 - 2 * v(trim_sign) / v(vdd)) * trim_magnitude / v(vdd)
write cal_loop.raw v(cal_req) v(cal) v(done) v(fail) v(busy) v(trim_sign) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) slicer_in v(dout) code_word trim_word
.endc
.end
