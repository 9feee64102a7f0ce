* dc.sp    LDO load sweep: output error, load regulation, supply current
* ---------------------------------------------------------------------------
* fb is joined to vout.  The load sweeps from iload_lo to iload_hi in 10
* equal steps inside one run, and the deck prints
*   err_mv      largest |vout - vref| over the sweep
*   loadreg_mv  |vout(iload_lo) - vout(iload_hi)|
*   iq_ua       largest supply current beyond the load current over the sweep
* signoff supplies the models, the cell and {vdd}.  The .param line holds
* the specification's conditions; the study writes a case's values there.
*
* .nodeset starts each operating point at vout = vref.  signoff's ngspice runs
* in HSPICE compatibility, where every dc point is a full operating point,
* and on the RC-extracted cell such a point took gmin stepping (about 6 s)
* without the guess and 0.7 s with it; the solution is the same.

.param vref=1.0 iref=1u iload_lo=10u iload_hi=1m
.csparam vref={vref}
.csparam iload_lo={iload_lo}
.csparam iload_hi={iload_hi}

* ---------------------------------------------------------------------------
* Cell and sources
* ---------------------------------------------------------------------------
Vdd_dc   vdd_dc   0        {vdd}
Vref_dc  vref_dc  0        {vref}
Ib_dc    0        ib_dc    {iref}
Vm_dc    vout_dc  load_dc  0
Il_dc    load_dc  0        {iload_lo}
Xdc      vdd_dc 0 vref_dc ib_dc vout_dc vout_dc ldo
.nodeset v(vout_dc)={vref}

.control
* load sweep
let dc_step = (iload_hi - iload_lo) / 10
dc Il_dc $&iload_lo $&iload_hi $&dc_step
let dc_last = length(v(vout_dc)) - 1
* the sweep must end at iload_hi, or loadreg_mv would span less
if abs(i(vm_dc)[dc_last] - iload_hi) > 1e-6 * iload_hi
  echo "dc: error: the load sweep does not end at iload_hi"
  quit 1
end
* figures
let err_mv = 1e3 * vecmax(abs(v(vout_dc) - vref))
let loadreg_mv = 1e3 * abs(v(vout_dc)[0] - v(vout_dc)[dc_last])
let iq_ua = 1e6 * vecmax(-i(vdd_dc) - i(vm_dc))
print err_mv
print loadreg_mv
print iq_ua
.endc
.end
