{% block title %}* energy: energy a decision from VDD and the clock driver, inputs +/-10 mV about each code's threshold{% endblock %}
{% import "comparator.j2" as bench with context %}
{% block circuit %}{{ bench.circuit(bits, clock="inverter") }}{% endblock %}

.control
{{ bench.start(["e_worst", "toggles", "sample", "previous"]) }}
let e_worst = 0

{% for code in codes | default([-top, 0, top]) %}
* code {{ code }}: threshold, then alternate about it
let code = {{ code }}
{{ bench.set_code() }}
{{ bench.full("code " ~ code) }}
let level = th / 2
alter vinp dc = $&level
let level = -th / 2
alter vinn dc = $&level
alter @valtp[pulse] = [ {{ -swing / 2000 }} {{ swing / 2000 }} {{ t_rise + 1.5 * t_high }}n 50p 50p {{ 2 * t_high }}n {{ 4 * t_high }}n ]
alter @valtn[pulse] = [ {{ swing / 2000 }} {{ -swing / 2000 }} {{ t_rise + 1.5 * t_high }}n 50p 50p {{ 2 * t_high }}n {{ 4 * t_high }}n ]
{{ bench.energy(cycles) }}

* every decision must toggle the outputs
let toggles = 0
{% for k in range(cycles + 1) %}
meas tran sample find v(outp) at={{ t_rise + k * 2 * t_high + 0.9 * t_high }}n
{% if k %}
if abs(sample - previous) > half
  let toggles = toggles + 1
end
{% endif %}
let previous = sample
{% endfor %}
echo code {{ code }} energy $&e_cycle J toggles $&toggles of {{ cycles }}
if toggles <> {{ cycles }}
  let failed = 1
  echo code {{ code }}: only $&toggles of {{ cycles }} decisions toggled
end
{% block measures scoped %}{% endblock -%}
if e_cycle > e_worst
  let e_worst = e_cycle
end
alter @valtp[pulse] = [ 0 0 0 1p 1p 1n 2n ]
alter @valtn[pulse] = [ 0 0 0 1p 1p 1n 2n ]
{% endfor %}

echo bisection steps $&steps
if failed = 0
  let e_worst = e_worst * 1e15
  echo per_decision_fj = $&e_worst
end
.endc
.end
