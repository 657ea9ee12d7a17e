* train: electrode current over the paper's whole stimulus train, VST switching
* ------------------------------------------------------------------------------
* train.sp    Electrode current over the 800 Hz stimulus train
* ------------------------------------------------------------------------------

.include conditions.spice

.param vcc_v  = {region1_vcc}
.param rl     = {region1_high}
.param pulses = 400
.csparam pulses = {pulses}

* ---- Supplies and stimulus ---------------------------------------------------
* The paper's train of 800 Hz at 40 % duty, with 1 ns edges. The first pulse
* starts 20 us after the operating point, and the run ends where the pulse
* after the last would start, so 400 pulses make the whole 0.5 s train.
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

* ---- Train -------------------------------------------------------------------
* The time step is capped at 2 us, as in the idle bench, so that the idle
* voltage 2 us after each falling edge is read from the same samples. The
* PULSE breakpoints shorten the step at every edge.
let stop = 20e-6 + pulses * 1.25e-3
tran 1u $&stop 0 2u
let vst_v = v(vst)
let iout = v(vro2) / @rl[resistance]
let electrode_v = v(vro2)
write train.raw vst_v iout electrode_v
.endc
.end
