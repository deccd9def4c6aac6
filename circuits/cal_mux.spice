.subckt cal_mux inp inn cal gp gn vdd vss

* CONTROL
Xinv calb cal vdd vss sg13g2_inv_1

* GATES
* Four identical transmission gates, so each input and each output carries one
* gate on and one gate off in either mode. The PMOS carries the signal, because
* the NMOS has only 0.24 V of Vgs at 0.9 V on a 1.14 V supply.
Xpass inp gp vdd vss vdd vss cal_gate
Xnorm inn gn calb cal vdd vss cal_gate
Xshort inp gn cal calb vdd vss cal_gate
Xdummy inn gp vss vdd vdd vss cal_gate
.ends cal_mux

.subckt cal_gate a b on off vdd vss
XMn a on b vss sg13_lv_nmos w=8u l=0.13u ng=4
XMp a off b vdd sg13_lv_pmos w=48u l=0.13u ng=12
.ends cal_gate
