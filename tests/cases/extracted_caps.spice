* trimmed_comparator, a few extracted capacitors with known sums
.subckt trimmed_comparator VDD VSS xp xn op on
C0 xp VSS 1.0e-15
C1 VSS xp 0.5f
C2 xn VSS 2e-15
C3 op on 3.0e-16
C4 on VDD 100a
C5 VDD VSS 9e-15
.ends
