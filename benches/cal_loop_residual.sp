haber-lume residual offset after the controller's calibration, whole chain at DC
* The cal_loop driver runs this deck on the same die as its transient, with trim
* set to the code that the controller left on its pins and the noise source at
* zero. The die keeps its draw across alterparam and reset.

.param code=0
.param rsource=50 rchannel=950
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

.include circuits/haber_lume.spice
.include benches/trim_pins.inc
.include benches/dc_chain.inc

.control
* RESIDUAL WITH THE CONTROLLER'S TRIM
dc Vdiff -0.02 0.02 0.00005
let trip_level = v(dout) - v(vdd)/2
let vtrip = 1
meas dc vtrip when trip_level=0 cross=1
if abs(vtrip) lt 0.02
  let residual_mv = 1000 * vtrip
  echo "residual_mv = $&residual_mv"
end

* UNTRIMMED, AS TRIM_SEARCH READS IT
alterparam trim = 0
reset
dc Vdiff -0.1 0.1 0.0005
let trip_level = v(dout) - v(vdd)/2
let out_diff = v(xdut.op) - v(xdut.on)
let vtrip = 1
meas dc vtrip when trip_level=0 cross=1
if abs(vtrip) lt 0.1
  let offset_mv = 1000 * vtrip
  echo "offset_mv = $&offset_mv"
end
meas dc op_first_bit find out_diff at=-0.05
let op_first_bit_mv = 1000 * op_first_bit
echo "op_first_bit_mv = $&op_first_bit_mv"

* TRIM STEP, CODES -16 AND 16 AS TRIM_STEPS
foreach trim_code -16 16
  alterparam trim = $trim_code
  reset
  dc Vdiff -0.08 0.08 0.0005
  let trip_level = v(dout) - v(vdd)/2
  let vtrip = 1
  meas dc vtrip when trip_level=0 cross=1
  if abs(vtrip) lt 0.08
    let trip_mv = 1000 * vtrip
    echo "trip $trim_code $&trip_mv"
  end
end
.endc
.end
