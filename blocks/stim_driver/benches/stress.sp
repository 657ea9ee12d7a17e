* stress: every device's terminal pairs under the stress conditions, op and tran
* ------------------------------------------------------------------------------
* stress.sp    Stress conditions of the stimulus driver
* ------------------------------------------------------------------------------

* The stress command puts the header, the cell and, from 125 C up, the well
* leakage sources ahead of this body, and saves the node voltages it checks.

.include conditions.spice
.include iref_source.spice

* The bias generator's current, which section 4 raises
.param iref_bias = {iref_a}

* ---- Supplies and stimulus ---------------------------------------------------
Vss  vss 0   0
Vcc  vcc vss dc {vcc_max}
Vdd  vdd vss dc {vdd}
Vst  vst vss dc {vdd}
Xiref vdd iref iref_source current={iref_bias}

* ---- Driver and electrode ----------------------------------------------------
Xdut vcc vdd vss vst iref vro1 vro2 stim_driver
Rl   vro2 vss {region1_low}
Cl   vro2 vss 5p

.control
set noaskquit
set filetype=binary
set appendwrite

* The 20 ns step of every tran also caps its time step. A 2 ns step moved no
* condition's worst fraction by more than 0.002 on the schematic at tt, 27 C.

* ---- Sweep values ------------------------------------------------------------
* Loop vectors go in the const plot before the first analysis, because a later
* let lands in an analysis plot that the next op hides.
let high  = @vdd[dc]
let state = 0
let point = 0
let side  = 0
compose regions_vcc values $&region1_vcc $&region1_vcc $&region2_vcc
+ $&region2_vcc $&region3_vcc $&region3_vcc $&region4_vcc $&region4_vcc
compose regions_rl  values $&region1_low $&region1_high $&region2_low
+ $&region2_high $&region3_low $&region3_high $&region4_low $&region4_high
compose ripple_vcc  values $&region1_trough $&region1_crest
+ $&region2_trough $&region2_crest $&region3_trough $&region3_crest
+ $&region4_trough $&vcc_max
compose ripple_rl   values $&region1_low $&region4_high

* ---- 1. Regions --------------------------------------------------------------
* Each region's VCC with both ends of its RL range, VST high then low
reset
let state = 1
while state >= 0
  alter vst dc = state * high
  let point = 0
  while point < 8
    alter vcc dc = regions_vcc[point]
    alter rl = regions_rl[point]
    op
    write regions.raw
    let point = point + 1
  end
  let state = state - 1
end

* ---- 2. Ripple ---------------------------------------------------------------
* Trough and crest of the ripple in each region, at the least and the largest
* RL, VST high. The highest VCC stands for the region 4 crest, which lies a
* little below it.
reset
let side = 0
while side < 2
  alter rl = ripple_rl[side]
  let point = 0
  while point < 8
    alter vcc dc = ripple_vcc[point]
    op
    write ripple.raw
    let point = point + 1
  end
  let side = side + 1
end

* ---- 3. Open and shorted electrode -------------------------------------------
* Both VST states at the highest VCC, then VST low 5 us, high 20 us and low
* 30 us. The open-electrode falling edge once took a ladder capacitor over its
* rating.
reset
alter rl = 1G
alter vst dc = high
op
write open_electrode.raw
alter vst dc = 0
op
write open_electrode.raw
alter @vst[pwl] = [ 0 0 5u 0 5.001u $&high 25u $&high 25.001u 0 ]
tran 20n 55u
write open_electrode.raw

reset
alter rl = 1
alter vst dc = high
op
write shorted_electrode.raw
alter vst dc = 0
op
write shorted_electrode.raw
alter @vst[pwl] = [ 0 0 5u 0 5.001u $&high 25u $&high 25.001u 0 ]
tran 20n 55u
write shorted_electrode.raw

* ---- 4. IREF raised ----------------------------------------------------------
* IREF raised by three sigmas of the spread row over the least output current,
* at the region 4 top load and open with VST high, then the open-electrode
* pulse
alterparam iref_bias = $&iref_raised_a
reset
alter rl = $&region4_high
op
write iref_raised.raw
alter rl = 1G
op
write iref_raised.raw
alter @vst[pwl] = [ 0 0 5u 0 5.001u $&high 25u $&high 25.001u 0 ]
tran 20n 55u
write iref_raised.raw
alterparam iref_bias = $&iref_a

* ---- 5. VCC steps ------------------------------------------------------------
* Up and down through adjacent regions, then one jump from region 1 to 4 and
* back, 1 us edges and 10 us dwells, VST high then low
reset
alter rl = $&region4_high
alter @vcc[pwl] = [ 0 $&region1_vcc 10u $&region1_vcc 11u $&region2_vcc
+ 21u $&region2_vcc 22u $&region3_vcc 32u $&region3_vcc 33u $&region4_vcc
+ 43u $&region4_vcc 44u $&region3_vcc 54u $&region3_vcc 55u $&region2_vcc
+ 65u $&region2_vcc 66u $&region1_vcc 76u $&region1_vcc 77u $&region4_vcc
+ 87u $&region4_vcc 88u $&region1_vcc 98u $&region1_vcc ]
tran 20n 98u
write vcc_steps.raw
alter vst dc = 0
tran 20n 98u
write vcc_steps.raw

* ---- 6. VCC ramp -------------------------------------------------------------
* 0 V to the highest VCC in 10 us, held 30 us, VST high then low
reset
alter rl = $&region4_high
alter @vcc[pwl] = [ 0 0 10u $&vcc_max 40u $&vcc_max ]
tran 20n 40u
write vcc_ramp.raw
alter vst dc = 0
tran 20n 40u
write vcc_ramp.raw

* ---- 7. VCC droop ------------------------------------------------------------
* The highest VCC to the region 1 trough in 1 us with VST low, held 20 us
reset
alter rl = $&region4_high
alter vst dc = 0
alter @vcc[pwl] = [ 0 $&vcc_max 5u $&vcc_max 6u $&region1_trough
+ 26u $&region1_trough ]
tran 20n 26u
write vcc_droop.raw

* ---- 8. VDD absent -----------------------------------------------------------
* VCC present with VDD and VST at 0: the region 1 trough, the highest VCC and
* the ramp
reset
alter rl = $&region4_high
alter vdd dc = 0
alter vst dc = 0
alter vcc dc = $&region1_trough
op
write vdd_absent.raw
alter vcc dc = $&vcc_max
op
write vdd_absent.raw
alter @vcc[pwl] = [ 0 0 10u $&vcc_max 40u $&vcc_max ]
tran 20n 40u
write vdd_absent.raw
.endc
.end
