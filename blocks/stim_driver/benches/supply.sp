* supply: VCC current in both VST states, each read after a VST edge
* ------------------------------------------------------------------------------
* supply.sp    Current that the driver draws from VCC
* ------------------------------------------------------------------------------
* A DC operating point can land a latch in either state, so each point starts
* with VST low, raises it at 1 us and drops it at 21 us. The post step
* (jalstimsizer.supply) reads each state over the 4 us that end 0.1 us before
* the state does, 15 us or more after its edge against the settling row's
* 10 us. Each point writes supply_<point>.raw with the number of points, so
* that the post step knows how many traces to read.

.include conditions.spice

.param vcc_v = {region4_vcc}
.param rl    = {region4_high}
* sweep = 1 runs every region's VCC with both ends of its RL range, then
* the highest VCC; sweep = 0 runs vcc_v and rl alone, as a
* project row's mismatch samples do.
.param sweep = 1
.csparam sweep_on = {sweep}
.csparam vcc_at   = {vcc_v}
.csparam rl_at    = {rl}

* ---- Supplies and stimulus ---------------------------------------------------
Vcc  vcc  0 {vcc_v}
Vdd  vdd  0 {vdd}
Vst  vst  0 pulse(0 {vdd} 1u 1n 1n 20u 100u)
Iref vdd  iref {iref_a}

* ---- Driver and electrode ----------------------------------------------------
Xdut vcc vdd 0 vst iref vro1 vro2 stim_driver
Rl   vro2 0 {rl}
Cl   vro2 0 5p

.control
set noaskquit
save v(vst) v(vro1) v(vro2) i(vcc)

* ---- Points ------------------------------------------------------------------
* ngspice cannot index a vector of one value, so the single point is written
* twice and run once.
if sweep_on > 0.5
  compose supply values $&region1_vcc $&region1_vcc
  + $&region2_vcc $&region2_vcc $&region3_vcc $&region3_vcc
  + $&region4_vcc $&region4_vcc $&vcc_max
  compose load   values $&region1_low $&region1_high
  + $&region2_low $&region2_high $&region3_low $&region3_high
  + $&region4_low $&region4_high $&region4_high
  let count = length(supply)
else
  compose supply values $&vcc_at $&vcc_at
  compose load   values $&rl_at $&rl_at
  let count = 1
end

let point = 0
while point < count
  let vcc_now = supply[point]
  let rl_now  = load[point]
  alterparam vcc_v = $&vcc_now
  alterparam rl = $&rl_now
  reset
  tran 10n 40u 0 50n
* VCC current drawn by the driver, electrode current and the drop across RO
  let vst_v  = v(vst)
  let ivcc   = -i(vcc)
  let iout   = v(vro2) / rl_now
  let ro_v   = v(vro1) - v(vro2)
* The number of points, so that the post step knows how many traces to read
  let points = 0 * vst_v + count
  set file = supply_{$&point}.raw
  write $file vst_v ivcc iout ro_v points
  let point = point + 1
end
.endc
.end
