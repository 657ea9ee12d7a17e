* Stand-in driver for the supply bench, with known branch currents: 2.5 uA
* from VCC to ground in both states; with VST high 6 uA more to ground and
* 30 uA into the electrode through RO; 50 nA through RO in both states.
.subckt stim_driver vcc vdd vss vst iref vro1 vro2
Iidle   vcc vss 2.5u
Bbranch vcc vss I = 6u * v(vst, vss) / v(vdd, vss)
Bout    vcc vro1 I = 30u * v(vst, vss) / v(vdd, vss) + 50n
Rro     vro1 vro2 2k
Rref    iref vss 100k
.ends stim_driver
