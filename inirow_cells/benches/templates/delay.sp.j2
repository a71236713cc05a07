* delay: CLK to the later output at 1 mV beyond the threshold, codes bottom, 0 and top
{% import "comparator.j2" as bench with context %}
{{ bench.circuit(bits) }}

.control
{{ bench.start(["th_bottom", "th_zero", "th_top", "tclk", "tout", "delay", "worst"]) }}
let worst = 0

* thresholds with OUTN held
{% for label, code in [("bottom", -top), ("zero", 0), ("top", top)] %}
let code = {{ code }}
{{ bench.set_code() }}
{{ bench.full("code " ~ code) }}
let th_{{ label }} = th
{% endfor %}

* 1 mV above each threshold with OUTN held, then 1 mV below with OUTP held, so that the
* later output is timed in both senses
{% for hold, sign, edges in [(0, 1, ("rise", "fall")), (1, -1, ("fall", "rise"))] %}
{% if hold %}
alterparam hold=1
reset
{% endif %}
{% for label, code in [("bottom", -top), ("zero", 0), ("top", top)] %}
let code = {{ code }}
{{ bench.set_code() }}
let vd = th_{{ label }} + {{ sign * overdrive / 1000 }}
{{ bench.decide(step=t_step_timing, timed=true) }}
meas tran tclk when v(clk)=$&half rise=1
meas tran tp when v(outp)=$&half {{ edges[0] }}=1
meas tran tn when v(outn)=$&half {{ edges[1] }}=1
let tout = tp
if tn > tp
  let tout = tn
end
let delay = (tout - tclk) * 1e9
echo code {{ code }} overdrive {{ sign * overdrive }} mV delay $&delay ns
if delay > worst
  let worst = delay
end
{% endfor %}
{% endfor %}

echo bisection steps $&steps
if failed = 0
  echo decision_ns = $&worst
end
.endc
.end
