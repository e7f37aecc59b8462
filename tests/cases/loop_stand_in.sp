* loop_stand_in: the loop bench's cells as linear parts. The regulating device passes 100 mS of its
* gate with 1 kOhm beside it, the other conducts through 10 mOhm, and each sense node shows 2.5 Ohm
* times the current that leaves COM through the other device; ab chooses the direction as in the
* bench. Each regulator drives its gate to 1000 times its comparison node's shortfall below 50 mV, so
* the limit is (5 A + VDS / 1 kOhm) / 251. Every other port sits on 1 GOhm.
.subckt power_stage A B GA GB XA XB COM VDDG
Gma A SA GA COM {0.1 * ab}
Rma A SA {ab ? 1k : 0.01}
Vma SA COM 0
Gmb B SB GB COM {0.1 * (1 - ab)}
Rmb B SB {ab ? 0.01 : 1k}
Vmb SB COM 0
Hxa XA COM Vma -2.5
Hxb XB COM Vmb -2.5
Rga GA COM 1g
Rgb GB COM 1g
.ends
.subckt sense_copy X C R H G VDDG
Ec C 0 X 0 1
Rr R VDDG 1g
Rh H VDDG 1g
Rg G VDDG 1g
.ends
.subckt regulator D DR C L H G VR VCL PBIAS VDDG COM
Vlimit LIM COM 0.05
Eg G COM LIM C 1000
Rg G COM 1g
Rd D COM 1g
Rr DR COM 1g
Rl L COM 1g
Rh H COM 1g
Rv VR COM 1g
Rc VCL COM 1g
Rp PBIAS COM 1g
.ends
.subckt bias PBIAS VDDG COM
Rb PBIAS COM 1g
.ends
.subckt sense_amp INP INN OUT PBIAS VDDG COM
Ri INP COM 1g
Ro OUT COM 1g
.ends
.subckt reference SET IREF IREP RB PBIAS VDDG COM
Rs SET COM 1g
Rr IREF COM 1g
Rp IREP COM 1g
.ends
.subckt comparison D CA CB COM
Rd D COM 1g
Ra CA COM 1g
Rb CB COM 1g
.ends
.subckt preset VR DR VCL PBIAS VDDG COM
Rv VR COM 1g
Rd DR COM 1g
Rc VCL COM 1g
.ends
