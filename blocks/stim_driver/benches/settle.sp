* settle: electrode current after a VST rising edge, over the four regions
* ------------------------------------------------------------------------------
* settle.sp    Settling time of the electrode current
* ------------------------------------------------------------------------------

.include conditions.spice

.param vcc_v = {region1_vcc}
.param rl    = {region1_low}

* ---- Supplies and stimulus ---------------------------------------------------
* VST rises in 1 ns, 1 us after an operating point taken with VST low.
Vcc  vcc  0 {vcc_v}
Vdd  vdd  0 {vdd}
Vst  vst  0 pulse(0 {vdd} 1u 1n 1n 1 2)
Iref vdd  iref {iref_a}

* ---- Driver and electrode ----------------------------------------------------
Xdut vcc vdd 0 vst iref vro1 vro2 stim_driver
Rl   vro2 0 {rl}
Cl   vro2 0 5p

.control
set noaskquit
save v(vst) v(vro2)

* ---- Region points -----------------------------------------------------------
* Each region's VCC with both ends of its RL range. The 60 us after the edge
* are five times the settling row's limit and more, so the post step can read
* the final current at the end of the run. It reads settle_0.raw to
* settle_7.raw in this order.
compose supply values $&region1_vcc $&region1_vcc $&region2_vcc $&region2_vcc
+ $&region3_vcc $&region3_vcc $&region4_vcc $&region4_vcc
compose load   values $&region1_low $&region1_high $&region2_low $&region2_high
+ $&region3_low $&region3_high $&region4_low $&region4_high

let point = 0
while point < 8
  let vcc_now = supply[point]
  let rl_now  = load[point]
  alterparam vcc_v = $&vcc_now
  alterparam rl = $&rl_now
  reset
  tran 10n 61u 0 50n
  let vst_v = v(vst)
  let iout = v(vro2) / rl_now
  set file = settle_{$&point}.raw
  write $file vst_v iout
  let point = point + 1
end
.endc
.end
