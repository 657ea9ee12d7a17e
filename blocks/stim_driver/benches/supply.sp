* supply: current through RO with VST low at each region's VCC and RL ends, DC
* ------------------------------------------------------------------------------
* supply.sp    Current through RO with VST low
* ------------------------------------------------------------------------------

.param vcc_v  = 5.04
.param rl     = 100k
.param vst_on = 1

* ---- Supplies and stimulus ---------------------------------------------------
Vcc  vcc  0 {vcc_v}
Vdd  vdd  0 {vdd}
Vst  vst  0 {vst_on * vdd}
Iref vdd  iref 2u

* ---- Driver and electrode ----------------------------------------------------
Xdut vcc vdd 0 vst iref vro1 vro2 stim_driver
Rl   vro2 0 {rl}
Cl   vro2 0 5p

.control
set noaskquit

* ---- Region sweep ------------------------------------------------------------
* Each column is a region's VCC with one end of its RL range. ro_ohm is made
* before the first op so that it stays in the constant plot, where the VST low
* op can still read it.
compose supply values 5.04 5.04 6.48 6.48 7.92 7.92 9.36 9.36
compose load   values 100e3 133e3 133e3 168e3 168e3 213e3 213e3 250e3
let ro_ohm = 0
let point  = 0
while point < 8
  let vcc_now = supply[point]
  let rl_now  = load[point]
  alterparam vcc_v = $&vcc_now
  alterparam rl = $&rl_now

* RO from the VST high point
  alterparam vst_on = 1
  reset
  op
  let ro_ohm = (v(vro1) - v(vro2)) / (v(vro2) / rl_now)

* Off current over that RO
  alterparam vst_on = 0
  reset
  op
  let off_current_ua = (v(vro1) - v(vro2)) / ro_ohm * 1e6
  print off_current_ua
  let point = point + 1
end
.endc
.end
