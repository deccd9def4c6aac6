.subckt bias_core vbg vbn ib_sf ib_amp ib_slc vbp vbnf vcp vcn vref vdd vss

* BETA MULTIPLIER
* Xgm1 is a copy of the unit input device at the same current, so the unit gm
* follows 1/R of Xres. The NMOS mirror is built from self-cascodes, whose
* long lower devices work in triode by design, and Xgm4
* has a cascode, which hold the current against the supply. The drains of Xmn1
* and Xmn3 follow the supply, so their upper devices are long: their output
* conductance sets how long the bias takes to settle on a slow supply ramp.
Xgm1 vbg vbg vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2
Xgm4 gd4 vbg src src sg13_lv_pmos w=24u l=0.5u ng=8  ; four copies, bulk on own source
Xpc4 vbn vcp gd4 vdd sg13_lv_pmos w=4u l=0.5u ng=1
Xres vdd src vss rppd w=0.5u l=48.0u b=0
Xmn1 vbg vbn sn1 vss sg13_lv_nmos w=5u l=3u ng=1
Xmb1 sn1 vbn vss vss sg13_lv_nmos w=5u l=10u ng=1
Xmn2 vbn vbn sn2 vss sg13_lv_nmos w=5u l=3u ng=1
Xmb2 sn2 vbn vss vss sg13_lv_nmos w=5u l=10u ng=1

* PMOS BIAS
Xmn3 vbp vbn sn3 vss sg13_lv_nmos w=5u l=3u ng=1
Xmb3 sn3 vbn vss vss sg13_lv_nmos w=5u l=10u ng=1
Xpb vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1      ; bias unit, about 3 uA at tt

* NMOS SINK BIAS
Xpf vbnf vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1
Xnf vbnf vbnf vss vss sg13_lv_nmos w=4u l=6u ng=4

* CASCODE BIAS
* A cascode replica on a bias current times rppd sets the folding node. The
* drop follows the bias law, which tracks the sinks' saturation voltage
* better than a second threshold would.
Xpcn vcn vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1
Xncn vcn vcn vcx vss sg13_lv_nmos w=2u l=0.3u ng=1  ; cascode replica
Xrcx vcx vss vss rppd w=0.5u l=138u b=0             ; about 0.21 V
* At the hot corners Xncp leaves saturation by about 50 mV. That is kept: its
* current only sets vcp, and the current it loses lifts vcp, which gives the
* unit loads and Xsf their Vsd. A wider Xpcp would take that from them at ss_cold.
Xncp vcp vbn snc vss sg13_lv_nmos w=5u l=3u ng=1
Xnbp snc vbn vss vss sg13_lv_nmos w=5u l=10u ng=1
Xpcp vcp vcp vdd vdd sg13_lv_pmos w=1u l=4u ng=1

* ZERO-CURRENT HOLD
* While the core carries no current this pull-up holds vcp near vdd, so Xpc4
* stays off and the core waits for bias_start. Below about 0.4 V of supply it
* is too weak to hold, and a slow ramp can start the core from leakage.
Xhold vcp vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1

* COMMON-MODE REFERENCE
Xpr vref vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1
Xnr vref vref vss vss sg13_lv_nmos w=1.75u l=2u ng=1

* EXPORTED CURRENTS
* The cascodes run below the current density of the diode that sets their gate,
* so each needs less Vgs than its gate provides and leaves its mirror at least
* 50 mV above Vdsat at every corner.
Xsf sfc vbp vdd vdd sg13_lv_pmos w=26.1u l=2u ng=6     ; 20 uA out
Xsfc ib_sf vcp sfc vdd sg13_lv_pmos w=16u l=0.5u ng=4
Xamp ampc vbnf vss vss sg13_lv_nmos w=13.24u l=6u ng=10 ; 10 uA in
Xampc ib_amp vcn ampc vss sg13_lv_nmos w=16u l=0.5u ng=4
Xslc slcc vbnf vss vss sg13_lv_nmos w=13.24u l=6u ng=10 ; 10 uA in
Xslcc ib_slc vcn slcc vss sg13_lv_nmos w=16u l=0.5u ng=4
.ends bias_core

.subckt bias_start vbg vbn vdd vss

* ZERO-CURRENT DETECTOR
* The pull-up is kept weak because it draws its current for as long as the
* supply is on.
Xpu kick vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1
Xpd kick vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; a switch, in triode while the core runs

* INJECTOR
* Current is passed from vbg to vbn, so one device pulls the PMOS gates down
* and lifts the NMOS gates. Lifting vbn also releases the cascode Xpc4,
* whose gate bias comes from vbn.
Xinj vbg kick vbn vss sg13_lv_nmos w=1u l=1u ng=1
.ends bias_start

.subckt bias_gen ib_sf ib_amp ib_slc vbp vbnf vcp vcn vref vdd vss
Xcore vbg vbn ib_sf ib_amp ib_slc vbp vbnf vcp vcn vref vdd vss bias_core
Xstart vbg vbn vdd vss bias_start
.ends bias_gen
