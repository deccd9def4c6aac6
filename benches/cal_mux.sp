cal_mux gate resistance and input load at the signal's extremes
.param vcm_in=0.9 swing=50m

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Isf vdd ib_sf 20u

* INPUTS AND CONTROL
* lev sets the differential extreme (-1 or 1) and sel the mode (0 or 1).
Vlev lev 0 1
Vsel sel 0 0
Binp inp 0 v = {vcm_in} + {swing} * v(lev)
Binn inn 0 v = {vcm_in} - {swing} * v(lev)
Bcal cal 0 v = v(vdd) * v(sel)

* LOADED MUX
* 1 A of AC into gp,gn reads each conducting gate's resistance at 1 kHz, where the
* follower gates and the gates that are off draw nothing.
Xmux inp inn cal gp gn vdd 0 cal_mux
Xbuffer gp gn ap an ib_sf vdd 0 sf_buffer
Itestp 0 gp dc 0 ac 1
Itestn 0 gn dc 0 ac 1

* BARE MUX
* A second mux with open outputs gives the load that the mux alone puts on inp.
Vbare bare_inp inp dc 0 ac 1
Xbare bare_inp inn cal bare_gp bare_gn vdd 0 cal_mux

.control
save v(gp) v(gn) i(vbare)

foreach mode 0 1
  alter vsel dc = $mode
  foreach level -1 1
    alter vlev dc = $level
    ac lin 1 1k 1k
    let r_p = real(v(gp))
    let r_n = real(v(gn))
    echo "gate_ohm = $&r_p"
    echo "gate_ohm = $&r_n"
    ac lin 1 100meg 100meg
    let c_in = imag(-i(vbare)) / (2 * pi * 100e6) * 1e15
    echo "input_ff = $&c_in"
  end
end
.endc
.end
