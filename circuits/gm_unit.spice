.subckt gm_unit inp inn outp outn vbp vcp vcn vbnf vcm vdd vss

* TAIL AND INPUT PAIR
* The pair bulk is tied to its common source in its own n-well, which keeps the
* threshold free of body effect and gives the input common mode its headroom.
Xtail cs vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2     ; two bias units, 6.2 uA at tt
Xinp fp inp cs cs sg13_lv_pmos w=4u l=0.5u ng=1       ; 2 um2 for offset, 16.6 fF of input
Xinn fn inn cs cs sg13_lv_pmos w=4u l=0.5u ng=1

* FOLDING SINKS
* Three quarters of each sink is fixed, the rest follows the common-mode loop.
Xsfp fp vbnf vss vss sg13_lv_nmos w=6.5u l=6u ng=6     ; 1.5 bias units, long for offset
Xsfn fn vbnf vss vss sg13_lv_nmos w=6.5u l=6u ng=6
Xscp fp vcm vss vss sg13_lv_nmos w=1.12u l=4.5u ng=1      ; 0.5 bias unit from the CMFB
Xscn fn vcm vss vss sg13_lv_nmos w=1.12u l=4.5u ng=1

* NMOS CASCODES
Xcnp outp vcn fp vss sg13_lv_nmos w=2u l=0.3u ng=1
Xcnn outn vcn fn vss sg13_lv_nmos w=2u l=0.3u ng=1

* PMOS LOADS
Xlp lp vbp vdd vdd sg13_lv_pmos w=7.8u l=4u ng=2       ; one bias unit
Xln ln vbp vdd vdd sg13_lv_pmos w=7.8u l=4u ng=2
Xcpp outp vcp lp vdd sg13_lv_pmos w=2u l=0.3u ng=1
Xcpn outn vcp ln vdd sg13_lv_pmos w=2u l=0.3u ng=1

* WIRE LOADS
Xwfp fp vss cparasitic c=1f
Xwfn fn vss cparasitic c=1f
Xwop outp vss cparasitic c=1f
Xwon outn vss cparasitic c=1f
Xwcs cs vss cparasitic c=1f
.ends gm_unit
