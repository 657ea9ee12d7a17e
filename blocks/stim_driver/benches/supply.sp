* supply: VCC current in both VST states after a VST edge, and without VDD
* ------------------------------------------------------------------------------
* supply.sp    Current that the driver draws from VCC
* ------------------------------------------------------------------------------
* A DC operating point can land a latch in either state, so each point starts
* with VST low, raises it at 1 us and drops it at 21 us. The post step
* (jalstimsizer.supply) reads each state over the 4 us that end 0.1 us before
* the state does, 15 us or more after its edge against the settling row's
* 10 us. Each point writes supply_<point>.raw with the number of points and
* of VDD-absent points, so that the post step knows how many traces to read.

.include conditions.spice
.include iref_source.spice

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
Xiref vdd iref iref_source current={iref_a}

* ---- Driver and electrode ----------------------------------------------------
Xdut vcc vdd 0 vst iref vro1 vro2 stim_driver
Rl   vro2 0 {rl}
Cl   vro2 0 5p

.control
set noaskquit
save v(vst) v(vdd) v(vro1) v(vro2) i(vcc)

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
  compose absent_vcc  values $&region4_vcc $&region4_vcc $&vcc_max
  + $&region4_vcc $&region4_vcc $&vcc_max
  compose absent_load values $&region1_low $&region4_high $&region4_high
  + $&region1_low $&region4_high $&region4_high
  let absent = length(absent_vcc)
else
  compose supply values $&vcc_at $&vcc_at
  compose load   values $&rl_at $&rl_at
  let count = 1
  let absent = 0
end
let high = @vdd[dc]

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
* The numbers of points, so that the post step knows how many traces to read
  let points  = 0 * vst_v + count
  let absents = 0 * vst_v + absent
  set file = supply_{$&point}.raw
  write $file vst_v ivcc iout ro_v points absents
  let point = point + 1
end

* ---- VDD absent --------------------------------------------------------------
* Power-up, with VCC up in 10 us and VDD held at 0 until 260 us, then ramped in
* 10 us; and a brown-out, with VST high from 5 us, then VDD and VST falling
* from 30 to 40 us. VST stays low at power-up, and IREF fades with VDD in both.
* Each is read 250 us after VDD is gone (after VCC is up at power-up), as the
* idle bench reads it. Each case runs at the region 4 VCC with both ends of
* the specified load and at the highest VCC with the largest load. The post
* step reads supply_absent_0.raw to supply_absent_5.raw in this order.
* A 1 us step moved no VDD-absent figure by more than 0.4 % against 0.2 us,
* on the extraction at tt, 27 C.
let point = 0
while point < absent
  let vcc_now = absent_vcc[point]
  let rl_now  = absent_load[point]
  alterparam vcc_v = $&vcc_now
  alterparam rl = $&rl_now
  reset
  if point < absent / 2
    alter @vcc[pwl] = [ 0 0 10u $&vcc_now ]
    alter @vdd[pwl] = [ 0 0 260u 0 270u $&high ]
    alter @vst[pwl] = [ 0 0 290u 0 ]
* The operating point takes each source's DC value, not its value at 0 s
    alter vcc dc = 0
    alter vdd dc = 0
  else
    alter @vdd[pwl] = [ 0 $&high 30u $&high 40u 0 ]
    alter @vst[pwl] = [ 0 0 5u 0 5.001u $&high 30u $&high 40u 0 ]
  end
  tran 50n 290u 0 1u
  let vdd_v = v(vdd)
  let ivcc  = -i(vcc)
  let iout  = v(vro2) / rl_now
  set file = supply_absent_{$&point}.raw
  write $file vdd_v ivcc iout
  let point = point + 1
end
.endc
.end
