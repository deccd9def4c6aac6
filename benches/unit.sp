haber-lume unit transconductance, output resistance and output capacitance in the drawn gm_core
* eqp,eqn reach their sources through 1 F, so at DC they sit at the operating
* common mode that the gm2 loads and the CMFB set, and at fmeas they are held
* or driven. Admittances are per side: (current into eqp - current into eqn)
* over the differential voltage.
*
* gm_us is gm1's short-circuit transconductance with ap,an at acm. For ro and
* Cout, ap,an move to the eqp,eqn common mode so that all 13 units share one
* operating point. Then
*   Ypp = 12 (Ygm + Yo + jwCin) + Yo + jwCrest   (eqp,eqn driven, ap,an held)
*   Ygm = gm1 from ap,an with an following eqp, Cin from the ap,an port
* and Ypp - 12 (Ygm + jwCin) = 13 Yo + jwCrest. ro_kohm is one unit's output
* resistance; cout_ff is one unit's output capacitance plus a thirteenth of
* the CMFB sense gates and the eqp,eqn wiring (Crest).

.param acm=0.42 fmeas=1meg

* SUPPLY AND BIAS LOADS
Vdd vdd 0 {vdd}
Rsf ib_sf 0 20k
Ramp vdd ib_amp 50k
Rslc vdd ib_slc 50k

* PORTS
Vap ap 0 dc {acm} ac 0
Van an 0 dc {acm} ac 0
Vdp xp 0 dc 0 ac 0
Vdn xn 0 dc 0 ac 0
Chp xp eqp 1
Chn xn eqn 1

Xdut ap an eqp eqn ib_sf ib_amp ib_slc vdd 0 gm_core

.control
let f0 = 1e6

* GM1 AT THE FOLLOWER COMMON MODE
op
let cm = (v(eqp) + v(eqn)) / 2
set cm = $&cm
let show = 1000 * cm
echo "cm_eq_mv = $&show"
alter @van[acmag] = 0.5
alter @vap[acmag] = 0.5
alter @vap[acphase] = 180
ac lin 1 $&f0 $&f0
let gm_us = 1e6 * mag(i(vdn) - i(vdp))
echo "gm_us = $&gm_us"

* GM1 AND ITS INPUT AT THE SHARED OPERATING POINT
alter @vap[dc] = $cm
alter @van[dc] = $cm
ac lin 1 $&f0 $&f0
let ygm = i(vdn) - i(vdp)
let yin = i(vap) - i(van)
let ygm_re = real(ygm)
let ygm_im = imag(ygm)
let yin_im = imag(yin)
set ygm_re = $&ygm_re
set ygm_im = $&ygm_im
set yin_im = $&yin_im
let gm_shared = 1e6 * mag(ygm)
echo "gm_shared_us = $&gm_shared"

* OUTPUT ADMITTANCE
alter @vap[acmag] = 0
alter @van[acmag] = 0
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
alter @vdn[acphase] = 180
ac lin 1 $&f0 $&f0
let ypp = i(vdn) - i(vdp)
let rest_re = real(ypp) - 12 * $ygm_re
let rest_im = imag(ypp) - 12 * ($ygm_im + $yin_im)
let ro_kohm = 13 / rest_re / 1000
let cout_ff = 1e15 * rest_im / (13 * 2 * pi * f0)
echo "ro_kohm = $&ro_kohm"
echo "cout_ff = $&cout_ff"
.endc
.end
