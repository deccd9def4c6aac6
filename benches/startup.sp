* startup: gm_core bias and eqp,eqn common mode after a supply ramp
.param tramp=1u

* GM_CORE WITHOUT ITS START-UP, FOR THE REFERENCE
.subckt core_nostart ap an eqp eqn ib_sf ib_amp ib_slc vdd vss
Xcore vbg vbn ib_sf ib_amp ib_slc vbp vbnf vcp vcn vref vdd vss bias_core
Xcmfb eqp eqn vref vcm vbp vdd vss gm_cmfb
Xgm1 an ap eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2a eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2b eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2c eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2d eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2e eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2f eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2g eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2h eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2i eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2j eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2k eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
Xgm2l eqp eqn eqp eqn vbp vcp vcn vbnf vcm vdd vss gm_unit
.ends core_nostart

* LOADS OF THE BIAS PINS AND THE LEAD
.subckt core_load ap an eqp eqn ib_sf ib_amp ib_slc vdd vss
Xsfd ib_sf ib_sf vss vss sg13_lv_nmos w=4u l=1u ng=2
Xampd ib_amp ib_amp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
Xslcd ib_slc ib_slc vdd vdd sg13_lv_pmos w=4u l=1u ng=2
Xca ap eqp cparasitic c=2p
Xcb an eqn cparasitic c=2p
.ends core_load

* RAMPED CIRCUIT
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vap ap 0 0.42
Van an 0 0.42
Xdut ap an eqp eqn ib_sf ib_amp ib_slc vdd 0 gm_core
Vsf ib_sf sfm 0
Xload ap an eqp eqn sfm ib_amp ib_slc vdd 0 core_load

* REFERENCE
* The nodeset steers the operating point away from the zero-current state,
* which is also a solution of the core without its start-up.
Vddr vddr 0 {vdd}
Xref ap an eqpr eqnr ib_sfr ib_ampr ib_slcr vddr 0 core_nostart
Vsfr ib_sfr sfr 0
Xrload ap an eqpr eqnr sfr ib_ampr ib_slcr vddr 0 core_load
.nodeset v(xref.vbn)=0.4 v(xref.vbg)={vdd-0.45} v(xref.vbp)={vdd-0.55} v(xref.vcp)={vdd-0.85} v(xref.vcn)=0.53

.control
save vdd eqp eqn eqpr eqnr vsf#branch vsfr#branch

* SLOW AND FAST RAMPS
foreach ramp 1u 100u
  alterparam tramp = $ramp
  reset
  if $ramp eq 1u
    tran 5n 21u
  else
    tran 50n 120u
  end
  let vfinal = vdd[length(vdd)-1]
  let ib = i(vsf)
  let ibr = i(vsfr)
  let iref = ibr[0]
  let cm = (v(eqp) + v(eqn))/2
  let cmr = (v(eqpr) + v(eqnr))/2
  let cmref = cmr[0]
  let ierr = abs(ib - iref)/abs(iref)
  let cerr = abs(cm - cmref)
  let v90 = 0.9*vfinal
  meas tran t90 when v(vdd)=v90 rise=1

  * bias current, 2% band
  let tib = -1
  meas tran tib when ierr=0.02 cross=last
  let iend = ierr[length(ierr)-1]
  let ilast = ib[length(ib)-1]
  echo "bias current, ramp $ramp: reference $&iref A, ramped circuit ends at $&ilast A"
  * A reference that fell into the zero-current state must not pass.
  let iok = abs(iref) gt 1e-6
  if iok eq 0
    echo "bias current reference at zero current, ramp $ramp"
  end
  if iend < 0.02 and iok eq 1
    let s = (tib - t90)*1e6
    if s < 0
      let s = 0
    end
    echo "settle_us = $&s"
  else
    echo "bias current never settled, ramp $ramp"
  end

  * eqp,eqn common mode, 20 mV band
  let tcm = -1
  meas tran tcm when cerr=0.02 cross=last
  let cend = cerr[length(cerr)-1]
  let clast = cm[length(cm)-1]
  echo "eqp,eqn common mode, ramp $ramp: reference $&cmref V, ramped circuit ends at $&clast V"
  if cend < 0.02
    let s = (tcm - t90)*1e6
    if s < 0
      let s = 0
    end
    echo "settle_us = $&s"
  else
    echo "eqp,eqn common mode never settled, ramp $ramp"
  end
end
.endc
.end
