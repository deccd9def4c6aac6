haber-lume supply rejection at op,on, input-referred, trim codes 0 and +/-127
* The chain's vdd and then its differential input are each driven with ac 1.
* The rejection at each frequency is the input's gain to op - on over the
* supply's. The code and trim pins and the logic supply stay still.

.param code=0 rsource=50 rchannel=950
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

.include circuits/haber_lume.spice

.include benches/trim_pins.inc
.include benches/dc_chain.inc

.control
save v(xdut.op) v(xdut.on)
let worst_low = 1000
let worst_high = 1000
let failed = 0

foreach level 0 127 -127
  alterparam trim = $level
  reset

  * SUPPLY TO OUTPUT
  alter vdd acmag=1
  alter vdiff acmag=0
  ac dec 10 1e4 1e8
  let supply_gain = v(xdut.op) - v(xdut.on)
  set supply_plot = $curplot

  * INPUT TO OUTPUT
  alter vdd acmag=0
  alter vdiff acmag=1
  ac dec 10 1e4 1e8
  let input_gain = v(xdut.op) - v(xdut.on)
  let supply_copy = {$supply_plot}.supply_gain

  * REJECTION BY BAND
  * 41 points, ten a decade: 10 kHz to 10 MHz is 0 to 30, 10 to 100 MHz is 30 to 40.
  if length(input_gain) = 41 & length(supply_copy) = 41
    let rejection = db(input_gain / supply_copy)
    let low = vecmin(rejection[0,30])
    let high = vecmin(rejection[30,40])
    if low < worst_low
      let worst_low = low
    end
    if high < worst_high
      let worst_high = high
    end
    let at_1m = rejection[20]
    let at_10m = rejection[30]
    let at_32m = rejection[35]
    let at_100m = rejection[40]
    echo "trim $level: $&at_1m, $&at_10m, $&at_32m and $&at_100m dB at 1, 10, 31.6 and 100 MHz"
    if $level = 0
      echo "psrr_db_trim_0 = $&low"
      echo "psrr_high_db_trim_0 = $&high"
    end
    if $level = 127
      echo "psrr_db_trim_plus127 = $&low"
      echo "psrr_high_db_trim_plus127 = $&high"
    end
    if $level = -127
      echo "psrr_db_trim_minus127 = $&low"
      echo "psrr_high_db_trim_minus127 = $&high"
    end
  else
    echo "trim $level: ac sweep incomplete"
    let failed = 1
  end
end

if failed = 0
  echo "psrr_db = $&worst_low"
  echo "psrr_high_db = $&worst_high"
end
.endc
.end
