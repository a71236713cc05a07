* offset_spread: untrimmed threshold of one mismatch sample, seed {{ seed }}
{% import "comparator.j2" as bench with context %}
{{ bench.circuit(bits) }}

.control
* new mismatch draw, repeatable by its seed
setseed {{ seed }}
reset

{{ bench.start() }}
let code = 0
{{ bench.set_code() }}
{{ bench.full("code 0") }}
echo bisection steps $&steps
if failed = 0
  let th = 1000 * th
  echo untrimmed_mv = $&th
end
.endc
.end
