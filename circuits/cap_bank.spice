* Lead capacitor Ca from ap to eqp (an to eqn): a fixed 1.59 pF and a binary bank of 1.4 pF cap_cmim units
.subckt cap_bank ap an eqp eqn code0 code1 code2 vdd vss

* DRIVERS
Xi0a off0 code0 vdd vss sg13g2_inv_1
Xi0b sel0 off0 vdd vss sg13g2_inv_1
Xi1a off1 code1 vdd vss sg13g2_inv_1
Xi1b sel1 off1 vdd vss sg13g2_inv_1
Xi2a off2 code2 vdd vss sg13g2_inv_1
Xi2b sel2 off2 vdd vss sg13g2_inv_1

* FIXED PART
* 32.5 um square gives 1.5 fF/um2 x 1056 um2 plus 5 fF of fringe, 1.59 pF
XCfp eqp ap cap_cmim w=32.5u l=32.5u
XCfn eqn an cap_cmim w=32.5u l=32.5u

* CODE0, ONE UNIT A SIDE
Xu0p ap eqp sel0 off0 vss cap_unit
Xu0n an eqn sel0 off0 vss cap_unit

* CODE1, TWO UNITS A SIDE
Xu1p1 ap eqp sel1 off1 vss cap_unit
Xu1p2 ap eqp sel1 off1 vss cap_unit
Xu1n1 an eqn sel1 off1 vss cap_unit
Xu1n2 an eqn sel1 off1 vss cap_unit

* CODE2, FOUR UNITS A SIDE
Xu2p1 ap eqp sel2 off2 vss cap_unit
Xu2p2 ap eqp sel2 off2 vss cap_unit
Xu2p3 ap eqp sel2 off2 vss cap_unit
Xu2p4 ap eqp sel2 off2 vss cap_unit
Xu2n1 an eqn sel2 off2 vss cap_unit
Xu2n2 an eqn sel2 off2 vss cap_unit
Xu2n3 an eqn sel2 off2 vss cap_unit
Xu2n4 an eqn sel2 off2 vss cap_unit

* WIRE LOADS
XCwp eqp vss cparasitic c=4f
XCwn eqn vss cparasitic c=4f
.ends cap_bank

* One switched 1.4 pF step. The switch sits on the eqp side so that an unused unit leaves only
* a small drain junction on the Gm-C lead's output node. An unused unit is shorted to ap rather than
* grounded, because a grounded one loads the follower with its full 1.4 pF through the reset
* switch and puts a pole near 100 MHz into the code-0 response.
.subckt cap_unit a eq sel off vss
* 30.5 um square, 1.40 pF with fringe
XC x a cap_cmim w=30.5u l=30.5u
* two fingers share the drain on eq; about 400 ohm at 1.14 V, 0.6 ns against 1.4 pF
XMs eq sel x vss sg13_lv_nmos w=4u l=0.13u ng=2
XMr x off a vss sg13_lv_nmos w=1u l=0.13u ng=1
XCw x vss cparasitic c=3f
.ends cap_unit
