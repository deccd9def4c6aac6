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
XS0 s0 c vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
XS1 s1 c vdd vdd sg13_lv_pmos w=1u l=10u ng=2
XS2 s2 c vdd vdd sg13_lv_pmos w=2u l=10u ng=4
XS3 s3 c vdd vdd sg13_lv_pmos w=4u l=10u ng=8
XS4 s4 c vdd vdd sg13_lv_pmos w=8u l=10u ng=16
XS5 s5 c vdd vdd sg13_lv_pmos w=16u l=10u ng=32
XS6 s6 c vdd vdd sg13_lv_pmos w=32u l=10u ng=64

* STEERING
* Each switch runs near 0.2 V of overdrive at its bit's current, so with its gate
* at vss its source sits high enough to keep it saturated above op,on at ff_hot.
* Saturated, it cascodes the source's large drain away from op,on.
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
XP4 op opsel4 s4 vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
XN4 on onsel4 s4 vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
XD4 vss trim4 s4 vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
XP5 op opsel5 s5 vdd sg13_lv_pmos w=0.3u l=0.4u ng=1
XN5 on onsel5 s5 vdd sg13_lv_pmos w=0.3u l=0.4u ng=1
XD5 vss trim5 s5 vdd sg13_lv_pmos w=0.3u l=0.4u ng=1
XP6 op opsel6 s6 vdd sg13_lv_pmos w=0.3u l=0.2u ng=1
XN6 on onsel6 s6 vdd sg13_lv_pmos w=0.3u l=0.2u ng=1
XD6 vss trim6 s6 vdd sg13_lv_pmos w=0.3u l=0.2u ng=1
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
XM3 c c vdd vdd sg13_lv_pmos w=32u l=10u ng=64
.ends trim_reference
