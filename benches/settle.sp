* settle.sp    LDO load regulation from settled load steps
* ---------------------------------------------------------------------------
* The study's bench.  fb is joined to vout.  The load steps from iload_lo
* to iload_hi at 1 us and back at 101 us, each in 1 us, and the run ends
* at 201 us.  vout is read as its mean over the last 10 us of each level,
* and the deck prints
*   settled_loadreg_mv  |vout(iload_lo) - vout(iload_hi)| of the settled levels
* A level over whose last 10 us vout moves by more than 50 uV has not
* settled and ends the run with exit status 1.

.param vref=1.0 iref=1u iload_lo=10u iload_hi=1m

* ---------------------------------------------------------------------------
* Cell and sources
* ---------------------------------------------------------------------------
Vdd_se   vdd_se   0        {vdd}
Vref_se  vref_se  0        {vref}
Ib_se    0        ib_se    {iref}
Il_se    vout_se  0        dc {iload_lo}
+        pwl(0 {iload_lo} 1u {iload_lo} 2u {iload_hi} 101u {iload_hi} 102u {iload_lo})
Xse      vdd_se 0 vref_se ib_se vout_se vout_se ldo
.nodeset v(vout_se)={vref} v(xse.x)={vdd - 0.35} v(xse.tail)={vref - 0.7} v(xse.gp)={vdd - 0.45}

.control
tran 0.2u 201u
* heavy level, 91 to 101 us, and light level, 191 to 201 us
meas tran se_heavy avg v(vout_se) from=91u to=101u
meas tran se_heavy_pp pp v(vout_se) from=91u to=101u
meas tran se_light avg v(vout_se) from=191u to=201u
meas tran se_light_pp pp v(vout_se) from=191u to=201u
if se_heavy_pp > 50u
  echo "settle: error: vout has not settled at iload_hi"
  quit 1
end
if se_light_pp > 50u
  echo "settle: error: vout has not settled at iload_lo"
  quit 1
end
let settled_loadreg_mv = 1e3 * abs(se_light - se_heavy)
print settled_loadreg_mv
.endc
.end
