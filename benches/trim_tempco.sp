haber-lume trim step against temperature, whole chain at DC
* The trim driver runs this deck at the typical corner. The temperature is set
* after each reset, because reset restores the corner's own.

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
foreach temperature -40 105
  foreach trim_code -16 16
    alterparam trim = $trim_code
    reset
    option temp = $temperature
    * A 4 mV pass, then the 0.1 mV grid of a -60 to 60 mV sweep around its crossing
    dc Vdiff -0.06 0.06 0.004
    let trip_level = v(dout) - v(vdd)/2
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
      echo "trip $temperature $trim_code $&trip_mv"
    end
  end
end
.endc
.end
