haber-lume trim steps, whole chain at DC
* The trim driver takes the step from the trip points around code zero and the
* full scale from op,on at the end codes.

.param code=0
.param rsource=50 rchannel=950
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

.include circuits/haber_lume.spice
.include benches/trim_pins.inc
.include benches/dc_chain.inc

.control
* CODES AROUND ZERO
foreach trim_code -16 0 16
  alterparam trim = $trim_code
  reset
  dc Vdiff -0.06 0.06 0.0001
  let trip_level = v(dout) - v(vdd)/2
  let vtrip = 1
  meas dc vtrip when trip_level=0 cross=1
  if abs(vtrip) lt 0.06
    let trip_mv = 1000 * vtrip
    echo "trip $trim_code $&trip_mv"
  end
end

* SMALL-SIGNAL GAIN
alterparam trim = 0
reset
dc Vdiff -0.004 0.004 0.001
let out_diff = v(xdut.op) - v(xdut.on)
let gain = (out_diff[8] - out_diff[0]) / 0.008
echo "chain_gain = $&gain"

* END CODES
* gm1 limits the Gm-C lead's output long before the DAC's full scale, so the trip
* point leaves any input range near the end codes. The full scale is therefore
* op,on's shift with the input shorted, over the small-signal gain.
alterparam cal = 1
foreach trim_code -127 0 127
  alterparam trim = $trim_code
  reset
  op
  let out_diff = 1000 * (v(xdut.op) - v(xdut.on))
  echo "output $trim_code $&out_diff"
end
.endc
.end
