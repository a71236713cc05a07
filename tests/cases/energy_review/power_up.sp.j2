* power-up: supply ramped in {{ ramp }}, first decision at code +63 and {{ vin_mv }} mV
vdd vdd 0 pwl(0 0 {{ ramp }} 1.62)
vss vss 0 dc 0
vck ckb 0 pulse(0 1 10n 50p 50p 9.95n 20n)
bck ckr 0 v = v(vdd) * (1 - v(ckb))
xckn clk ckr 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
xckp clk ckr vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
vinp inp 0 dc {{ 0.9 + vin_mv / 2000 }}
vinn inn 0 dc {{ 0.9 - vin_mv / 2000 }}
cop outp 0 20f
con outn 0 20f
vtp0 tp0 vdd dc 0
vtn0 tn0 0 dc 0
vtp1 tp1 vdd dc 0
vtn1 tn1 0 dc 0
vtp2 tp2 vdd dc 0
vtn2 tn2 0 dc 0
vtp3 tp3 vdd dc 0
vtn3 tn3 0 dc 0
vtp4 tp4 vdd dc 0
vtn4 tn4 0 dc 0
vtp5 tp5 vdd dc 0
vtn5 tn5 0 dc 0
xdut vdd vss clk inp inn outp outn tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 trimmed_comparator
.option reltol=1e-4 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
tran 2p 20n 0 10p
meas tran r_xp find v(xdut.xp) at=9.95n
meas tran r_xn find v(xdut.xn) at=9.95n
meas tran r_op find v(xdut.op) at=9.95n
meas tran r_on find v(xdut.on) at=9.95n
meas tran vdd_r find v(vdd) at=9.95n
meas tran op1 find v(outp) at=19.9n
meas tran on1 find v(outn) at=19.9n
echo r_xp = $&r_xp
echo r_xn = $&r_xn
echo r_op = $&r_op
echo r_on = $&r_on
echo vdd_r = $&vdd_r
echo op1 = $&op1
echo on1 = $&on1
.endc
.end
