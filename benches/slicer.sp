slicer delay at 10 mV overdrive from the opposite full level, driven through post_amp
.param vcm_eq=0.40 vfull=33m vod=10m tedge=0.2n rsource=1.7k
* drive, pa_gain and pa_offset are set in the control section once the post_amp is measured
.param drive=0 pa_gain=10 pa_offset=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iamp pbias 0 10u
Islicer sbias 0 10u

* SOURCE
* Levels at op,on are -vfull, +vod, +vfull, -vod, each referred back through the post_amp.
* The source resistors stand in for the diode-connected gm2 array on eqp,eqn.
Vcm cm 0 {vcm_eq}
Vp ep cm PWL(0 {drive*(-vfull-pa_offset)/(2*pa_gain)} 10n {drive*(-vfull-pa_offset)/(2*pa_gain)}
+ {10n+tedge} {drive*(vod-pa_offset)/(2*pa_gain)} 25n {drive*(vod-pa_offset)/(2*pa_gain)}
+ {25n+tedge} {drive*(vfull-pa_offset)/(2*pa_gain)} 35n {drive*(vfull-pa_offset)/(2*pa_gain)}
+ {35n+tedge} {drive*(-vod-pa_offset)/(2*pa_gain)})
Vn cm en PWL(0 {drive*(-vfull-pa_offset)/(2*pa_gain)} 10n {drive*(-vfull-pa_offset)/(2*pa_gain)}
+ {10n+tedge} {drive*(vod-pa_offset)/(2*pa_gain)} 25n {drive*(vod-pa_offset)/(2*pa_gain)}
+ {25n+tedge} {drive*(vfull-pa_offset)/(2*pa_gain)} 35n {drive*(vfull-pa_offset)/(2*pa_gain)}
+ {35n+tedge} {drive*(-vod-pa_offset)/(2*pa_gain)})
Vtest ept ep 0
Rp ept eqp {rsource}
Rn en eqn {rsource}

* DRIVER AND DEVICE UNDER TEST
Xpost eqp eqn op on pbias vdd vss post_amp
Xslicer op on dout sbias vdd vss slicer

* LOAD
Xload z dout vdd vss sg13g2_buf_1
Xwire dout vss cparasitic c=20f

* TRIM_DAC AT CODE 0
Xtrim op on vss vss vss vss vss vss vss vss pbias vdd vss trim_dac

.control
save v(op) v(on) v(dout) v(vdd) v(xslicer.out)

* POST_AMP GAIN AND OUTPUT OFFSET
dc vtest -2m 2m 0.1m
let vout = v(op) - v(on)
let vmid = (v(op) + v(on)) / 2
let vout_high = -1
let vout_low = 1
meas dc vout_high find vout at=1m
meas dc vout_low find vout at=-1m
meas dc vout_zero find vout at=0
meas dc cm_zero find vmid at=0
let gain = (vout_high - vout_low) / 2m
if gain < 2
  echo "post_amp gain too low or inverted"
  quit
end
echo "post_amp_gain = $&gain"
echo "vcm_op = $&cm_zero"
alterparam drive = 1
alterparam pa_gain = $&gain
alterparam pa_offset = $&vout_zero
reset

* STEPS
tran 10p 50n
let vdiff = v(op) - v(on)
let vhalf = v(vdd)[0] / 2

* Start from impossible values so that a failed measure prints nothing.
let tin_rise = -1
let tout_rise = -1
let tin_fall = -1
let tout_fall = -1
let vd_start = 1
let vd_over = -1
meas tran vd_start find vdiff at=9.9n
meas tran vd_over find vdiff at=24.9n
let vd_start_mv = vd_start * 1000
let vd_over_mv = vd_over * 1000
echo "vdiff_start_mv = $&vd_start_mv"
echo "vdiff_over_mv = $&vd_over_mv"

* LEVELS OF OUT
* out drives the inverter. Its levels, and those of dout, are read at the end of
* each 10 mV step, where they are closest together.
let out_high = -1
let out_low = -1
meas tran out_high find v(xslicer.out) at=49.9n
meas tran out_low find v(xslicer.out) at=24.9n
echo "out_high_v = $&out_high"
echo "out_low_v = $&out_low"
let dout_high = -1
let dout_low = -1
meas tran dout_high find v(dout) at=24.9n
meas tran dout_low find v(dout) at=49.9n
echo "dout_high_v = $&dout_high"
echo "dout_low_v = $&dout_low"
meas tran tin_rise when vdiff=0 rise=1 from=5n to=25n
meas tran tout_rise when v(dout)=vhalf rise=1 from=5n to=25n
meas tran tin_fall when vdiff=0 fall=1 from=30n to=50n
meas tran tout_fall when v(dout)=vhalf fall=1 from=30n to=50n

if tin_rise > 0 & tout_rise > tin_rise
  let delay_rise = (tout_rise - tin_rise) * 1e9
  echo "delay_ns = $&delay_rise"
end
if tin_fall > 0 & tout_fall > tin_fall
  let delay_fall = (tout_fall - tin_fall) * 1e9
  echo "delay_ns = $&delay_fall"
end
if tin_rise > 0 & tout_rise > tin_rise & tin_fall > 0 & tout_fall > tin_fall
  let delay_ratio = max(delay_rise, delay_fall) / min(delay_rise, delay_fall)
  echo "delay_ratio = $&delay_ratio"
end
.endc
.end
