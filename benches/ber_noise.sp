haber-lume output noise at op,on, the ber deck with its PRBS7 source held at its common mode
* The ber driver runs this deck at the code of its transient and integrates the
* noise density at op,on; the chain gain refers it to inp,inn.

.param code=0 fchan=5e6
.param rsource=50 rchannel=950
.param cchannel={1/(6.283185307*(rsource+rchannel)*fchan)}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

.include circuits/haber_lume.spice

* KLU gives wrong noise densities, so the noise run keeps the Sparse solver.
.option sparse

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* SOURCE AND RC CHANNEL
* The source and channel resistors stand for the line and its driver, so they
* carry noisy=0 and the figure is the chain's own noise.
Vsp sp 0 dc {vcm_in} ac 0.5
Vsn sn 0 dc {vcm_in} ac 0.5 180
Rsp sp chp {rsource} noisy=0
Rsn sn chn {rsource} noisy=0
Rchp chp inp {rchannel} noisy=0
Rchn chn inn {rchannel} noisy=0
Cchp inp 0 {cchannel}
Cchn inn 0 {cchannel}

* CODE PINS THROUGH LOGIC
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Xg0 code0 b0 vlogic 0 sg13g2_buf_1
Xg1 code1 b1 vlogic 0 sg13g2_buf_1
Xg2 code2 b2 vlogic 0 sg13g2_buf_1

.include benches/trim_pins.inc

* DEVICE AND ITS LOAD
Xdut inp inn code0 code1 code2 cal trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 dout vdd 0 haber_lume
Xload sink dout vlogic 0 sg13g2_buf_1
Cwire dout 0 20f

.control
* chain gain, inp,inn to op,on
* The gain is taken with cal low, since with cal high the input reaches neither
* side. The noise run then goes back to the run's own cal level.
op
let cal_level = v(cal)
set cal_level = $&cal_level
alter Vcal dc = 0
ac lin 1 1k 1k
let chain_gain = abs(v(xdut.op) - v(xdut.on)) / abs(v(inp) - v(inn))
echo "chain_gain = $&chain_gain"
alter Vcal dc = $cal_level

* noise density with every device's share
noise v(xdut.op, xdut.on) vsp dec 20 1k 1g 1

* post_amp loads
setplot noise1
* The integrated plot's sum for an OSDI device is wrong (it repeats an input-referred
* part), so each load is taken by its body thermal part, whose name needs quotes.
let load1 = "onoise_n.xdut.xamp.xcore.xrl1.nr1_body thermal noise"
let load2 = "onoise_n.xdut.xamp.xcore.xrl2.nr1_body thermal noise"
write ber_noise.raw onoise_spectrum load1 load2
setplot noise2
let load1_total = "onoise_total_n.xdut.xamp.xcore.xrl1.nr1_body thermal noise"
let load2_total = "onoise_total_n.xdut.xamp.xcore.xrl2.nr1_body thermal noise"
echo "onoise_total = $&onoise_total"
echo "xrl1_thermal_total = $&load1_total"
echo "xrl2_thermal_total = $&load2_total"
.endc
.end
