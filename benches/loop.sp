* loop.sp    LDO stability probe between fb and vout by Tian's method
* ---------------------------------------------------------------------------
* A zero-volt source from fb to vout and a current source into fb make the
* probe (double injection, Tian's method).  For each load of iload_lo,
* iload_mid and iload_hi one ac run drives the voltage source and one the
* current source, and the loop gain is
*   T = (Vr Ir - 1) / (Vr + Ir + 2),  Vr = -v(vout) / v(fb),  Ir = iy / (1 - iy)
* with iy the probe current that flows on into vout.  The unity-gain
* crossing is the first fall of |T| through 1, interpolated in log
* frequency.  The deck prints, in load order,
*   pm_deg      phase margin, 180 deg plus the phase of T at the crossing
*   ugf_mhz     frequency of the crossing, at iload_hi only
* A loop whose gain is not above 1 at the lowest frequency, whose phase
* there lies beyond 90 deg (positive feedback), or whose gain never falls
* through 1 ends the run with exit status 1 and no figure.
*
* cload_ext is an external load capacitance from vout to ground, outside
* the cell and beside its on-chip bank.  Its default of 0 F leaves every
* printed figure as it was without the capacitor, since ngspice takes a
* zero capacitor as an open; the prediction study sets it to a spec's cload.
*
* .nodeset starts each operating point at vout = vref, with the amplifier's
* mirror node x a diode drop below vdd, its tail 0.7 V below vref and the
* pass gate gp 0.45 V below vdd (LDO benches, section 2).
* signoff's ngspice runs in HSPICE compatibility, where every dc point is a
* whole operating point.  On the RC-extracted cell, one mismatch sample of
* the dc bench took 95 s, eight of its points in gmin stepping, with a
* guess for vout alone, and 15 s, none in gmin stepping, with x and tail
* guessed too, to the same err_mv within 2 uV.

.param vref=1.0 iref=1u iload_lo=10u iload_mid=100u iload_hi=1m cload_ext=0
.csparam iload_lo={iload_lo}
.csparam iload_mid={iload_mid}
.csparam iload_hi={iload_hi}

* ---------------------------------------------------------------------------
* Cell, sources and probe
* ---------------------------------------------------------------------------
Vdd_lp   vdd_lp   0        {vdd}
Vref_lp  vref_lp  0        {vref}
Ib_lp    0        ib_lp    {iref}
Il_lp    vout_lp  0        {iload_lo}
Cext_lp  vout_lp  0        {cload_ext}
Xlp      vdd_lp 0 vref_lp ib_lp fb_lp vout_lp ldo
Vpr_lp   fb_lp    vout_lp  dc 0 ac 1
Ipr_lp   0        fb_lp    dc 0 ac 0
.nodeset v(vout_lp)={vref} v(fb_lp)={vref} v(xlp.x)={vdd - 0.35} v(xlp.tail)={vref - 0.7} v(xlp.gp)={vdd - 0.45}

.control
* load count, kept in the constant plot across the ac runs
setplot const
let lp_index = 0
foreach lp_load $&iload_lo $&iload_mid $&iload_hi
  let lp_index = lp_index + 1
  alter il_lp $lp_load
  * voltage injection
  alter @vpr_lp[acmag] = 1
  alter @ipr_lp[acmag] = 0
  ac dec 10 1 1e9
  set lp_voltage_run = $curplot
  * current injection
  alter @vpr_lp[acmag] = 0
  alter @ipr_lp[acmag] = 1
  ac dec 10 1 1e9
  let lp_vr = -{$lp_voltage_run}.v(vout_lp) / {$lp_voltage_run}.v(fb_lp)
  let lp_iy = i(vpr_lp)
  let lp_ir = lp_iy / (1 - lp_iy)
  let lp_t = (lp_vr * lp_ir - 1) / (lp_vr + lp_ir + 2)
  let lp_db = db(lp_t)
  let lp_phase = 180 / pi * cph(lp_t)
  let lp_logf = log10(real(frequency))
  * refusals
  if lp_db[0] <= 0
    echo "loop: error: the loop gain is not above 1 at the lowest frequency"
    quit 1
  end
  if abs(lp_phase[0]) > 90
    echo "loop: error: the loop phase lies beyond 90 deg at the lowest frequency"
    quit 1
  end
  * first fall through 0 dB, interpolated in log frequency
  let lp_count = length(lp_db)
  let lp_k = 1
  let lp_found = 0
  while lp_k < lp_count
    if lp_db[lp_k] <= 0
      let lp_share = lp_db[lp_k - 1] / (lp_db[lp_k - 1] - lp_db[lp_k])
      let lp_ugf_hz = 10 ^ (lp_logf[lp_k - 1] + lp_share * (lp_logf[lp_k] - lp_logf[lp_k - 1]))
      let pm_deg = 180 + lp_phase[lp_k - 1] + lp_share * (lp_phase[lp_k] - lp_phase[lp_k - 1])
      let lp_found = 1
      break
    end
    let lp_k = lp_k + 1
  end
  if lp_found = 0
    echo "loop: error: the loop gain does not fall through 1 below 1 GHz"
    quit 1
  end
  print pm_deg
  if lp_index = 3
    let ugf_mhz = lp_ugf_hz / 1e6
    print ugf_mhz
  end
end
.endc
.end
