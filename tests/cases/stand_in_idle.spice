* Stand-in driver for the idle bench: 10 uA of leakage into the electrode
* against 100 kOhm and a 1 mS pull-down that VST turns off
.subckt stim_driver vcc vdd vss vst iref vro1 vro2
Ileak vcc vro2 10u
Rhold vro2 vss 100k
Bdown vro2 vss I = v(vro2, vss) * 1m * (1 - v(vst, vss) / v(vdd, vss))
Rro   vro1 vro2 2k
Rref  iref vss 100k
.ends stim_driver
