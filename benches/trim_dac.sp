trim_dac output current against code, supply current and output load
.param vout=0.33

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vsupply vdd vdd_dac 0
Iref ib 0 10u
XMref ib ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2   ; post_amp's reference diode, outside supply_ua

* OUTPUTS
Vop op 0 dc {vout} ac 0
Von on 0 dc {vout} ac 0

* CODE
* Round the swept code before taking bits, since a sweep's steps need not land on integers.
.func mag(c) = floor(abs(c) + 0.5)
.func bit(c, weight) = floor(mag(c) / weight) - 2 * floor(mag(c) / (2 * weight))
Vcode code 0 0
Bsign trim_sign 0 v = v(vdd) * (v(code) < -0.5)
Bt0 trim0 0 v = v(vdd) * bit(v(code), 1)
Bt1 trim1 0 v = v(vdd) * bit(v(code), 2)
Bt2 trim2 0 v = v(vdd) * bit(v(code), 4)
Bt3 trim3 0 v = v(vdd) * bit(v(code), 8)
Bt4 trim4 0 v = v(vdd) * bit(v(code), 16)
Bt5 trim5 0 v = v(vdd) * bit(v(code), 32)
Bt6 trim6 0 v = v(vdd) * bit(v(code), 64)

Xdut op on trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 ib vdd_dac 0 trim_dac

.control
save i(vop) i(von) i(vsupply)

* TRANSFER
dc vcode -127 127 1
let idiff = i(von) - i(vop)
if length(idiff) = 255
  let lsb = (idiff[143] - idiff[111]) / 32
  let steps = (idiff[1,254] - idiff[0,253]) / lsb
  let lsb_na = lsb * 1e9
  let min_step_lsb = vecmin(steps)
  let supply_ua = vecmax(i(vsupply)) * 1e6
  echo "lsb_na = $&lsb_na"
  echo "min_step_lsb = $&min_step_lsb"
  echo "supply_ua = $&supply_ua"
end

* OUTPUT LOAD
foreach code 0 127 -127
  alter vcode dc = $code
  alter @vop[acmag] = 1
  alter @von[acmag] = 0
  ac lin 1 100meg 100meg
  let c_op = imag(-i(vop)) / (2 * pi * 100e6) * 1e15
  echo "load_ff = $&c_op"
  alter @vop[acmag] = 0
  alter @von[acmag] = 1
  ac lin 1 100meg 100meg
  let c_on = imag(-i(von)) / (2 * pi * 100e6) * 1e15
  echo "load_ff = $&c_on"
end
.endc
.end
