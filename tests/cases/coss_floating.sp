* coss_floating: A left open with nothing on it, 2 pF on B
.subckt limiter A B SET VDDG COM
Cb B COM 2p
.ends limiter
