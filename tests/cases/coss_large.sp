* coss_large: 47 pF on A, near the 50 pF it shares with, and 10 pF on B
.subckt limiter A B SET VDDG COM
Ca A COM 47p
Cb B COM 10p
.ends limiter
