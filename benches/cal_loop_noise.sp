haber-lume output noise at op,on with cal high, from the calibration's noise source
* The cal_loop driver runs this deck with the copy of the top whose source
* v.xdut.vnoise sits between cal_mux and the gn follower, held at zero here. Its
* onoise over inoise is the gain from that source to op,on.

.param code=0
.param rsource=50 rchannel=950
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

.include circuits/haber_lume.spice

* KLU gives wrong noise densities, so the noise run keeps the Sparse solver.
.option sparse

.include benches/trim_pins.inc
.include benches/dc_chain.inc

.control
* op,on with ber's first bit at the input, untrimmed and cal low
alter Vcal dc = 0
alter Vdiff dc = -0.05
op
let op_first_bit_mv = 1000 * (v(xdut.op) - v(xdut.on))
echo "op_first_bit_mv = $&op_first_bit_mv"
let supply = v(vdd)
set level = $&supply

* NOISE WITH CAL HIGH, UNTRIMMED
alter Vdiff dc = 0
alter Vcal dc = $level
op
let cal_output_mv = 1000 * (v(xdut.op) - v(xdut.on))
echo "cal_output_mv = $&cal_output_mv"
noise v(xdut.op, xdut.on) v.xdut.vnoise dec 20 1k 1g 1

* The noise plots are numbered on from the operating points, so they are reached
* from the integrated plot that noise leaves current.
echo "onoise_total = $&onoise_total"
setplot previous
* poly loads, checked for thermal noise
let load1 = "onoise_n.xdut.xamp.xcore.xrl1.nr1_body thermal noise"
let load2 = "onoise_n.xdut.xamp.xcore.xrl2.nr1_body thermal noise"
write cal_loop_noise.raw onoise_spectrum inoise_spectrum load1 load2
.endc
.end
