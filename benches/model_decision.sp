haber-lume model parameters: trim step and slicer, whole chain at code 0
* The trip points at trim codes -16 and 16 give the input-referred step, as the
* trim bench reads it, and the sweeps across them trace dout against op,on
* through the slicer's transition. The transient flips the sign of code 48,
* about a full input level, to time the slicer.

.param tpin=50p
.param rsource=50 rchannel=950

.include circuits/haber_lume.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* DIFFERENTIAL SOURCE
* The input is diff, moved by shift while sign_select is high, so that one
* nested sweep crosses the trip points of both signs.
Vdiff diff 0 0
Vshift shift 0 0
Binput input 0 v = v(diff) + v(shift) * v(sign_select)
Bsp sp 0 v = {vcm_in} + v(input)/2
Bsn sn 0 v = {vcm_in} - v(input)/2
Rsp sp chp {rsource}
Rsn sn chn {rsource}
Rchp chp inp {rchannel}
Rchn chn inn {rchannel}

* CAL, CODE AND TRIM PINS
* DC analyses run at trim code 16, or -16 with sign_select at 1. The transient
* runs at code 48 and flips its sign at 0.5 ns and back at 3 ns.
Vcal cal 0 0
Vcode code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vselect sign_select 0 dc 0 pwl(0 0 0.5n 0 {0.5n+tpin} 1 3n 1 {3n+tpin} 0)
Btsign trim_sign 0 v = {vdd} * v(sign_select)
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 {vdd}
Vt5 trim5 0 dc 0 pwl(0 {vdd} 6n {vdd})
Vt6 trim6 0 0

* DEVICE AND ITS LOAD
Xdut inp inn code0 code1 code2 cal trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 dout vdd 0 haber_lume
Xload sink dout vlogic 0 sg13g2_buf_1
Cwire dout 0 20f

.control
save v(input) v(dout) v(vdd) v(xdut.op) v(xdut.on) v(trim5)

* TRIP POINTS AT CODES 16 AND -16
* A 1 mV sweep finds both crossings, code 16's above zero and code -16's below,
* and a 0.05 mV sweep 3 mV wide resolves them. Each analysis starts from a fresh
* operating point, which takes seconds, so the two signs share each sweep.
* Coarser steps cost more Newton iterations than they save points (2 mV took
* twice as long at ss_cold).
alter @vshift[dc] = -0.025
dc Vdiff 0 0.025 0.001 Vselect 0 1 1
let trip_level = v(dout) - v(vdd)/2
let plus_guess = -1
let minus_guess = -1
meas dc plus_guess when trip_level=0 rise=1
meas dc minus_guess when trip_level=0 rise=2
if plus_guess gt 0 & plus_guess lt 0.025 & minus_guess gt 0 & minus_guess lt 0.025
  let sweep_from = plus_guess - 0.0015
  let sweep_to = plus_guess + 0.0015
  let sweep_shift = minus_guess - 0.025 - plus_guess
  alter @vshift[dc] = $&sweep_shift
  dc Vdiff $&sweep_from $&sweep_to 0.00005 Vselect 0 1 1
  let opon = v(xdut.op) - v(xdut.on)
  write trips.raw v(input) opon v(dout)
end

* FULL-LEVEL FLIPS
alter @vshift[dc] = 0
alter @vdiff[dc] = 0
tran 20p 6n
let opon = v(xdut.op) - v(xdut.on)
write flip.raw opon v(dout) v(trim5)
.endc
.end
