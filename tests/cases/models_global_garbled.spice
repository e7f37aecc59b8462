* a copy of the kit's mismatch block with one value damaged
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2e-O3 ;  5V Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.300e-02 ;  set twice
