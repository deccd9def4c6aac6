.subckt gm_cmfb eqp eqn vref vcm vbp vdd vss

* SENSE AND REFERENCE PAIRS
Xtail ct vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=8    ; eight bias units
Xsp sd eqp ct ct sg13_lv_pmos w=4u l=0.5u ng=1
Xsn sd eqn ct ct sg13_lv_pmos w=4u l=0.5u ng=1
Xref vcm vref ct ct sg13_lv_pmos w=8u l=0.5u ng=2
Xdis sd sd vss vss sg13_lv_nmos w=8u l=3u ng=8      ; matches the drain voltage of the reference side

* SINK CONTROL
* The sinks are driven from the reference side, so eqp,eqn high turns them
* harder on and a power-up with eqp,eqn near vdd pulls itself down.
Xdio vcm vcm vss vss sg13_lv_nmos w=8u l=3u ng=8     ; half the tail at balance, about 1:11 to each sink
.ends gm_cmfb
