* mismatch: electrode current at a region top, VST high, DC
* ------------------------------------------------------------------------------
* mismatch.sp    Electrode current of one mismatch sample
* ------------------------------------------------------------------------------

.include conditions.spice

.param vcc_v = {region2_vcc}
.param rl    = {region2_high}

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

* The region 2 top by default; a project row sets vcc_v and rl for region 4.
op
let iout_ua = v(vro2) / @rl[resistance] * 1e6
print iout_ua
.endc
.end
