* coss_capacitor: 2 pF from A to COM; B is held at COM by the bench's own 0 V source
.subckt limiter A B SET VDDG COM
Ca A COM 2p
.ends limiter
