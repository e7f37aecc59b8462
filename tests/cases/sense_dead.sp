* sense_dead: as sense_lag, but the copy carries nothing into C
.param vdd=3.3
.subckt power_stage A B GA GB XA XB COM VDDG
* KLU keeps only the matrix entries that devices make, so every node that the
* bench sets a guess for needs a conductance of its own
Rguard A COM 1G
Vmain A main 0
Rmain main COM 1
Rback COM B 1
Hload measured COM Vmain 1
Rlag measured lagged 1000
Clag lagged COM {tau / 1000}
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
.ends sense_copy
