* startup.sp    LDO start-up from a supply ramp at both load ends
* ---------------------------------------------------------------------------
* The study's bench (namsa architecture, section 3.3).  fb is joined to
* vout.  vdd ramps from 0 to {vdd} in 10 us, and for each load of iload_lo
* and iload_hi one run of 200 us prints, in load order,
*   overshoot_mv  largest vout less its final value (the mean of the last 10 us)
*   settle_us     time from the start of the ramp to the last exit of vout
*                 from 10 mV around its final value
* A run over whose last 10 us vout moves by more than 1 mV has not settled
* and ends the run with exit status 1.
*
* The load is a resistor that draws the load current at vout = vref.  An
* ideal current source would pull vout below ground while the supply is
* still low, where no real load draws, and in the study's first run of case
* pm_60 at tt 27 C, a cell with no bleed, it carried vout to -866 V.

.param vref=1.0 iref=1u iload_lo=10u iload_hi=1m
.csparam rload_lo={vref / iload_lo}
.csparam rload_hi={vref / iload_hi}

* ---------------------------------------------------------------------------
* Cell and sources
* ---------------------------------------------------------------------------
Vdd_su   vdd_su   0        pwl(0 0 10u {vdd})
Vref_su  vref_su  0        {vref}
Ib_su    0        ib_su    {iref}
Rl_su    vout_su  0        {vref / iload_lo}
Xsu      vdd_su 0 vref_su ib_su vout_su vout_su ldo

.control
foreach su_load $&rload_lo $&rload_hi
  alter rl_su $su_load
  tran 0.2u 200u
  meas tran su_final avg v(vout_su) from=190u to=200u
  meas tran su_final_pp pp v(vout_su) from=190u to=200u
  if su_final_pp > 1m
    echo "startup: error: vout has not settled 200 us after the ramp began"
    quit 1
  end
  meas tran su_most max v(vout_su) from=0 to=200u
  let overshoot_mv = 1e3 * (su_most - su_final)
  let su_off = abs(v(vout_su) - su_final)
  if vecmax(su_off) <= 10m
    echo "startup: error: vout never leaves 10 mV around its final value"
    quit 1
  end
  meas tran su_settle when su_off=10m cross=last
  let settle_us = su_settle * 1e6
  print overshoot_mv
  print settle_us
end
.endc
.end
