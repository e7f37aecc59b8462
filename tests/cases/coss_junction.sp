* coss_junction: a reverse-biased junction on A, 40 pF at 0 V with vj 0.7 V and m 0.5
.subckt limiter A B SET VDDG COM
Da COM A junction
.model junction d is=1e-18 cjo=40p vj=0.7 m=0.5
.ends limiter
