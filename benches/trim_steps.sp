haber-lume trim steps, whole chain at DC
* The trim driver takes the step from the trip points around code zero and the
* full scale from op,on at the end codes.

.param code=0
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

.control
* CODES AROUND ZERO
* Each trip point is found on a 4 mV pass, then the 0.1 mV grid of a -60 to
* 60 mV sweep is run over that interval and two points either side, so the
* trip point is interpolated between the same two grid points as on the whole
* grid. Code 0's pass also holds op,on at -4 and 4 mV for the small-signal gain.
foreach trim_code -16 0 16
  alterparam trim = $trim_code
  reset
  dc Vdiff -0.06 0.06 0.004
  let trip_level = v(dout) - v(vdd)/2
  if $trim_code = 0
    let out_diff = v(xdut.op) - v(xdut.on)
    meas dc out_low find out_diff at=-0.004
    meas dc out_high find out_diff at=0.004
    let gain = (out_high - out_low) / 0.008
    echo "chain_gain = $&gain"
  end
  let vtrip = 1
  meas dc vtrip when trip_level=0 cross=1
  if abs(vtrip) lt 0.06
    let interval = floor((vtrip + 0.06) / 0.004)
    let first_point = 40 * interval - 2
    let last_point = 40 * interval + 42
    if first_point lt 0
      let first_point = 0
    end
    if last_point gt 1200
      let last_point = 1200
    end
    let low = -0.06 + 0.0001 * first_point
    let high = -0.06 + 0.0001 * last_point
    dc Vdiff $&low $&high 0.0001
    let trip_level = v(dout) - v(vdd)/2
    let vtrip = 1
    meas dc vtrip when trip_level=0 cross=1
    let trip_mv = 1000 * vtrip
    echo "trip $trim_code $&trip_mv"
  end
end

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
