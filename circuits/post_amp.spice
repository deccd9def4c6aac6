.subckt post_amp eqp eqn op on ibias vdd vss
Xref ibias ref cas vdd vss post_amp_ref
Xcore eqp eqn op on ctl cas ibias vdd vss post_amp_core
Xcmfb op on ref ctl ibias vdd vss post_amp_cmfb
.ends

.subckt post_amp_ref ibias ref cas vdd vss
* BIAS
XMPB ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* OUTPUT CM REFERENCE
* A copy of the bias current through rppd and a weak-inversion NMOS diode: the
* diode falls with temperature as the I R drop rises, which holds op,on within
* 0.37 to 0.43 V over the corners without following vdd. A divider from vdd
* follows a slow supply ramp and leaves op,on unsettled 5 us after it.
XMPR ref ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XRR ref mid vss rppd w=0.5u l=22u b=0
XMNR mid mid vss vss sg13_lv_nmos w=8u l=1u ng=2

* CASCODE GATES
* About 0.07 vdd; the cascode gate only needs to sit low.
XRT vdd cas vss rppd w=0.5u l=430u b=0
XRB cas vss vss rppd w=0.5u l=32u b=0

* WIRE LOADS
XCw_ref ref vss cparasitic c=2f
XCw_cas cas vss cparasitic c=2f
.ends

.subckt post_amp_core eqp eqn op on ctl cas ibias vdd vss
* TAIL
* 20x the 10 uA reference, wide for a small Vsd at ss_cold on 1.14 V.
XMPT tail ibias vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16

* PAIR
* 33 um2 a device for about 0.5 mV offset sigma, most of the amplifier's total. The extra
* width also raises gm/Id, which lets the loads take more of the current from the sinks.
* op is on the eqn side, so op - on follows eqp - eqn.
XMP1 d1 eqp tail tail sg13_lv_pmos w=132u l=0.25u ng=24
XMP2 d2 eqn tail tail sg13_lv_pmos w=132u l=0.25u ng=24

* CASCODES
* The cascodes keep the pair's Cgd off the outputs and its Miller gain near 2.
XMC1 on cas d1 d1 sg13_lv_pmos w=20u l=0.2u ng=4 ; 4 um2, their Vt moves the pair's Vsd and current
XMC2 op cas d2 d2 sg13_lv_pmos w=20u l=0.2u ng=4

* LOADS
XRL1 op vss vss rppd w=1.5u l=50u b=0 ; 1.5 um wide for about a quarter less mismatch than 1 um
XRL2 on vss vss rppd w=1.5u l=50u b=0

* CM SINKS
* Long and in strong inversion, because their mismatch reaches the outputs at full gain.
* At a fixed current their offset share falls as 1/L, so 4 um halves it against 2 um.
XMN1 op ctl vss vss sg13_lv_nmos w=20u l=4u ng=2
XMN2 on ctl vss vss sg13_lv_nmos w=20u l=4u ng=2

* NEUTRALIZATION
* Each cap takes about (A - 1) CN off the input, scaled with the pair's Cgd. They also
* load the outputs, which keeps them this small.
XCN1 op eqp cap_cmim w=3.05u l=3.05u
XCN2 on eqn cap_cmim w=3.05u l=3.05u

* WIRE LOADS
XCw_op op vss cparasitic c=3f
XCw_on on vss cparasitic c=3f
XCw_d1 d1 vss cparasitic c=2f
XCw_d2 d2 vss cparasitic c=2f
XCw_tail tail vss cparasitic c=3f
XCw_eqp eqp vss cparasitic c=2f
XCw_eqn eqn vss cparasitic c=2f
.ends

.subckt post_amp_cmfb op on ref ctl ibias vdd vss
* SENSE TAILS
XMPA tla ibias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMPB tlb ibias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

* SENSE PAIRS
XMA1 x op tla tla sg13_lv_pmos w=2u l=0.3u ng=1
XMA2 ctl ref tla tla sg13_lv_pmos w=2u l=0.3u ng=1
XMB1 x on tlb tlb sg13_lv_pmos w=2u l=0.3u ng=1
XMB2 ctl ref tlb tlb sg13_lv_pmos w=2u l=0.3u ng=1

* MIRROR LOAD
* ctl is taken from the reference side, so outputs that start high turn the sinks on.
XMX x x vss vss sg13_lv_nmos w=1u l=1u ng=1
XMY ctl x vss vss sg13_lv_nmos w=1u l=1u ng=1

* COMPENSATION
* Dominant pole of the CM loop, well below the output pole.
XCC ctl vss cap_cmim w=18u l=18u

* WIRE LOADS
XCw_x x vss cparasitic c=2f
XCw_ctl ctl vss cparasitic c=2f
.ends
