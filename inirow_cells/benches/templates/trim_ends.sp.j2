* trim_ends: threshold of trimmed_comparator at its top and bottom trim codes
{% import "comparator.j2" as bench with context %}
{{ bench.circuit(bits) }}

.control
{{ bench.start(["th_top", "th_bottom", "range"]) }}

* top code
let code = {{ top }}
{{ bench.set_code() }}
{{ bench.full("top code") }}
let th_top = th

* bottom code
let code = -{{ top }}
{{ bench.set_code() }}
{{ bench.full("bottom code") }}
let th_bottom = th

* range, printed only when both thresholds were found
let range = 1000 * th_top
if -1000 * th_bottom < range
  let range = -1000 * th_bottom
end
echo bisection steps $&steps
if failed = 0
  let th_top = 1000 * th_top
  let th_bottom = 1000 * th_bottom
  echo top_mv = $&th_top
  echo bottom_mv = $&th_bottom
  echo range_mv = $&range
end
.endc
.end
