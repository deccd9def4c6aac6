.subckt gm_unit inp inn outp outn vbp vcp vcn vbnf vcm vdd vss

* TAIL AND INPUT PAIR
* The pair bulk is tied to its common source in its own n-well, which keeps the
* threshold free of body effect and gives the input common mode its headroom.
Xtail cs vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2     ; two bias units
Xinp fp inp cs cs sg13_lv_pmos w=6u l=0.5u ng=2       ; 3 um2 for offset, the pair is most of it
Xinn fn inn cs cs sg13_lv_pmos w=6u l=0.5u ng=2

* FOLDING SINKS
* About four fifths of each sink is fixed, the rest follows the common-mode loop.
* The loop's share is kept small because its gates slow the vcm node of the
* common-mode loop. The sinks sit within 20 mV of Vdsat, either side, at every
* corner, and the cascodes above them fall 50 mV short of saturation at ff_hot.
* Both are kept: the tail sets the unit's gm, and an output loaded by 1/(12 gm)
* hardly sees the lower ro.
Xsfp fp vbnf vss vss sg13_lv_nmos w=6.5u l=6u ng=6   ; 1.625 bias units
Xsfn fn vbnf vss vss sg13_lv_nmos w=6.5u l=6u ng=6
Xscp fp vcm vss vss sg13_lv_nmos w=1.12u l=4.5u ng=1 ; 0.375 bias unit from the CMFB
Xscn fn vcm vss vss sg13_lv_nmos w=1.12u l=4.5u ng=1

* NMOS CASCODES
Xcnp outp vcn fp vss sg13_lv_nmos w=2u l=0.3u ng=1
Xcnn outn vcn fn vss sg13_lv_nmos w=2u l=0.3u ng=1

* PMOS LOADS
* Four times the area of the bias diode at its W/L, less 2.5% of width because
* the longer channel carries a little more current.
Xlp lp vbp vdd vdd sg13_lv_pmos w=7.8u l=4u ng=2     ; one bias unit
Xln ln vbp vdd vdd sg13_lv_pmos w=7.8u l=4u ng=2
Xcpp outp vcp lp vdd sg13_lv_pmos w=2u l=0.3u ng=1
Xcpn outn vcp ln vdd sg13_lv_pmos w=2u l=0.3u ng=1
.ends gm_unit
