* coss_wrong_node: 2 pF on B and a 0.1 pF stray on A
.subckt limiter A B SET VDDG COM
Ca A COM 0.1p
Cb B COM 2p
.ends limiter
