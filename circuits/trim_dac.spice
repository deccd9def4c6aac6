.subckt trim_dac op on trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 ibias vdd vss

* REFERENCE
Xref a a c ibias vdd vss trim_reference

* DECODE
* Each bit steers its current straight to op, to on or to vss, so no switch
* in triode and no shared bus hang on the outputs. A low gate turns a switch on.
Xis signb trim_sign vdd vss sg13g2_inv_1
Xp0 opsel0 trim0 trim_sign vdd vss sg13g2_nand2_1
Xn0 onsel0 trim0 signb vdd vss sg13g2_nand2_1
Xp1 opsel1 trim1 trim_sign vdd vss sg13g2_nand2_1
Xn1 onsel1 trim1 signb vdd vss sg13g2_nand2_1
Xp2 opsel2 trim2 trim_sign vdd vss sg13g2_nand2_1
Xn2 onsel2 trim2 signb vdd vss sg13g2_nand2_1
Xp3 opsel3 trim3 trim_sign vdd vss sg13g2_nand2_1
Xn3 onsel3 trim3 signb vdd vss sg13g2_nand2_1
Xp4 opsel4 trim4 trim_sign vdd vss sg13g2_nand2_1
Xn4 onsel4 trim4 signb vdd vss sg13g2_nand2_1
Xp5 opsel5 trim5 trim_sign vdd vss sg13g2_nand2_1
Xn5 onsel5 trim5 signb vdd vss sg13g2_nand2_1
Xp6 opsel6 trim6 trim_sign vdd vss sg13g2_nand2_1
Xn6 onsel6 trim6 signb vdd vss sg13g2_nand2_1

* BINARY SOURCES
* 1 um fingers, as in XM3. Twice the first width at the same length lowers Vdsat
* by about a fifth for the cascodes' room and keeps the current matching.
XS0 d0 c vdd vdd sg13_lv_pmos w=1u l=10u ng=1
XS1 d1 c vdd vdd sg13_lv_pmos w=2u l=10u ng=2
XS2 d2 c vdd vdd sg13_lv_pmos w=4u l=10u ng=4
XS3 d3 c vdd vdd sg13_lv_pmos w=8u l=10u ng=8
XS4 d4 c vdd vdd sg13_lv_pmos w=16u l=10u ng=16
XS5 d5 c vdd vdd sg13_lv_pmos w=32u l=10u ng=32
XS6 d6 c vdd vdd sg13_lv_pmos w=64u l=10u ng=64

* STEERING
* Bits 3 to 6 switch at one current density, so each switch's source sits near
* 0.6 V at tt with its gate at vss. That leaves the source and its cascode their
* room on 1.14 V, and the cascode keeps the source's drain off op,on even where a
* switch leaves saturation at ff_hot.
XP0 op opsel0 s0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XN0 on onsel0 s0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XD0 vss trim0 s0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XP1 op opsel1 s1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XN1 on onsel1 s1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XD1 vss trim1 s1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XP2 op opsel2 s2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XN2 on onsel2 s2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XD2 vss trim2 s2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XP3 op opsel3 s3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XN3 on onsel3 s3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XD3 vss trim3 s3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XP4 op opsel4 s4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XN4 on onsel4 s4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD4 vss trim4 s4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XP5 op opsel5 s5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XN5 on onsel5 s5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XD5 vss trim5 s5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XP6 op opsel6 s6 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XN6 on onsel6 s6 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XD6 vss trim6 s6 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* CASCODES
* The gates follow vdd, so the source drains above them follow vdd too and the
* large sources put no current into op,on through their drain junctions and
* Cgd. The step from vdd-bound to vss-bound nodes falls on these small devices.
* Narrow-width effect raises a narrow cascode's Vsg, so XC2 and XC3 run at half
* the current density of XC4 to XC6 to keep their sources' Vsd.
XC0 s0 cas d0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XC1 s1 cas d1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XC2 s2 cas d2 vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XC3 s3 cas d3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XC4 s4 cas d4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XC5 s5 cas d5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XC6 s6 cas d6 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2    ; W/L 18, 0.18 V of Vdsat at ss_hot

* CASCODE BIAS
* Sixteen units from XQ1 are sunk through XRC and the diode XCB, which has the
* current density of XC4 to XC6. The sources' drains then sit about XRC's drop
* below vdd, 0.24 to 0.29 V at the MSB over the corners.
XQ1 q c vdd vdd sg13_lv_pmos w=16u l=10u ng=16
XQ2 q q vss vss sg13_lv_nmos w=4u l=2u ng=1
XQ3 cas q vss vss sg13_lv_nmos w=4u l=2u ng=1
XRC vdd x vss rppd w=0.5u l=270u b=0
XCB cas cas x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* XRC's capacitance to the substrate would hold cas still at high frequency, and
* XQ1's drain junction would move the sink with vdd, so cas is bypassed to vdd
* and q to vss.
XCbyp cas vdd cap_cmim w=26u l=26u
XCq q vss cap_cmim w=18u l=18u
.ends trim_dac

* The unit current is V_GS(XM1)/XR. The bias copy that sets V_GS rises with
* temperature while the threshold falls, which leaves the step within a few
* percent from -40 to 105 C. ai is XM2's gate, apart from a so that the loop
* bench can open the XM1-XM2 loop there.
.subckt trim_reference a ai c ibias vdd vss
XM0 a ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1   ; 5 uA from the post_amp's reference line
XM1 a b vss vss sg13_lv_nmos w=2u l=2u ng=1
XM2 c ai b vss sg13_lv_nmos w=4u l=0.5u ng=1
XR b vss vss rppd w=0.5u l=100u b=0                  ; about 7 uA, 64 units
* Dominant pole of the XM1-XM2 loop at node a
XCc a vss cap_cmim w=8u l=8u
XM3 c c vdd vdd sg13_lv_pmos w=64u l=10u ng=64
.ends trim_reference
