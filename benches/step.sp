* step.sp    LDO undershoot for a load step
* ---------------------------------------------------------------------------
* fb is joined to vout.  The load steps from istep_lo to istep_hi in 10 ns
* at 0.2 us, from the steady state at istep_lo, and the run lasts 5 us
* after the step.  The deck prints
*   undershoot_mv  vout just before the step less the least vout after it
* A least vout inside the last 10 % of the run, where vout still moves by
* more than 1 % of the undershoot (vout still falling), ends the run with
* exit status 1.

.param vref=1.0 iref=1u istep_lo=0.1m istep_hi=1m
.param st_begin=0.2u st_edge=10n st_end=5.2u
.csparam st_begin={st_begin}
.csparam st_end={st_end}

* ---------------------------------------------------------------------------
* Cell and sources
* ---------------------------------------------------------------------------
Vdd_st   vdd_st   0        {vdd}
Vref_st  vref_st  0        {vref}
Ib_st    0        ib_st    {iref}
Il_st    vout_st  0        dc {istep_lo}
+        pwl(0 {istep_lo} {st_begin} {istep_lo} {st_begin + st_edge} {istep_hi})
Xst      vdd_st 0 vref_st ib_st vout_st vout_st ldo
.nodeset v(vout_st)={vref} v(xst.x)={vdd - 0.35} v(xst.tail)={vref - 0.7} v(xst.gp)={vdd - 0.45}

.control
tran 10n $&st_end
let st_tail = st_end - 0.1 * (st_end - st_begin)
meas tran st_before find v(vout_st) at=$&st_begin
meas tran st_least min v(vout_st) from=$&st_begin to=$&st_end
meas tran st_tail_least min v(vout_st) from=$&st_tail to=$&st_end
meas tran st_tail_swing pp v(vout_st) from=$&st_tail to=$&st_end
let st_drop = st_before - st_least
if st_tail_least <= st_least and st_tail_swing > 0.01 * st_drop
  echo "step: error: vout is still falling at the end of the run"
  quit 1
end
let undershoot_mv = 1e3 * (st_before - st_least)
print undershoot_mv
.endc
.end
