* dropout.sp    LDO dropout voltage at the largest load
* ---------------------------------------------------------------------------
* fb is joined to vout and the load is iload_hi.  vin (the cell's vdd) is
* stepped down from {vdd} in 50 mV steps, each an operating point, to the
* first step where vout has fallen 10 mV below its value at vin = {vdd}.
* Six halvings of that last step and a linear interpolation between the
* two points that bracket the fall give
*   dropout_mv  vin - vout where vout has fallen 10 mV below its value at
*               vin = {vdd}
* A sweep in which vout never falls 10 mV above vref - 0.1 V ends the run
* with exit status 1.
*
* .nodeset starts each operating point at vout = vref, with the amplifier's
* mirror node x a diode drop below vdd, its tail 0.7 V below vref and the
* pass gate gp 0.45 V below vdd (LDO benches, section 2).
* signoff's ngspice runs in HSPICE compatibility, where every dc point is a
* whole operating point.  On the RC-extracted cell, one mismatch sample of
* the dc bench took 95 s, eight of its points in gmin stepping, with a
* guess for vout alone, and 15 s, none in gmin stepping, with x and tail
* guessed too, to the same err_mv within 2 uV.  The steps and halvings take
* about 13 points where a sweep in 5 mV steps down to vref - 0.1 V took
* 120.  In signoff, four runs at once, such a sweep took 430 s a run, and
* 20 mV steps with five halvings 96 to 147 s.

.param vref=1.0 iref=1u iload_hi=1m
.csparam vin_top={vdd}
.csparam vin_bottom={vref - 0.1}

* ---------------------------------------------------------------------------
* Cell and sources
* ---------------------------------------------------------------------------
Vin_do   vin_do   0        {vdd}
Vref_do  vref_do  0        {vref}
Ib_do    0        ib_do    {iref}
Il_do    vout_do  0        {iload_hi}
Xdo      vin_do 0 vref_do ib_do vout_do vout_do ldo
.nodeset v(vout_do)={vref} v(xdo.x)={vdd - 0.35} v(xdo.tail)={vref - 0.7} v(xdo.gp)={vdd - 0.45}

.control
* state, kept in the constant plot across operating points, which a bench
* merged after another must select first
setplot const
let do_high = vin_top
let do_low = vin_top
let do_high_v = 0
let do_low_v = 0
let do_target = 0
let do_found = 0
let do_halving = 0
let do_middle = 0
let do_middle_v = 0
* vout at vin = vdd
op
let do_high_v = v(vout_do)
let do_target = do_high_v - 0.010
* 50 mV steps down to the first point below the target, the last step cut
* at vin_bottom
while do_high > vin_bottom + 1u
  let do_low = do_high - 50m
  if do_low < vin_bottom
    let do_low = vin_bottom
  end
  alter vin_do $&do_low
  op
  let do_low_v = v(vout_do)
  if do_low_v < do_target
    let do_found = 1
    break
  end
  let do_high = do_low
  let do_high_v = do_low_v
end
if do_found = 0
  echo "dropout: error: vout does not fall 10 mV within the sweep"
  quit 1
end
* six halvings of the bracket
while do_halving < 6
  let do_middle = (do_high + do_low) / 2
  alter vin_do $&do_middle
  op
  let do_middle_v = v(vout_do)
  if do_middle_v < do_target
    let do_low = do_middle
    let do_low_v = do_middle_v
  else
    let do_high = do_middle
    let do_high_v = do_middle_v
  end
  let do_halving = do_halving + 1
end
* linear interpolation inside the last bracket
let do_share = (do_high_v - do_target) / (do_high_v - do_low_v)
let do_vin_x = do_high + do_share * (do_low - do_high)
let dropout_mv = 1e3 * (do_vin_x - do_target)
print dropout_mv
.endc
.end
