* trimmed_comparator, one device of each part on VDD and a few that are not
.subckt trimmed_comparator VDD VSS CLK INP INN OUTP OUTN tp[0] tn[0]
XTAIL tail CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
XPAIR xp INP tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5
XRSTXP xp CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XRSTXN VDD CLK xn VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XRSTOP op CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XRSTON on CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XLPP op on VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XLPN VDD op on VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XBUFPP setp op VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XNORCP norp setn VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XNORDP OUTP OUTN norp VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDRVPP cp[0] tp[0] VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XDRVNN cn[0] tn[0] VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XCAPXP cp[0] xp cp[0] VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2
Cw0 xp VDD 1.2e-15
Cw1 VDD VSS 4e-14
Cw2 xp xn 1e-16
.ends trimmed_comparator
