* sense_ringing: as sense_lag, but the sense finger follows the load current through a series R L C with a damping of 0.3, so the copy overshoots and rings
.param vdd=3.3
.subckt power_stage A B GA GB XA XB COM VDDG
* KLU keeps only the matrix entries that devices make, so every node that the
* bench sets a guess for needs a conductance of its own
Rguard A COM 1G
Vmain A main 0
Rmain main COM 1
Rback COM B 1
Hload measured COM Vmain 1
Rlag measured ringing {resistance}
Llag ringing lagged {inductance}
Clag lagged COM {capacitance}
Gsense XB B lagged COM {1 / 101}
.ends power_stage
.subckt bias PBIAS VDDG COM
Rbias PBIAS COM 1meg
.ends bias
* OUT follows INN, so the copy holds X at COM
.subckt sense_amp INP INN OUT PBIAS VDDG COM
Eout OUT COM INN COM 1
Rguard OUT COM 1G
.ends sense_amp
.subckt sense_copy X C R H G VDDG
Epass held 0 G 0 1
Vpass held X 0
Rguard X 0 1G
Fcopy VDDG C Vpass {1 / 52}
.ends sense_copy
