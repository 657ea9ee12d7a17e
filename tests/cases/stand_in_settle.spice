* Stand-in driver for the settle bench: 32 uA switched by VST, no parasitics
.subckt stim_driver vcc vdd vss vst iref vro1 vro2
Bout vcc vro1 I = 32u * v(vst, vss) / v(vdd, vss)
Rro  vro1 vro2 2k
Rref iref vss 100k
.ends stim_driver
