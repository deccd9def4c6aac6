haber-lume equalizer AC response, one code, channel pole at fchan
* The eq_ac driver runs this deck twice: once to fit the code's zero from the
* lead response, then with fchan set to that zero for the chain response.

.param code=0 fchan=5e6
.param rsource=50 rchannel=950
.param cchannel={1/(6.283185307*(rsource+rchannel)*fchan)}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

.include circuits/haber_lume.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* SOURCE AND RC CHANNEL
Vsp sp 0 dc {vcm_in} ac 0.5
Vsn sn 0 dc {vcm_in} ac 0.5 180
Rsp sp chp {rsource}
Rsn sn chn {rsource}
Rchp chp inp {rchannel}
Rchn chn inn {rchannel}
Cchp inp 0 {cchannel}
Cchn inn 0 {cchannel}

* CODE PINS THROUGH LOGIC
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Xg0 code0 b0 vlogic 0 sg13g2_buf_1
Xg1 code1 b1 vlogic 0 sg13g2_buf_1
Xg2 code2 b2 vlogic 0 sg13g2_buf_1

* FOLLOWER OUTPUT PROBE
Irout 0 xdut.ap dc 0 ac 0

.include benches/trim_pins.inc

* DEVICE AND ITS LOAD
Xdut inp inn code0 code1 code2 cal trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 dout vdd 0 haber_lume
Xload sink dout vlogic 0 sg13g2_buf_1
Cwire dout 0 20f

.control
* Each ac solves its own operating point, so no op comes first.
ac dec 40 1e3 2e9
let sig = v(sp) - v(sn)
let lead_in = v(xdut.ap) - v(xdut.an)
let lead_out = v(xdut.eqp) - v(xdut.eqn)
let chain_out = v(xdut.op) - v(xdut.on)
write eq_ac.raw sig lead_in lead_out chain_out

* follower output resistance, 1/(gm + gmb) with the sink's ro
alter vsp acmag=0
alter vsn acmag=0
alter irout acmag=1
ac lin 1 1e6 1e6
let rout = real(v(xdut.ap))
echo "follower_rout_ohm = $&rout"
.endc
.end
