haber-lume calibration search, whole chain at DC
* The trim driver runs this deck on one die: the untrimmed trip point, the
* successive-approximation search with the input shorted, then the trip point
* again with the found trim and the input connected. With drift set it then
* reads the residual at -40 and 105 C as well.

.param code=0 drift=0
.param rsource=50 rchannel=950
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

.include circuits/haber_lume.spice
.include benches/trim_pins.inc
.include benches/dc_chain.inc

* OPERATING POINTS
* Newton from the initial guess does not converge on this chain (it ends in
* NaN), so every operating point goes straight to gmin stepping and saves the
* 100 iterations of that attempt.
.option noopiter

* DRIFT SWITCH
Vdrift drift 0 {drift}

.control
* UNTRIMMED OFFSET
* A 5 mV pass finds the crossing, then the 0.2 mV grid of a -0.1 to 0.1 V
* sweep is run over that interval and two points either side, so the trip
* point is interpolated between the same two grid points as on the whole grid.
dc Vdiff -0.1 0.1 0.005
let trip_level = v(dout) - v(vdd)/2
let out_diff = v(xdut.op) - v(xdut.on)
* op,on with the ber bench's first bit at the input, as offset.sp prints it
meas dc op_first_bit find out_diff at=-0.05
let op_first_bit_mv = 1000 * op_first_bit
echo "op_first_bit_mv = $&op_first_bit_mv"
let supply = v(vdd)[0]
set level = $&supply
let vtrip = 1
meas dc vtrip when trip_level=0 cross=1
if abs(vtrip) lt 0.1
  let interval = floor((vtrip + 0.1) / 0.005)
  let first_point = 25 * interval - 2
  let last_point = 25 * interval + 27
  if first_point lt 0
    let first_point = 0
  end
  if last_point gt 1000
    let last_point = 1000
  end
  let low = -0.1 + 0.0002 * first_point
  let high = -0.1 + 0.0002 * last_point
  dc Vdiff $&low $&high 0.0002
  let trip_level = v(dout) - v(vdd)/2
  let vtrip = 1
  meas dc vtrip when trip_level=0 cross=1
  let offset_mv = 1000 * vtrip
  echo "offset_mv = $&offset_mv"
end

* SIGN FROM TRIM ZERO
* A high dout with the input shorted means a negative trip point, which the
* positive codes move up.
alter Vcal dc = $level
op
let dout_high = v(dout) gt v(vdd)/2
set first = $&dout_high
set sign = 1
if $first = 0
  alter Vtsign dc = $level
  set sign = -1
end

* MAGNITUDE FROM THE MSB
* A bit stays set while dout keeps the sign decision's level.
set magnitude = 0
foreach bit 6 5 4 3 2 1 0
  alter Vt$bit dc = $level
  op
  let dout_high = v(dout) gt v(vdd)/2
  if dout_high = $first
    let sum = $magnitude + 2^$bit
    set magnitude = $&sum
  else
    alter Vt$bit dc = 0
  end
end
let trim_code = $sign * $magnitude
echo "trim_code = $&trim_code"

* RESIDUAL
* Read as the untrimmed offset, on a finer and narrower grid (-8 to 8 mV in
* 40 uV). A trimmed die's residual is within a step of zero, so +/-2.4 mV of
* that grid is swept first and the whole grid only when it holds no crossing.
* The crossing is tested before meas, because a failed meas fails the bench.
alter Vcal dc = 0
dc Vdiff -0.0024 0.0024 0.00004
let trip_level = v(dout) - v(vdd)/2
if vecmax(trip_level) le 0 or vecmin(trip_level) ge 0
  dc Vdiff -0.008 0.008 0.00004
  let trip_level = v(dout) - v(vdd)/2
end
let vtrip = 1
meas dc vtrip when trip_level=0 cross=1
if abs(vtrip) lt 0.008
  let residual_mv = 1000 * vtrip
  echo "residual_mv = $&residual_mv"
end

* FIRST BIT WITH THE TRIM
* ber prints the same figure at the start of its transient, which shows that
* a calibrated ber run drew this die.
alter Vdiff dc = -0.05
op
let trimmed_first_bit_mv = 1000 * (v(xdut.op) - v(xdut.on))
echo "trimmed_first_bit_mv = $&trimmed_first_bit_mv"

* DRIFT RECORD
* With drift set, the residual is read again at each temperature with the trim
* found above, so no reset may come between them.
if v(drift) gt 0.5
  foreach temperature -40 105
    option temp = $temperature
    dc Vdiff -0.03 0.03 0.0001
    let trip_level = v(dout) - v(vdd)/2
    let vtrip = 1
    meas dc vtrip when trip_level=0 cross=1
    if abs(vtrip) lt 0.03
      let residual_mv = 1000 * vtrip
      echo "residual $temperature $&residual_mv"
    end
  end
end
.endc
.end
