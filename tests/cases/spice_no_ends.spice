* a schematic cut off before its .ends
.subckt cc_pair D1 D2 G1 G2 S VSS
XM0 S VSS S VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.150
