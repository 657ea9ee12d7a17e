* trough: electrode current after a VST rising edge at the region 1 trough
* ------------------------------------------------------------------------------
* trough.sp    Settling time at the region 1 trough
* ------------------------------------------------------------------------------
* The latch flips slowest at the lowest VCC, and the crossings command runs
* this deck at the cross corners at -25 C with VDD at 1.60 V.

.include conditions.spice

* ---- Supplies and stimulus ---------------------------------------------------
* VST rises in 1 ns, 1 us after an operating point taken with VST low.
Vcc  vcc  0 {region1_trough}
Vdd  vdd  0 {vdd}
Vst  vst  0 pulse(0 {vdd} 1u 1n 1n 1 2)
Iref vdd  iref {iref_a}

* ---- Driver and electrode ----------------------------------------------------
Xdut vcc vdd 0 vst iref vro1 vro2 stim_driver
Rl   vro2 0 {region1_high}
Cl   vro2 0 5p

.control
set noaskquit
save v(vst) v(vro2)

* The 60 us after the edge are five times the settling row's limit and more,
* so the post step reads the final current at the end of the run.
tran 10n 61u 0 50n
let vst_v = v(vst)
let iout = v(vro2) / $&region1_high
write settle_0.raw vst_v iout
.endc
.end
