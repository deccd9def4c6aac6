haber-lume start-up: bias current, eqp,eqn and op,on common modes and trim_dac reference after a supply ramp
* The startup driver takes the chain without its start-up at its operating point
* from startup_reference.sp and passes the four figures in as parameters.
.param tramp=1u
.param iref=0 cmref=0 ocmref=0 trefref=0

* RAMPED CHAIN
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vin vin 0 {vcm_in}
Rinp vin inp 1k
Rinn vin inn 1k
Xbuffer gp gn ap an sfm vdd 0 sf_buffer
Vsf ib_sf sfm 0
Xg0 code 0 vdd 0 sg13g2_buf_1
Xbank ap an eqp eqn code code code vdd 0 cap_bank
Xcore ap an eqp eqn ib_sf ib_amp ib_slc vdd 0 gm_core
Xamp eqp eqn op on ib_amp vdd 0 post_amp
Xslicer op on dout ib_slc vdd 0 slicer
Xload sink dout vdd 0 sg13g2_buf_1
Cwire dout 0 20f
Xcal inp inn 0 gp gn vdd 0 cal_mux
Xtrim op on 0 0 0 0 0 0 0 0 ib_amp vdd 0 trim_dac

* REFERENCE FIGURES
* Carried as node voltages, because the control section reads no parameter.
Vref_ib ref_ib 0 {iref}
Vref_cm ref_cm 0 {cmref}
Vref_ocm ref_ocm 0 {ocmref}
Vref_trim ref_trim 0 {trefref}

.control
echo "netlist: ramped chain with the listed gm_core (extracted once drawn)"
save vdd eqp eqn op on vsf#branch xtrim.xref.b ref_ib ref_cm ref_ocm ref_trim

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
  let iref = v(ref_ib)[0]
  let cm = (v(eqp) + v(eqn))/2
  let cmref = v(ref_cm)[0]
  let ierr = abs(ib - iref)/abs(iref)
  let cerr = abs(cm - cmref)
  let v90 = 0.9*vfinal
  meas tran t90 when v(vdd)=v90 rise=1
  * A quantity that never enters its band is reported as settling no sooner than
  * the end of the run, which fails the row instead of leaving it without a figure.
  let floor_us = (time[length(time)-1] - t90)*1e6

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
    echo "settle_us = $&floor_us"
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
    echo "settle_us = $&floor_us"
  end

  * op,on common mode, 20 mV band
  let ocm = (v(op) + v(on))/2
  let ocmref = v(ref_ocm)[0]
  let oerr = abs(ocm - ocmref)
  let tocm = -1
  meas tran tocm when oerr=0.02 cross=last
  let oend = oerr[length(oerr)-1]
  let olast = ocm[length(ocm)-1]
  echo "op,on common mode, ramp $ramp: reference $&ocmref V, ramped circuit ends at $&olast V"
  if oend < 0.02
    let s = (tocm - t90)*1e6
    if s < 0
      let s = 0
    end
    echo "settle_us = $&s"
  else
    echo "op,on common mode never settled, ramp $ramp"
    echo "settle_us = $&floor_us"
  end

  * trim_dac reference current, 2% band
  * XR carries the whole reference current, so v(b) stands for it.
  let tref = v(xtrim.xref.b)
  let trefref = v(ref_trim)[0]
  let terr = abs(tref - trefref)/abs(trefref)
  let ttrim = -1
  meas tran ttrim when terr=0.02 cross=last
  let tend = terr[length(terr)-1]
  let tlast = tref[length(tref)-1]
  echo "trim_dac reference, ramp $ramp: reference b at $&trefref V, ramped circuit ends at $&tlast V"
  if tend < 0.02
    let s = (ttrim - t90)*1e6
    if s < 0
      let s = 0
    end
    echo "settle_us = $&s"
  else
    echo "trim_dac reference never settled, ramp $ramp"
    echo "settle_us = $&floor_us"
  end
end
.endc
.end
