* Input level shifter: NMOS source followers from the TIA's 0.9 V common mode down to ap,an
.subckt sf_buffer inp inn ap an ibias vdd vss

* FOLLOWERS
* 40 fingers of 2 um keep 1/(gm + gmb) near 110 ohm at 600 uA, under the 150 ohm that the code-0 bandwidth allows
XMfp vdd inp ap vss sg13_lv_nmos w=80u l=0.13u ng=40
XMfn vdd inn an vss sg13_lv_nmos w=80u l=0.13u ng=40

* SINKS
* 20 uA from gm_core mirrored 30 times, same 2 um finger throughout; L = 0.5 um for ro and matching
XMref ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMsp ap ibias vss vss sg13_lv_nmos w=60u l=0.5u ng=30
XMsn an ibias vss vss sg13_lv_nmos w=60u l=0.5u ng=30

* WIRE LOADS
* ap,an run across the capacitor bank to all 13 units
XCwp ap vss cparasitic c=15f
XCwn an vss cparasitic c=15f
XCwb ibias vss cparasitic c=5f
.ends sf_buffer
