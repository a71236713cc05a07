* phases: one decision at code 0 and 1 mV, timed phase by phase, with the node capacitances
{% import "comparator.j2" as bench with context %}
{{ bench.circuit(bits) }}

.control
set num_threads=1
option noinit
save all {% for name in tail + latch %}@m.xdut.x{{ name }}.msky130_fd_pr__nfet_01v8[id] {% endfor %}@m.xdut.x{{ pair }}.msky130_fd_pr__nfet_01v8[gm] @m.xdut.x{{ pair }}.msky130_fd_pr__nfet_01v8[id]

* 1 mV above the threshold of a balanced schematic
alter vinp dc = {{ overdrive / 2000 }}
alter vinn dc = {{ -overdrive / 2000 }}
tran {{ step }}p {{ t_stop }}n

* currents of the tail (both sides) and of the latch nfets below OP
* BSIM4 gives each finger's current in the direction it conducts, whichever terminal the
* netlist calls its drain, so the fingers add without signs.
let itail = {% for name in tail %}{{ " + " if not loop.first }}@m.xdut.x{{ name }}.msky130_fd_pr__nfet_01v8[id]{% endfor %}

let ilatch = {% for name in latch %}{{ " + " if not loop.first }}@m.xdut.x{{ name }}.msky130_fd_pr__nfet_01v8[id]{% endfor %}

let vsupply = v(vdd)[0]
let half = vsupply / 2
let vdiff = v(xdut.on) - v(xdut.op)

* phase ends: X at the latch nfets' turn-on, O at the latch pfets', half-supply difference, output
meas tran tclk when v(clk)=$&half rise=1
meas tran txtop when v(xdut.xp)={{ x_top }} fall=1
meas tran txon when v(xdut.xp)={{ x_on }} fall=1
meas tran totop when v(xdut.op)={{ o_top }} fall=1
meas tran todec when v(xdut.op)={{ o_decision }} fall=1
meas tran treg when vdiff=$&half rise=1
meas tran tout when v(outp)=$&half rise=1

* charge each node gave up over its window, one side of the tail's current for X
meas tran qx integ itail from=$&txtop to=$&txon
meas tran qo integ ilatch from=$&totop to=$&todec
meas tran xdec find v(xdut.xp) at=$&todec
meas tran ostart find vdiff at=$&todec
let xdiff = v(xdut.xn) - v(xdut.xp)
meas tran xstart find xdiff at=$&txon
meas tran gm find @m.xdut.x{{ pair }}.msky130_fd_pr__nfet_01v8[gm] at=$&txtop
meas tran ipair find @m.xdut.x{{ pair }}.msky130_fd_pr__nfet_01v8[id] at=$&txtop

let x_slew_ps = 1e12 * (txon - tclk)
let o_common_ps = 1e12 * (todec - txon)
let regeneration_ps = 1e12 * (treg - todec)
let output_ps = 1e12 * (tout - treg)
let c_x_ff = 1e15 * qx / 2 / ({{ x_top }} - {{ x_on }})
let c_o_ff = 1e15 * qo / ({{ o_top }} - {{ o_decision }})
let dvx_mv = 1000 * (vsupply - xdec)
let id_over_gm_mv = 1000 * ipair / gm
let start_mv = 1000 * ostart
let slew_mv = 1000 * xstart
let tau_ps = regeneration_ps / ln(half / ostart)
echo x_slew_ps = $&x_slew_ps
echo o_common_ps = $&o_common_ps
echo regeneration_ps = $&regeneration_ps
echo output_ps = $&output_ps
echo c_x_ff = $&c_x_ff
echo c_o_ff = $&c_o_ff
echo dvx_mv = $&dvx_mv
echo id_over_gm_mv = $&id_over_gm_mv
echo start_mv = $&start_mv
echo slew_mv = $&slew_mv
echo tau_ps = $&tau_ps
.endc
.end
