* trim_sweep: threshold of trimmed_comparator at every trim code, bottom to top
{% import "comparator.j2" as bench with context %}
{{ bench.circuit(bits) }}

.control
{{ bench.start(["prev", "step", "trend", "step_max", "step_min", "lsb", "top_step"]) }}

* first two codes on the full bracket
let code = {{ first }}
{{ bench.set_code() }}
{{ bench.full("first code") }}
echo code $&code threshold $&th
let prev = th
let step_max = -1
let step_min = 1
let code = {{ first + 1 }}
{{ bench.set_code() }}
{{ bench.full("second code") }}

* every further code, seeded by extrapolating the last step (review B1)
while code <= {{ last }} & failed = 0
  if code > {{ first + 1 }}
    {{ bench.set_code() | indent(4) }}
    let guess = prev + trend
    {{ bench.seeded("code") | indent(4) }}
  end
  let step = th - prev
  echo code $&code threshold $&th

  * trend of the step, averaged because each threshold is known to half a resolution
  if code = {{ first + 1 }}
    let trend = step
  else
    let trend = 0.5 * trend + 0.5 * step
  end
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  if code = 1
    let lsb = step
  end
  if code = {{ last }}
    let top_step = step
  end
  let prev = th
  let code = code + 1
end

echo bisection steps $&steps
echo fallbacks to the full bracket $&fallbacks
if failed = 0
  let step_max = 1000 * step_max
  let step_min = 1000 * step_min
  echo step_max_mv = $&step_max
  echo step_min_mv = $&step_min
{% if first < 1 and last >= 1 %}
  let lsb = 1000 * lsb
  echo lsb_mv = $&lsb
{% endif %}
  let top_step = 1000 * top_step
  echo last_step_mv = $&top_step
end
.endc
.end
