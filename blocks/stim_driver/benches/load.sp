* load: electrode current at each region's VCC and RL ends, VST high, DC
* ------------------------------------------------------------------------------
* load.sp    DC output current over the four regions
* ------------------------------------------------------------------------------

.include conditions.spice

.param vcc_v = {region1_vcc}
.param rl    = {region1_low}

* ---- Supplies and stimulus ---------------------------------------------------
Vcc  vcc  0 {vcc_v}
Vdd  vdd  0 {vdd}
Vst  vst  0 {vdd}
Iref vdd  iref {iref_a}

* ---- Driver and electrode ----------------------------------------------------
Xdut vcc vdd 0 vst iref vro1 vro2 stim_driver
Rl   vro2 0 {rl}
Cl   vro2 0 5p

.control
set noaskquit

* ---- Region sweep ------------------------------------------------------------
* Each column is a region's VCC with one end of its RL range.
compose supply values $&region1_vcc $&region1_vcc $&region2_vcc $&region2_vcc
+ $&region3_vcc $&region3_vcc $&region4_vcc $&region4_vcc
compose load   values $&region1_low $&region1_high $&region2_low $&region2_high
+ $&region3_low $&region3_high $&region4_low $&region4_high
let point  = 0
while point < 8
  let vcc_now = supply[point]
  let rl_now  = load[point]
  alterparam vcc_v = $&vcc_now
  alterparam rl = $&rl_now
  reset
  op
  let iout_ua = v(vro2) / rl_now * 1e6
  let ro_kohm = (v(vro1) - v(vro2)) / iout_ua * 1e3
  print iout_ua
  print ro_kohm
  let point = point + 1
end

* ---- IREF pin headroom -------------------------------------------------------
let iref_headroom_v = v(vdd) - v(iref)
print iref_headroom_v
.endc
.end
