* ripple: electrode current for the ripple's peak-to-peak sine on VCC, VST high
* ------------------------------------------------------------------------------
* ripple.sp    Electrode current ripple over the four regions
* ------------------------------------------------------------------------------

.include conditions.spice

.param vcc_v = {region1_vcc}
.param rl    = {region1_low}
.param freq  = 100k

* ---- Supplies and stimulus ---------------------------------------------------
Vcc  vcc  0 dc {vcc_v} sin({vcc_v} {ripple_pp / 2} {freq})
Vdd  vdd  0 {vdd}
Vst  vst  0 {vdd}
Iref vdd  iref {iref_a}

* ---- Driver and electrode ----------------------------------------------------
Xdut vcc vdd 0 vst iref vro1 vro2 stim_driver
Rl   vro2 0 {rl}
Cl   vro2 0 5p

.control
set noaskquit
save v(vro2)

* ---- Waveforms ---------------------------------------------------------------
* 100 kHz stands for the generator's regulation, 25 MHz is the charge pump's
* clock. Each run starts from the operating point at the region's VCC, and
* nothing is kept for the first period or three electrode time constants,
* whichever is longer. A quarter period more than the whole periods is kept,
* because ngspice's first saved point lies a little after the start time.
compose rate    values 100e3 25e6
compose periods values 2     4
compose steps   values 100   40

* ---- Region points -----------------------------------------------------------
compose supply values $&region1_vcc $&region1_vcc $&region2_vcc $&region2_vcc
+ $&region3_vcc $&region3_vcc $&region4_vcc $&region4_vcc
compose load   values $&region1_low $&region1_high $&region2_low $&region2_high
+ $&region3_low $&region3_high $&region4_low $&region4_high

let index = 0
let wave  = 0
while wave < 2
  let freq_now = rate[wave]
  let period   = 1 / freq_now
  let step     = period / steps[wave]
  alterparam freq = $&freq_now
  let point = 0
  while point < 8
    let vcc_now = supply[point]
    let rl_now  = load[point]
    let start   = 3 * rl_now * 5e-12
    if start < period
      let start = period
    end
    let stop    = start + (periods[wave] + 0.25) * period
    alterparam vcc_v = $&vcc_now
    alterparam rl = $&rl_now
    reset
    tran $&step $&stop $&start $&step
    let iout = v(vro2) / rl_now
    let period_s = time * 0 + period
    set file = ripple_{$&index}.raw
    write $file iout period_s
    let index = index + 1
    let point = point + 1
  end
  let wave = wave + 1
end
.endc
.end
