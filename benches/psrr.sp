* psrr.sp    LDO supply rejection at one frequency and two loads
* ---------------------------------------------------------------------------
* fb is joined to vout and vdd carries an ac source of 1 V.  For each load
* of iload_lo and iload_hi one ac run at psrr_hz gives
*   psrr_db     -20 log10 |v(vout) / v(vdd)|, in load order
*
* .nodeset starts each operating point at vout = vref.  signoff's ngspice runs
* in HSPICE compatibility, where every dc point is a full operating point,
* and on the RC-extracted cell such a point took gmin stepping (about 6 s)
* without the guess and 0.7 s with it; the solution is the same.

.param vref=1.0 iref=1u iload_lo=10u iload_hi=1m psrr_hz=1k
.csparam iload_lo={iload_lo}
.csparam iload_hi={iload_hi}
.csparam psrr_hz={psrr_hz}

* ---------------------------------------------------------------------------
* Cell and sources
* ---------------------------------------------------------------------------
Vdd_ps   vdd_ps   0        dc {vdd} ac 1
Vref_ps  vref_ps  0        {vref}
Ib_ps    0        ib_ps    {iref}
Il_ps    vout_ps  0        {iload_lo}
Xps      vdd_ps 0 vref_ps ib_ps vout_ps vout_ps ldo
.nodeset v(vout_ps)={vref}

.control
foreach ps_load $&iload_lo $&iload_hi
  alter il_ps $ps_load
  ac lin 1 $&psrr_hz $&psrr_hz
  let psrr_db = -db(v(vout_ps) / v(vdd_ps))
  print psrr_db
end
.endc
.end
