* Behavioural trimmed comparator for the bench tests, ideal elements only
.subckt trimmed_comparator VDD VSS CLK INP INN OUTP OUTN tp[0] tp[1] tp[2] tp[3] tp[4] tp[5] tn[0] tn[1] tn[2] tn[3] tn[4] tn[5]
+ params: th0=0.37 lsb=1.0 curve=0 jump=0 jump_code=64 w1=2 gain=1 delay=1.0 delay_slope=0
+ tau=0.1 decides=1 stop=1e6 dp=0 dn=0

* signed trim code, positive when tp is set; bit 1 weighs w1
Bcode code VSS V = 1 * u(v(tp[0], VSS) - v(VDD, VSS) / 2) + w1 * u(v(tp[1], VSS) - v(VDD, VSS) / 2)
+ + 4 * u(v(tp[2], VSS) - v(VDD, VSS) / 2) + 8 * u(v(tp[3], VSS) - v(VDD, VSS) / 2)
+ + 16 * u(v(tp[4], VSS) - v(VDD, VSS) / 2) + 32 * u(v(tp[5], VSS) - v(VDD, VSS) / 2)
+ - 1 * u(v(tn[0], VSS) - v(VDD, VSS) / 2) - w1 * u(v(tn[1], VSS) - v(VDD, VSS) / 2)
+ - 4 * u(v(tn[2], VSS) - v(VDD, VSS) / 2) - 8 * u(v(tn[3], VSS) - v(VDD, VSS) / 2)
+ - 16 * u(v(tn[4], VSS) - v(VDD, VSS) / 2) - 32 * u(v(tn[5], VSS) - v(VDD, VSS) / 2)

* threshold in V, from mV params
* The threshold sits 0.37 uV off its round value, so that no trial input of the bisection
* lands on it and leaves the latch undecided.
Bth th VSS V = 1e-3 * (th0 + lsb * v(code, VSS) + curve * v(code, VSS) * v(code, VSS)
+ + jump * u(v(code, VSS) - jump_code + 0.5)) + 0.37e-6

* common-mode crossing time in ns
Bdelay cross VSS V = delay + delay_slope * v(code, VSS)

* overdrive beyond the threshold
Bdiff over VSS V = v(INP, INN) - v(th, VSS)

* clock age, 1 V a ns since CLK rose
* The age holds after stop ns, so that a comparator can be made to stop deciding.
Bclock ck VSS V = 1 / (1 + exp(-(v(CLK, VSS) - v(VDD, VSS) / 2) / 0.02))
Bage VSS age I = 1e-3 * decides * u(stop - 1e9 * time) * v(ck, VSS)
+ - 1e-2 * (1 - v(ck, VSS)) * v(age, VSS)
Cage age VSS 1p
Rage age VSS 1g

* early phase, common mode falling through half supply at the crossing time
Bearly early VSS V = min(v(age, VSS), 1.2 * v(cross, VSS)) / v(cross, VSS)
Bcommon common VSS V = v(VDD, VSS) * (1 - v(early, VSS) / 2)
Bsplit split VSS V = -gain * v(over, VSS) * v(early, VSS)

* regeneration from 1.2 crossing times on, time constant tau ns
Bregen regen VSS V = 1 - exp(-max(v(age, VSS) - 1.2 * v(cross, VSS), 0) / tau)
* No regeneration within a dead band dp uV above and dn uV below the threshold
Bwin win VSS V = tanh(v(over, VSS) / 1e-9)
+ * (u(v(over, VSS) - 1e-6 * dp) + u(-v(over, VSS) - 1e-6 * dn))

* O nodes, OP falls when INP wins
Bop op VSS V = v(common, VSS) + v(split, VSS) / 2
+ + (v(VDD, VSS) * (1 - v(win, VSS)) / 2 - v(common, VSS) - v(split, VSS) / 2) * v(regen, VSS)
Bon on VSS V = v(common, VSS) - v(split, VSS) / 2
+ + (v(VDD, VSS) * (1 + v(win, VSS)) / 2 - v(common, VSS) + v(split, VSS) / 2) * v(regen, VSS)

* SR latch of two NAND gates, input threshold at quarter supply
* The low threshold keeps the losing O node's dip from reaching the latch.
Bsetp setp VSS V = v(VDD, VSS) * (1 - 1 / (1 + exp(-(v(op, VSS) - v(VDD, VSS) / 4) / (v(VDD, VSS) / 100)))
+ / (1 + exp(-(v(OUTN, VSS) - v(VDD, VSS) / 4) / (v(VDD, VSS) / 100))))
Bsetn setn VSS V = v(VDD, VSS) * (1 - 1 / (1 + exp(-(v(on, VSS) - v(VDD, VSS) / 4) / (v(VDD, VSS) / 100)))
+ / (1 + exp(-(v(OUTP, VSS) - v(VDD, VSS) / 4) / (v(VDD, VSS) / 100))))
RP setp OUTP 5k
RN setn OUTN 5k
CP OUTP VSS 5f
CN OUTN VSS 5f
.ends trimmed_comparator
