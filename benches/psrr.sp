* psrr.sp    LDO supply rejection at one frequency and two loads
* ---------------------------------------------------------------------------
* fb is joined to vout and vdd carries an ac source of 1 V.  For each load
* of iload_lo and iload_hi one ac run at psrr_hz gives
*   psrr_db     -20 log10 |v(vout) / v(vdd)|, in load order
*
* .nodeset starts each operating point at vout = vref, with the amplifier's
* mirror node x a diode drop below vdd, its tail 0.7 V below vref and the
* pass gate gp 0.45 V below vdd (LDO benches, section 2).
* signoff's ngspice runs in HSPICE compatibility, where every dc point is a
* whole operating point.  On the RC-extracted cell, one mismatch sample of
* the dc bench took 95 s, eight of its points in gmin stepping, with a
* guess for vout alone, and 15 s, none in gmin stepping, with x and tail
* guessed too, to the same err_mv within 2 uV.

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
.nodeset v(vout_ps)={vref} v(xps.x)={vdd - 0.35} v(xps.tail)={vref - 0.7} v(xps.gp)={vdd - 0.45}

.control
foreach ps_load $&iload_lo $&iload_hi
  alter il_ps $ps_load
  ac lin 1 $&psrr_hz $&psrr_hz
  let psrr_db = -db(v(vout_ps) / v(vdd_ps))
  print psrr_db
end
.endc
.end
