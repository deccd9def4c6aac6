haber-lume input-referred offset, whole chain at DC
* The differential input is swept through the slicer's trip point; the trip
* input is the chain's offset for this mismatch sample.

.param code=0
.param rsource=50 rchannel=950
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

.include circuits/haber_lume.spice

.include benches/trim_pins.inc
.include benches/dc_chain.inc

.control
* COARSE PASS
* A 5 mV pass finds the crossing, then the 0.2 mV grid of a -0.1 to 0.1 V sweep
* is run over that interval and two points either side, so the trip point is
* interpolated between the same two grid points as on the whole grid. The first
* pass's figures are kept in variables, since the second sweep's plot hides them.
dc Vdiff -0.1 0.1 0.005
let trip_level = v(dout) - v(vdd)/2
let follower = v(xdut.ap) - v(xdut.an)
let out_diff = v(xdut.op) - v(xdut.on)
meas dc follow_hi find follower at=0.02
meas dc follow_lo find follower at=-0.02
* op,on with the ber bench's first bit at the input, to pair its mismatch samples with these
meas dc op_first_bit find out_diff at=-0.05
let op_first_bit_mv = 1000 * op_first_bit
echo "op_first_bit_mv = $&op_first_bit_mv"
let follower_gain = (follow_hi - follow_lo) / 0.04
set follower_gain = $&follower_gain
meas dc coarse_trip when trip_level=0 cross=1

* FINE GRID AROUND THE CROSSING
let interval = floor((coarse_trip + 0.1) / 0.005)
let first_point = max(25 * interval - 2, 0)
let last_point = min(25 * interval + 27, 1000)
let low = -0.1 + 0.0002 * first_point
let high = -0.1 + 0.0002 * last_point
dc Vdiff $&low $&high 0.0002
let trip_level = v(dout) - v(vdd)/2
let follower = v(xdut.ap) - v(xdut.an)
let eq_diff = v(xdut.eqp) - v(xdut.eqn)
let out_diff = v(xdut.op) - v(xdut.on)
meas dc vtrip when trip_level=0 cross=1
if vtrip > -0.1
  let offset_mv = 1000 * vtrip
  echo "offset_mv = $&offset_mv"
  echo "follower_gain = $follower_gain"
  meas dc trip_ap find follower when trip_level=0 cross=1
  meas dc trip_eq find eq_diff when trip_level=0 cross=1
  meas dc trip_op find out_diff when trip_level=0 cross=1
  echo "stages at trip: ap-an $&trip_ap eqp-eqn $&trip_eq op-on $&trip_op"
end
.endc
.end
