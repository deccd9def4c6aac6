haber-lume closed-loop steps of the Gm-C lead and the eqp,eqn common-mode loop
* The steps driver fits the code's zero first and sets fchan to it, so the
* channel pole is cancelled and the Gm-C lead's own loop shows in the step.

.param code=0 fchan=5e6
.param rsource=50 rchannel=950 vstep=0.1 tedge=1n
.param icm=2u tdiff=50n tcm=2.1u tstop=3u
.param cchannel={1/(6.283185307*(rsource+rchannel)*fchan)}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

.include circuits/haber_lume.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* DIFFERENTIAL STEP AND RC CHANNEL
* one bit's transition, -50 mV to +50 mV, with a real edge
Vsp sp 0 pwl(0 {vcm_in-vstep/4} {tdiff} {vcm_in-vstep/4} {tdiff+tedge} {vcm_in+vstep/4})
Vsn sn 0 pwl(0 {vcm_in+vstep/4} {tdiff} {vcm_in+vstep/4} {tdiff+tedge} {vcm_in-vstep/4})
Rsp sp chp {rsource}
Rsn sn chn {rsource}
Rchp chp inp {rchannel}
Rchn chn inn {rchannel}
Cchp inp 0 {cchannel}
Cchn inn 0 {cchannel}

* COMMON-MODE CURRENT STEP
* Equal currents into eqp and eqn move only the common mode, so only the
* CMFB loop answers.
Icmp 0 xdut.eqp pwl(0 0 {tcm} 0 {tcm+tedge} {icm})
Icmn 0 xdut.eqn pwl(0 0 {tcm} 0 {tcm+tedge} {icm})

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

.tran 0.1n {tstop} 0 0.5n

.control
save xdut.eqp xdut.eqn
run
let lead_out = v(xdut.eqp) - v(xdut.eqn)
let eq_cm = (v(xdut.eqp) + v(xdut.eqn)) / 2
write steps.raw lead_out eq_cm
.endc
.end
