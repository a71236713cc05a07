* codes: threshold of trimmed_comparator at a few trim codes, each searched from the last
{% import "comparator.j2" as bench with context %}
{{ bench.circuit(bits) }}

.control
{{ bench.start(["prev", "per_code", "from_code"] + names) }}

{% if first_guess is none -%}
* first code on the full bracket
let code = {{ codes[0] }}
{{ bench.set_code() }}
{{ bench.full("code " ~ codes[0]) }}
{% else -%}
* first code searched from {{ first_guess }} mV
let code = {{ codes[0] }}
{{ bench.set_code() }}
let guess = {{ first_guess / 1000 }}
{{ bench.seeded("code " ~ codes[0]) }}
{% endif -%}
let {{ names[0] }} = th
let prev = th
let from_code = code
let per_code = {{ step_guess / 1000 }}
{% for code in codes[1:] %}

* code {{ code }}, searched from the last threshold and the last step a code
let code = {{ code }}
{{ bench.set_code() }}
let guess = prev + (code - from_code) * per_code
{{ bench.seeded("code " ~ code) }}
let {{ names[loop.index] }} = th
let per_code = (th - prev) / (code - from_code)
let prev = th
let from_code = code
{%- endfor %}

echo bisection steps $&steps
echo fallbacks to the full bracket $&fallbacks
if failed = 0
{% for name in names %}
  let {{ name }} = 1000 * {{ name }}
  echo {{ name }} = $&{{ name }}
{% endfor %}
end
.endc
.end
