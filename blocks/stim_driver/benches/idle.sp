* idle: electrode voltage between three pulses of the train, and without VDD
* ------------------------------------------------------------------------------
* idle.sp    Electrode voltage while VST is low or VDD is absent
* ------------------------------------------------------------------------------

.include conditions.spice
.include iref_source.spice

.param vcc_v = {region1_vcc}
.param rl    = {region4_high}

* ---- Supplies and stimulus ---------------------------------------------------
* The paper's train of 800 Hz at 40 % duty, with 1 ns edges. The first pulse
* starts 20 us after the operating point, and the run ends where a fourth
* would start.
Vcc  vcc  0 {vcc_v}
Vdd  vdd  0 {vdd}
Vst  vst  0 pulse(0 {vdd} 20u 1n 1n 0.5m 1.25m)
Xiref vdd iref iref_source current={iref_a}

* ---- Driver and electrode ----------------------------------------------------
Xdut vcc vdd 0 vst iref vro1 vro2 stim_driver
Rl   vro2 0 {rl}
Cl   vro2 0 5p

.control
set noaskquit
save v(vst) v(vdd) v(vro2)

* ---- Region points -----------------------------------------------------------
* Each region's VCC with the largest RL, the region 4 top, and with an open
* electrode (1 GOhm).
* The post step reads idle_0.raw to idle_7.raw in this order.
compose supply values $&region1_vcc $&region1_vcc $&region2_vcc $&region2_vcc
+ $&region3_vcc $&region3_vcc $&region4_vcc $&region4_vcc
compose load   values $&region4_high 1e9 $&region4_high 1e9 $&region4_high 1e9
+ $&region4_high 1e9

* Loop vectors of the VDD-absent points. They go in the const plot before the
* first analysis, because a later let lands in an analysis plot that the next
* analysis hides.
let high = @vdd[dc]
compose cases values 0 0 0 1 1 1
compose loads values $&region1_low $&region4_high 1e9 $&region1_low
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

* ---- VDD absent --------------------------------------------------------------
* Power-up, with VCC up in 10 us and VDD held at 0 until 260 us, then ramped in
* 10 us; and a brown-out, with VST high from 5 us, then VDD and VST falling
* from 30 to 40 us. VST stays low at power-up, and IREF fades with VDD in both.
* Each is read 250 us after VDD is gone (after VCC is up at power-up), where
* the tail of the pulse has slowed to a few percent per 10 us.
* Each case runs at the region 4 VCC with both ends of the specified load and
* with an open electrode, whose voltage is printed apart. The post step reads
* idle_absent_0.raw to idle_absent_5.raw in this order.
* A 1 us step moved no VDD-absent figure by more than 0.4 % against 0.2 us,
* on the extraction at tt, 27 C.
let point = 0
while point < 6
  let rl_now = loads[point]
  alterparam vcc_v = $&region4_vcc
  alterparam rl = $&rl_now
  reset
  if cases[point] < 0.5
    alter @vcc[pwl] = [ 0 0 10u $&region4_vcc ]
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
  let electrode_v = v(vro2)
  let load_ohm = 0 * vdd_v + rl_now
  set file = idle_absent_{$&point}.raw
  write $file vdd_v electrode_v load_ohm
  let point = point + 1
end
.endc
.end
