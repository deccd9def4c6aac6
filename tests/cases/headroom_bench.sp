small chain at its operating point
.include headroom_top.spice

Vdd vdd 0 1.2
Vin inp 0 0.9
Xdut inp 0 vdd 0 haber_lume

.control
echo "netlist: small chain"
op
let show = 1000 * v(xdut.op)
echo "cm_op_mv = $&show"

* DEVICE REVIEW
* The review goes here.

echo "edges 0 0.6"
.endc
.end
