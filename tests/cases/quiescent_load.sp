* quiescent_load: 33 kohm from VDDG to COM and gates at VDDG, so 100 uA at 3.3 V
.param vdd=3.3
.subckt limiter A B SET VDDG COM
Rsupply VDDG COM 33k
Vga ga VDDG 0
Vgb gb VDDG 0
.ends limiter
