* latch: the level shifter's latch after each VST edge, at the region 1 trough and 9.63 V
* ------------------------------------------------------------------------------
* latch.sp    Level shifter flips on both VST edges
* ------------------------------------------------------------------------------
* VST rises at 5 us and falls at 25 us. Each point writes latch_<point>.raw
* with VST and both latch nodes; jalstimsizer.latch reads the time from each
* VST edge until both latch nodes have crossed the middle of their swing.
* Run outside CI at the cross corners, as a crossing.

.param vcc_v = 4.83
.param rl    = 133k

* ---- Supplies and stimulus ---------------------------------------------------
Vcc  vcc  0 {vcc_v}
Vdd  vdd  0 {vdd}
Vst  vst  0 pulse(0 {vdd} 5u 1n 1n 20u 100u)
Iref vdd  iref 2u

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
compose supply values 4.83 9.63
compose load   values 133e3 250e3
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
