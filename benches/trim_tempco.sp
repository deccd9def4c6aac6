haber-lume trim step against temperature, whole chain at DC
* The trim driver runs this deck at the typical corner. The temperature is set
* after each reset, because reset restores the corner's own.

.param code=0
.param rsource=50 rchannel=950
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

.include circuits/haber_lume.spice
.include benches/trim_pins.inc
.include benches/dc_chain.inc

.control
foreach temperature -40 105
  foreach trim_code -16 16
    alterparam trim = $trim_code
    reset
    option temp = $temperature
    dc Vdiff -0.06 0.06 0.0001
    let trip_level = v(dout) - v(vdd)/2
    let vtrip = 1
    meas dc vtrip when trip_level=0 cross=1
    if abs(vtrip) lt 0.06
      let trip_mv = 1000 * vtrip
      echo "trip $temperature $trim_code $&trip_mv"
    end
  end
end
.endc
.end
