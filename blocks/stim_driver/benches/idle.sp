* idle: electrode voltage between three pulses of the train, VST switching
* ------------------------------------------------------------------------------
* idle.sp    Electrode voltage while VST is low, over the four regions
* ------------------------------------------------------------------------------

.include conditions.spice

.param vcc_v = {region1_vcc}
.param rl    = {region4_high}

* ---- Supplies and stimulus ---------------------------------------------------
* The paper's train of 800 Hz at 40 % duty, with 1 ns edges. The first pulse
* starts 20 us after the operating point, and the run ends where a fourth
* would start.
Vcc  vcc  0 {vcc_v}
Vdd  vdd  0 {vdd}
Vst  vst  0 pulse(0 {vdd} 20u 1n 1n 0.5m 1.25m)
Iref vdd  iref {iref_a}

* ---- Driver and electrode ----------------------------------------------------
Xdut vcc vdd 0 vst iref vro1 vro2 stim_driver
Rl   vro2 0 {rl}
Cl   vro2 0 5p

.control
set noaskquit
save v(vst) v(vro2)

* ---- Region points -----------------------------------------------------------
* Each region's VCC with the largest RL, the region 4 top, and with an open
* electrode (1 GOhm).
* The post step reads idle_0.raw to idle_7.raw in this order.
compose supply values $&region1_vcc $&region1_vcc $&region2_vcc $&region2_vcc
+ $&region3_vcc $&region3_vcc $&region4_vcc $&region4_vcc
compose load   values $&region4_high 1e9 $&region4_high 1e9 $&region4_high 1e9
+ $&region4_high 1e9

let point = 0
while point < 8
  let vcc_now = supply[point]
  let rl_now  = load[point]
  alterparam vcc_v = $&vcc_now
  alterparam rl = $&rl_now
  reset
  tran 1u 3.77m 0 2u
  let vst_v = v(vst)
  let electrode_v = v(vro2)
  set file = idle_{$&point}.raw
  write $file vst_v electrode_v
  let point = point + 1
end
.endc
.end
