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
dc Vdiff -0.1 0.1 0.0002
let trip_level = v(dout) - v(vdd)/2
let follower = v(xdut.ap) - v(xdut.an)
meas dc vtrip when trip_level=0 cross=1
let eq_diff = v(xdut.eqp) - v(xdut.eqn)
let out_diff = v(xdut.op) - v(xdut.on)
meas dc follow_hi find follower at=0.02
meas dc follow_lo find follower at=-0.02
* op,on with the ber bench's first bit at the input, to pair its mismatch samples with these
meas dc op_first_bit find out_diff at=-0.05
let op_first_bit_mv = 1000 * op_first_bit
echo "op_first_bit_mv = $&op_first_bit_mv"
if vtrip > -0.1
  let offset_mv = 1000 * vtrip
  let follower_gain = (follow_hi - follow_lo) / 0.04
  echo "offset_mv = $&offset_mv"
  echo "follower_gain = $&follower_gain"
  meas dc trip_ap find follower when trip_level=0 cross=1
  meas dc trip_eq find eq_diff when trip_level=0 cross=1
  meas dc trip_op find out_diff when trip_level=0 cross=1
  echo "stages at trip: ap-an $&trip_ap eqp-eqn $&trip_eq op-on $&trip_op"
end
.endc
.end
