.subckt post_amp eqp eqn op on ibias vdd vss
* BIAS
XMPB ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* REFERENCE
* Divider from vdd: ref at 0.35 vdd for the output common mode, cas at 0.07 vdd for the cascodes.
XRT vdd ref vss rppd w=0.5u l=300u b=0
XRM ref cas vss rppd w=0.5u l=130u b=0
XRB cas vss vss rppd w=0.5u l=32u b=0

* AMPLIFIER AND CMFB
Xcore eqp eqn op on ctl cas ibias vdd vss post_amp_core
Xcmfb op on ref ctl ibias vdd vss post_amp_cmfb

* WIRE LOADS
XCw_ref ref vss cparasitic c=2f
XCw_cas cas vss cparasitic c=2f
.ends

.subckt post_amp_core eqp eqn op on ctl cas ibias vdd vss
* TAIL
* 20x the 10 uA reference, wide for a small Vsd at ss_cold on 1.14 V.
XMPT tail ibias vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16

* PAIR
* 10 um2 a device for about 1 mV offset sigma, which keeps Cgs near 60 fF.
* op is on the eqn side, so op - on follows eqp - eqn.
XMP1 d1 eqp tail tail sg13_lv_pmos w=40u l=0.25u ng=8
XMP2 d2 eqn tail tail sg13_lv_pmos w=40u l=0.25u ng=8

* CASCODES
* The cascodes keep the pair's Cgd off the outputs and its Miller gain near 2.
XMC1 on cas d1 d1 sg13_lv_pmos w=12u l=0.13u ng=4
XMC2 op cas d2 d2 sg13_lv_pmos w=12u l=0.13u ng=4

* LOADS
XRL1 op vss vss rppd w=1u l=44u b=0
XRL2 on vss vss rppd w=1u l=44u b=0

* CM SINKS
* Long and in strong inversion, because their mismatch reaches the outputs at full gain.
XMN1 op ctl vss vss sg13_lv_nmos w=12u l=2u ng=2
XMN2 on ctl vss vss sg13_lv_nmos w=12u l=2u ng=2

* NEUTRALIZATION
* Sized for the residual Cgd (1 + gm/gmc) of the pair against the output gain.
XCN1 op eqp cap_cmim w=1.8u l=1.8u
XCN2 on eqn cap_cmim w=1.8u l=1.8u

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
