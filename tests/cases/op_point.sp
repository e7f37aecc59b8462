* op_point: one nfet and one pfet at single bias points, for the table comparison
.lib "{library}" tt
.temp 27

vgn gn 0 3.3
vdn dn 0 0.1
vmn dn dn1 0
xn dn1 gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

vgp 0 gp 3.3
vdp 0 dp 0.1
vmp dp1 dp 0
xp dp1 gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
{control}
.endc
.end
