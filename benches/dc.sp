* dc.sp    LDO load sweep: output error, load regulation, supply current
* ---------------------------------------------------------------------------
* fb is joined to vout.  The load sweeps over five values spaced evenly in
* log from iload_lo to iload_hi (10, 31.6, 100, 316 and 1000 uA for the
* rows, the loads of the design loop's dc rows), each an operating point
* inside one run, and the deck prints
*   err_mv      largest |vout - vref| over the sweep
*   loadreg_mv  |vout(iload_lo) - vout(iload_hi)|
*   iq_ua       largest supply current beyond the load current over the sweep
* signoff supplies the models, the cell and {vdd}.  The .param line holds
* the specification's conditions; the study writes a case's values there.
*
* .nodeset starts each operating point at vout = vref, with the amplifier's
* mirror node x a diode drop below vdd, its tail 0.7 V below vref and the
* pass gate gp 0.45 V below vdd, its tt 27 C value near the middle load.
* signoff's ngspice runs in HSPICE compatibility, where every dc point is a
* whole operating point.  On the RC-extracted cell, one mismatch sample of
* the dc bench took 95 s, eight of its points in gmin stepping, with a
* guess for vout alone, and 15 s, none in gmin stepping, with x and tail
* guessed too, to the same err_mv within 2 uV.  On the extracted cell of a
* later design nearly every run took gmin stepping at one to four of the
* five points with those guesses, and gp guessed too cut a tt and an ff
* sample from 46 and 68 s to 31 and 28 s (LDO benches, section 2).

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
.nodeset v(vout_dc)={vref} v(xdc.x)={vdd - 0.35} v(xdc.tail)={vref - 0.7} v(xdc.gp)={vdd - 0.45}

.control
* state, kept in the constant plot across operating points
setplot const
let dc_ratio = (iload_hi / iload_lo) ^ 0.25
let dc_load = iload_lo
let dc_point = 0
let dc_vout = 0
let dc_supply = 0
let dc_err = 0
let dc_iq = 0
let dc_first = 0
let dc_load_v = 0
* load sweep
while dc_point < 5
  alter il_dc $&dc_load
  op
  let dc_vout = v(vout_dc)
  let dc_load_v = i(vm_dc)
  let dc_supply = -i(vdd_dc) - dc_load_v
  if dc_point = 0
    let dc_first = dc_vout
    let dc_err = abs(dc_vout - vref)
    let dc_iq = dc_supply
  end
  if abs(dc_vout - vref) > dc_err
    let dc_err = abs(dc_vout - vref)
  end
  if dc_supply > dc_iq
    let dc_iq = dc_supply
  end
  let dc_point = dc_point + 1
  let dc_load = dc_load * dc_ratio
end
* the sweep must end at iload_hi, or loadreg_mv would span less
if abs(dc_load_v - iload_hi) > 1e-6 * iload_hi
  echo "dc: error: the load sweep does not end at iload_hi"
  quit 1
end
* figures
let err_mv = 1e3 * dc_err
let loadreg_mv = 1e3 * abs(dc_first - dc_vout)
let iq_ua = 1e6 * dc_iq
print err_mv
print loadreg_mv
print iq_ua
.endc
.end
