haber-lume model parameters: follower, Ca, Cp and post_amp at one code
* The chain is cut at ap,an. The follower drives nothing, so its open-circuit
* gain and output resistance are its Thevenin source. ap,an are held at the
* follower's output level and eqp,eqn reach their sources through 1 F, as in
* the unit bench. A second bank, alone between held nodes, gives Ca.
* Admittances are per side: (current into p - current into n) over the
* differential voltage.

.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* CODE PINS THROUGH LOGIC
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Xg0 code0 b0 vlogic 0 sg13g2_buf_1
Xg1 code1 b1 vlogic 0 sg13g2_buf_1
Xg2 code2 b2 vlogic 0 sg13g2_buf_1
Xh0 hcode0 b0 vlogic 0 sg13g2_buf_1
Xh1 hcode1 b1 vlogic 0 sg13g2_buf_1
Xh2 hcode2 b2 vlogic 0 sg13g2_buf_1

* FOLLOWER, OUTPUT OPEN
Vsp inp 0 dc {vcm_in} ac 0
Vsn inn 0 dc {vcm_in} ac 0
Irout 0 fp dc 0 ac 0
Xbuffer inp inn fp fn ib_sf vdd 0 sf_buffer

* LEAD, POST_AMP AND SLICER
Vap ap 0 dc {vcm_in} ac 0
Van an 0 dc {vcm_in} ac 0
Vdp xp 0 dc 0 ac 0
Vdn xn 0 dc 0 ac 0
Chp xp eqp 1
Chn xn eqn 1
Xbank ap an eqp eqn code0 code1 code2 vdd 0 cap_bank
Xcore ap an eqp eqn ib_sf ib_amp ib_slc vdd 0 gm_core
Xamp eqp eqn op on ib_amp vdd 0 post_amp
Xslicer op on dout ib_slc vdd 0 slicer
Xload sink dout vlogic 0 sg13g2_buf_1
Cwire dout 0 20f

* BANK ALONE
Vha hap 0 dc {vcm_in} ac 0
Vhb han 0 dc {vcm_in} ac 0
Vhp heqp 0 dc 0 ac 0
Vhn heqn 0 dc 0 ac 0
Xhold hap han heqp heqn hcode0 hcode1 hcode2 vdd 0 cap_bank

* TRIM_DAC AT CODE 0
Xtrim op on 0 0 0 0 0 0 0 0 ib_amp vdd 0 trim_dac

.control
let flow = 100e3

* OPERATING POINT, AP,AN AT THE FOLLOWER'S LEVEL
op
let apcm = (v(fp) + v(fn)) / 2
set apcm = $&apcm
let show = 1000 * apcm
echo "ap_level_mv = $&show"
alter @vap[dc] = $apcm
alter @van[dc] = $apcm
alter @vha[dc] = $apcm
alter @vhb[dc] = $apcm
op
let eqcm = (v(eqp) + v(eqn)) / 2
set eqcm = $&eqcm
alter @vhp[dc] = $eqcm
alter @vhn[dc] = $eqcm
let show = 1000 * eqcm
echo "eq_level_mv = $&show"

* FOLLOWER GAIN
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
alter @vsn[acphase] = 180
ac lin 1 $&flow $&flow
let gain = real((v(fp) - v(fn)) / (v(inp) - v(inn)))
echo "follower_gain = $&gain"

* FOLLOWER OUTPUT RESISTANCE
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @irout[acmag] = 1
ac lin 1 $&flow $&flow
let rout = real(v(fp))
echo "follower_rout_ohm = $&rout"
alter @irout[acmag] = 0

* EQP,EQN DRIVEN, AP,AN HELD; BANK ALONE DRIVEN FROM ITS AP SIDE
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
alter @vdn[acphase] = 180
alter @vha[acmag] = 0.5
alter @vhb[acmag] = 0.5
alter @vhb[acphase] = 180
ac dec 40 1e5 5e9
let ypp = i(vdn) - i(vdp)
let yca = i(vhp) - i(vhn)
let amp = (v(op) - v(on)) / (v(eqp) - v(eqn))
write parts.raw ypp yca amp
.endc
.end
