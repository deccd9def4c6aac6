.subckt post_amp eqp eqn op on ibias vdd vss
Xref ibias ref cas tail vdd vss post_amp_ref
Xcore eqp eqn op on ctl cas tail ibias vdd vss post_amp_core
Xcmfb op on ref ctl ibias vdd vss post_amp_cmfb
.ends

.subckt post_amp_ref ibias ref cas tail vdd vss
* BIAS
XMPB ibias ibias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

* OUTPUT CM REFERENCE
* A copy of the bias current through a short rppd and a weak-inversion NMOS
* diode. op,on sits at 0.26 to 0.37 V and falls with temperature, which leaves
* the pair and its cascodes their Vsd at fast and hot corners. A divider from
* vdd would follow a slow supply ramp and leave op,on unsettled 5 us after it.
XMPR ref ibias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XRR ref mid vss rppd w=0.5u l=3u b=0
XMNR mid mid vss vss sg13_lv_nmos w=8u l=1u ng=2

* CASCODE GATES
* Hung from the pair's source, so the pair keeps 0.22 to 0.28 V of Vsd wherever
* its Vsg goes: a replica cascode under an rppd drop from tail. The replica's
* sink is rppd too, because cas sits near 0.11 V, too low for an NMOS sink, and
* XRS against XRC sets the drop as a ratio of resistors.
XRC tail x vss rppd w=0.5u l=58u b=0
XMCR cas cas x x sg13_lv_pmos w=4u l=0.2u ng=1       ; cascode density at 8.5 uA
XRS cas vss vss rppd w=0.5u l=25u b=0

* WIRE LOADS
XCw_ref ref vss cparasitic c=2f
XCw_cas cas vss cparasitic c=2f
XCw_x x vss cparasitic c=2f
.ends

.subckt post_amp_core eqp eqn op on ctl cas tail ibias vdd vss
* TAIL
* 20x the 10 uA reference, wide for a small Vsd at ss_cold on 1.14 V.
XMPT tail ibias vdd vdd sg13_lv_pmos w=160u l=0.5u ng=32

* PAIR
* 33 um2 a device for about 0.5 mV offset sigma, most of the amplifier's total. The extra
* width also raises gm/Id, which lets the loads take more of the current from the sinks.
* op is on the eqn side, so op - on follows eqp - eqn. The wells sit at vdd: body effect
* lifts tail by about 60 mV at the fast and hot corner, where the stack is short.
XMP1 d1 eqp tail vdd sg13_lv_pmos w=132u l=0.25u ng=24
XMP2 d2 eqn tail vdd sg13_lv_pmos w=132u l=0.25u ng=24

* CASCODES
* The cascodes keep the pair's Cgd off the outputs and its Miller gain near 2. Wide
* for a small Vdsat, which is what they have to spare at ff_hot.
XMC1 on cas d1 d1 sg13_lv_pmos w=40u l=0.2u ng=8
XMC2 op cas d2 d2 sg13_lv_pmos w=40u l=0.2u ng=8

* LOADS
XRL1 op vss vss rppd w=1.5u l=50u b=0 ; 1.5 um wide for about a quarter less mismatch than 1 um
XRL2 on vss vss rppd w=1.5u l=50u b=0

* CM SINKS
* In strong inversion, because their mismatch reaches the outputs at full gain. W/L
* of 20 keeps them saturated at ff_hot, where op,on is lowest.
XMN1 op ctl vss vss sg13_lv_nmos w=40u l=2u ng=4
XMN2 on ctl vss vss sg13_lv_nmos w=40u l=2u ng=4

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
XMPA tla ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMPB tlb ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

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
