first-order RC with its pole at 1 MHz, and a lead with its zero at 2 MHz
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 159.1549p
* lead: 2 kohm parallel 39.79 pF, into 1 kohm, zero 2 MHz, pole 6 MHz, DC gain 1/3
V2 lin 0 dc 0 ac 1
R2 lin lout 2k
C2 lin lout 39.7887p
R3 lout 0 1k
.control
ac dec 20 1e3 1e9
let rc = v(out)
let lead = v(lout)
write rc_ac.raw rc lead
set filetype=ascii
write rc_ac_ascii.raw rc lead
.endc
.end
