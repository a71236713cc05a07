* two cc_pair instances under one top, with a continuation line
.subckt cc_pair D1 D2 G1 G2 S VSS
XM0 S VSS S VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.150
XM1 S G1 D1 VSS sky130_fd_pr__nfet_01v8
+ W=1.000 L=0.150
XM2 D1 G2 S VSS sky130_fd_pr__pfet_01v8 W=1.000 L=0.150
.ends cc_pair
.subckt pair_of_pairs A B C D S VSS
Xleft A B C D S VSS cc_pair
Xright B A D C S VSS cc_pair
.ends pair_of_pairs
