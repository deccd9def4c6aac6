.subckt slicer op on dout ibias vdd vss

* BIAS
* Reference at 10 uA, weakly inverted so that the tails mirror with a small Vdsat
XMPB ibias ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
* Preamp tail at 12x (120 uA). Its Vsd is short when op,on sit high at ss_cold on 1.14 V.
XMPT tail ibias vdd vdd sg13_lv_pmos w=192u l=0.5u ng=24
* Gain stage tail at 12x (120 uA), which its diode loads need for speed
XMPT2 tail2 ibias vdd vdd sg13_lv_pmos w=192u l=0.5u ng=24

* PREAMP
* Pair near weak inversion for a low Vsg, 2 um2 each for about 3 mV offset sigma.
* The n-wells are tied to the tail to remove body effect.
XMP1 d1 op tail tail sg13_lv_pmos w=10u l=0.2u ng=4
XMP2 d2 on tail tail sg13_lv_pmos w=10u l=0.2u ng=4
* 5.7 kohm loads give a preamp gain near 3 and hold d1,d2 near 0.33 V, low enough for the
* gain stage pair at 1.14 V. rppd matches better here than NMOS diode loads of the same area.
XR1 d1 vss vss rppd w=1u l=23u b=0
XR2 d2 vss vss rppd w=1u l=23u b=0

* NEUTRALIZATION
* Cross-coupled caps of about 1.5 times the pair's Cgd overlap, which cancel most of its
* Miller multiplication and keep op,on near 18 fF
XCN1 op d2 cap_cmim w=2u l=2u
XCN2 on d1 cap_cmim w=2u l=2u

* GAIN STAGE
* 4.8 um2 a device, about 0.3 mV sigma each at op,on behind the preamp gain of 3.2. The
* width keeps their Vsg low, so XMPT2 stays 50 mV above Vdsat at ss_hot.
XMP5 y5 d1 tail2 tail2 sg13_lv_pmos w=16u l=0.3u ng=8
XMP6 y6 d2 tail2 tail2 sg13_lv_pmos w=16u l=0.3u ng=8
* Diode loads with a cross-coupled pair at 0.7 of their width. The positive feedback
* gives about three times the gain of plain diodes and steers nearly all the current
* to one side at 10 mV overdrive. Below 1 the ratio leaves no hysteresis.
* Narrow and long for a low gm against the pair, because these four set most of the
* stage's offset.
XMN5 y5 y5 vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XMN6 y6 y6 vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XMNX5 y5 y6 vss vss sg13_lv_nmos w=0.7u l=0.5u ng=1
XMNX6 y6 y5 vss vss sg13_lv_nmos w=0.7u l=0.5u ng=1

* PUSH-PULL
* XMN7 sinks a copy of the y5 diode current and XMP10 sources a copy of the y6 one, so
* out goes to whichever rail wins and no device of the inverter stays on.
* Copies at 2x for the slew of out. The y6 path has a second mirror, kept short so
* that out rises nearly as fast as it falls.
XMN7 out y5 vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMN8 z y6 vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMP9 z z vdd vdd sg13_lv_pmos w=4u l=0.15u ng=1
XMP10 out z vdd vdd sg13_lv_pmos w=4u l=0.15u ng=1

* OUTPUT
* out falls as op rises, and the inverter restores the polarity
XINV dout out vdd vss sg13g2_inv_1

* WIRE LOADS
XCw_d1 d1 vss cparasitic c=2f
XCw_d2 d2 vss cparasitic c=2f
XCw_y5 y5 vss cparasitic c=2f
XCw_y6 y6 vss cparasitic c=2f
XCw_z z vss cparasitic c=2f
XCw_out out vss cparasitic c=2f
XCw_tail tail vss cparasitic c=3f
XCw_tail2 tail2 vss cparasitic c=3f
.ends
