* a schematic with a line that is neither a comment, a subcircuit nor an instance
.subckt cc_pair D1 D2 G1 G2 S VSS
XM0 S VSS S VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.150
M1 S G1 D1 VSS nshort W=1 L=0.15
.ends cc_pair
