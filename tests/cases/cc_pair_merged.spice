* cc_pair as rendered before review M1: parallel fingers merged into one instance with m=
.subckt cc_pair D1 D2 G1 G2 S VSS
XM0 S VSS S VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 m=2
XM1 S G1 D1 VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 m=4
XM3 S G2 D2 VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 m=4
.ends cc_pair
