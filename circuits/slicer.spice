.subckt slicer op on dout ibias vdd vss

* BIAS
* Reference at 10 uA, weakly inverted so that the tails mirror with a small Vdsat
XMPB ibias ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
* Preamp tail at 12x (120 uA). Its Vsd is short when op,on sit high at ss_cold on 1.14 V.
XMPT tail ibias vdd vdd sg13_lv_pmos w=192u l=0.5u ng=24
* Gain stage tail at 6x (60 uA)
XMPT2 tail2 ibias vdd vdd sg13_lv_pmos w=96u l=0.5u ng=12

* PREAMP
* Pair near weak inversion for a low Vsg, 2 um2 each for about 3 mV offset sigma.
* The n-wells are tied to the tail to remove body effect.
XMP1 d1 op tail tail sg13_lv_pmos w=10u l=0.2u ng=4
XMP2 d2 on tail tail sg13_lv_pmos w=10u l=0.2u ng=4
* 12 kohm loads give a preamp gain near 3 and hold d1,d2 near 0.33 V, low enough for the
* gain stage pair at 1.14 V. rppd matches better here than NMOS diode loads of the same area.
XR1 d1 vss vss rppd w=1u l=23u b=0
XR2 d2 vss vss rppd w=1u l=23u b=0

* NEUTRALIZATION
* Cross-coupled caps of about 1.5 times the pair's Cgd overlap, which cancel most of its
* Miller multiplication and keep op,on near 18 fF
XCN1 op d2 cap_cmim w=2u l=2u
XCN2 on d1 cap_cmim w=2u l=2u

* GAIN STAGE
* Short pair, because its offset is divided by the preamp gain and d1,d2 must stay fast
XMP5 y d1 tail2 tail2 sg13_lv_pmos w=4u l=0.3u ng=2
XMP6 out d2 tail2 tail2 sg13_lv_pmos w=4u l=0.3u ng=2
* Mirror sized to put out near the inverter threshold at tt
XMN5 y y vss vss sg13_lv_nmos w=1.6u l=1u ng=1
XMN6 out y vss vss sg13_lv_nmos w=1.6u l=1u ng=1

* OUTPUT
* out falls as op rises, and the inverter restores the polarity
XINV dout out vdd vss sg13g2_inv_1

* WIRE LOADS
XCw_d1 d1 vss cparasitic c=2f
XCw_d2 d2 vss cparasitic c=2f
XCw_y y vss cparasitic c=2f
XCw_out out vss cparasitic c=2f
XCw_tail tail vss cparasitic c=3f
XCw_tail2 tail2 vss cparasitic c=3f
.ends
