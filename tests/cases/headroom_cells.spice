* Cells of a small chain for the device review

.subckt sf_buffer inp ap ibias vdd vss
XMfp vdd inp ap vss sg13_lv_nmos w=80u l=0.13u ng=40
XMref ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMsp ap ibias vss vss sg13_lv_nmos w=60u l=0.5u ng=30
XCwp ap vss cparasitic c=15f
.ends sf_buffer

.subckt cap_bank ap eqp code0 vdd vss
Xi0a sel0 code0 vdd vss sg13g2_inv_1
XMs eqp sel0 ap vss sg13_lv_nmos w=4u l=0.13u ng=2 ; off at code 0
XCf eqp ap cap_cmim w=32.5u l=32.5u
.ends cap_bank

* Extracted style: flat, renumbered, some devices listed source first
.subckt gm_core eqp ib_sf ib_amp ib_slc vdd vss
X0 xbias_vbn xbias_vbn xbias_xcore_sn1 vss sg13_lv_nmos w=5u l=3u pre_layout=0
X1 xbias_xcore_sn1 xbias_vbn vss vss sg13_lv_nmos w=5u l=10u pre_layout=0
X2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u pre_layout=0
X3 vdd vbp xbias_xcore_sfc vdd sg13_lv_pmos w=4u l=2u pre_layout=0
X4 xbias_xcore_sfc vcp ib_sf vdd sg13_lv_pmos w=4u l=0.5u pre_layout=0
X5 vss vbnf xbias_xcore_ampc vss sg13_lv_nmos w=1.3u l=6u pre_layout=0
X6 ib_amp vcn xbias_xcore_ampc vss sg13_lv_nmos w=4u l=0.5u pre_layout=0
X7 ib_slc vbnf vss vss sg13_lv_nmos w=1.3u l=6u pre_layout=0
X8 vcp xbias_vbn xbias_xcore_snc vss sg13_lv_nmos w=5u l=3u pre_layout=0
X9 xbias_xcore_snc xbias_vbn vss vss sg13_lv_nmos w=5u l=10u pre_layout=0
X10 vdd vdd vdd vdd sg13_lv_pmos w=3.9u l=4u pre_layout=0
X11 well_5_5_24_9_dw eqp net_7_5_25_14 well_5_5_24_9_dw sg13_lv_pmos w=3u
+ l=0.5u pre_layout=0
X12 vdd xbias_xcore_src vss rppd l=48u w=0.5u b=0
X13 xbias_xstart_kick xbias_vbn vss vss sg13_lv_nmos w=2u l=1u pre_layout=0
Cw0 eqp vss 1e-15
.ends gm_core

.subckt post_amp eqp eqn op on ibias vdd vss
XMPB ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMctl ctl ctl vss vss sg13_lv_nmos w=1u l=1u ng=1
Xcore eqp eqn op on ctl ibias vdd vss post_amp_core
.ends post_amp

.subckt post_amp_core eqp eqn op on ctl ibias vdd vss
XMPT tail ibias vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
XMP1 on eqp tail tail sg13_lv_pmos w=132u l=0.25u ng=24
XMP2 op eqn tail tail sg13_lv_pmos w=132u l=0.25u ng=24
XRL1 op vss vss rppd w=1.5u l=50u b=0
XMN1 op ctl vss vss sg13_lv_nmos w=20u l=4u ng=2
XMN2 on ctl vss vss sg13_lv_nmos w=20u l=4u ng=2
XCN1 op eqp cap_cmim w=3.05u l=3.05u
.ends post_amp_core

.subckt slicer op on ibias vdd vss
XMPB ibias ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
XMPT tail ibias vdd vdd sg13_lv_pmos w=192u l=0.5u ng=24
XMP1 d1 op tail tail sg13_lv_pmos w=10u l=0.2u ng=4
XMP2 d2 on tail tail sg13_lv_pmos w=10u l=0.2u ng=4
XR1 d1 vss vss rppd w=1u l=23u b=0
XR2 d2 vss vss rppd w=1u l=23u b=0
.ends slicer

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends sg13g2_inv_1
