* latch: the level shifter's latch after each VST edge, at the lowest and highest VCC
* ------------------------------------------------------------------------------
* latch.sp    Level shifter flips on both VST edges
* ------------------------------------------------------------------------------
* VST rises at 5 us and falls at 25 us. Each point writes latch_<point>.raw
* with VST and both latch nodes; jalstimsizer.latch reads the time from each
* VST edge until both latch nodes have crossed the middle of their swing.
* Run outside CI at the cross corners, as a crossing.

.include conditions.spice

.param vcc_v = {region1_trough}
.param rl    = {region1_high}

* ---- Supplies and stimulus ---------------------------------------------------
Vcc  vcc  0 {vcc_v}
Vdd  vdd  0 {vdd}
Vst  vst  0 pulse(0 {vdd} 5u 1n 1n 20u 100u)
Iref vdd  iref {iref_a}

* ---- Driver and electrode ----------------------------------------------------
Xdut vcc vdd 0 vst iref vro1 vro2 stim_driver
Rl   vro2 0 {rl}
Cl   vro2 0 5p

.control
set noaskquit
save v(vst) v(xdut.lsa) v(xdut.lsb)

* ---- Points ------------------------------------------------------------------
* The region 1 trough, where the pull-up has the least gate drive, and the
* highest VCC, where the latch PMOS holds its node hardest.
compose supply values $&region1_trough $&vcc_max
compose load   values $&region1_high $&region4_high
let point = 0
while point < 2
  let vcc_now = supply[point]
  let rl_now  = load[point]
  alterparam vcc_v = $&vcc_now
  alterparam rl = $&rl_now
  reset
  tran 1n 45u 0 10n
  let vst_v = v(vst)
  let lsa_v = v(xdut.lsa)
  let lsb_v = v(xdut.lsb)
  set file = latch_{$&point}.raw
  write $file vst_v lsa_v lsb_v
  let point = point + 1
end
.endc
.end
