* an instance of a device that is neither a kit model this library uses nor an own subcircuit
.subckt cc_pair D1 D2 G1 G2 S VSS
XM0 S VSS S VSS sky130_fd_pr__nfet_nokit W=1.000 L=0.150
.ends cc_pair
