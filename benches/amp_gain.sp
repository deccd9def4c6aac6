haber-lume post_amp gain and output pole inside the chain
* The chain at its operating point, driven differentially at its input. The
* post_amp's gain is op,on over eqp,eqn, loaded by the slicer as in use.

.include circuits/haber_lume.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* SOURCE
Vsp sp 0 dc {vcm_in} ac 0.5
Vsn sn 0 dc {vcm_in} ac 0.5 180
Rsp sp inp 1k
Rsn sn inn 1k

.include benches/trim_pins.inc

* DEVICE AND ITS LOAD
Xdut inp inn 0 0 0 cal trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 dout vdd 0 haber_lume
Xload sink dout vlogic 0 sg13g2_buf_1
Cwire dout 0 20f

.control
op
let show_op = 1000 * (v(xdut.op) + v(xdut.on)) / 2
echo "cm_op_mv = $&show_op"

ac dec 20 1e5 3e9
let amp = abs((v(xdut.op) - v(xdut.on)) / (v(xdut.eqp) - v(xdut.eqn)))
let chain = abs((v(xdut.op) - v(xdut.on)) / (v(inp) - v(inn)))
let amp_dc = amp[0]
let chain_dc = chain[0]
meas ac amp_pole when amp = {0.7071 * amp_dc}
let pole_mhz = amp_pole / 1e6
echo "amp_gain = $&amp_dc"
echo "chain_gain = $&chain_dc"
echo "amp_pole_mhz = $&pole_mhz"
.endc
.end
