* coss_late_leak: 2 pF on A, and 1 mA drawn from A from 111.5 ns, just after the reading
.subckt limiter A B SET VDDG COM
Ca A COM 2p
Ileak A COM pwl(0 0 111.5n 0 111.6n 1m)
.ends limiter
