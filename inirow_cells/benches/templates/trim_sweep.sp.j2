* trim_sweep: threshold of trimmed_comparator at every trim code, bottom to top
{% import "comparator.j2" as bench with context %}
{{ bench.circuit(bits) }}

.control
{{ bench.start(["prev", "step", "trend", "step_max", "step_min", "lsb", "top_step", "carry",
               "rest", "ahead", "fast",
               "check_gap", "before", "cycles"], ["up", "down", "up0", "down0"],
               ["mirror"]) }}

* first two codes on the full bracket
let code = {{ first }}
{{ bench.set_code() }}
{{ bench.full("first code") }}
let cycles = steps
echo code $&code threshold $&th cycles $&cycles
let prev = th
let step_max = 0
let step_min = 1
let code = {{ first + 1 }}
{{ bench.set_code() }}
let before = steps
{{ bench.full("second code") }}
let cycles = steps - before

* Every further code is searched from a prediction, to keep the sweep in its budget. A code on
* the P side takes the step of its mirror image on the N side, which flips the same bits of the
* same magnitudes. Without one, it takes the last step that flipped the same bits, scaled by how
* much the bit-0 step has shrunk since, or else the trend of the step. The carry sets the bits
* that flip. It is the count of trailing ones of the magnitude on the way up (positive codes) and
* of its trailing zeros on the way down (negative codes).
while code <= {{ last }} & failed = 0
  let mag = abs(code - 1)
  let carry = 0
  let rest = mag
  if code gt 0
    while rest gt 0 & (rest - 2 * floor(rest / 2)) = 1
      let rest = floor(rest / 2)
      let carry = carry + 1
    end
  else
    while rest gt 0 & (rest - 2 * floor(rest / 2)) = 0
      let rest = floor(rest / 2)
      let carry = carry + 1
    end
  end
  if code > {{ first + 1 }}
    {{ bench.set_code() | indent(4) }}
    let ahead = trend
    if code gt 0
      if up[carry] gt 0
        let ahead = up[carry]
        if up0[carry] gt 0 & up[0] gt 0
          let ahead = up[carry] * up[0] / up0[carry]
        end
      end
    else
      if down[carry] gt 0
        let ahead = down[carry]
        if down0[carry] gt 0 & down[0] gt 0
          let ahead = down[carry] * down[0] / down0[carry]
        end
      end
    end
    * The mirror of code c is the step onto -(c - 1), measured when the sweep started below it
    if code gt 0 & code le {{ -first }}
      let ahead = mirror[code - 1]
    end
    let guess = prev + ahead
    let before = steps
    {{ bench.seeded("code") | indent(4) }}
    let cycles = steps - before
{% if checked %}

    * The search is checked against the full bracket at a few codes every run
    if {% for check in checked %}code = {{ check }}{{ " | " if not loop.last }}{% endfor %}

      let fast = th
      {{ bench.full("check at code") | indent(6) }}
      echo code $&code full bisection $&th
      if abs(th - fast) > abs(check_gap)
        let check_gap = th - fast
      end
      let th = fast
    end
{% endif %}
  end
  let step = th - prev
  echo code $&code threshold $&th cycles $&cycles
  if code gt 0
    let up[carry] = step
    let up0[carry] = up[0]
    if carry = 0
      let up0[carry] = step
    end
  else
    let down[carry] = step
    let down0[carry] = down[0]
    if carry = 0
      let down0[carry] = step
    end
    let mirror[-code] = step
  end

  * trend of the step, averaged because each threshold is known to half a resolution
  if code = {{ first + 1 }}
    let trend = step
  else
    let trend = 0.5 * trend + 0.5 * step
  end
  * the largest change either way, and the least in the code's own direction
  if abs(step) > step_max
    let step_max = abs(step)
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
{% if checked %}
if abs(check_gap) > {{ check_tolerance / 1000 }}
  let failed = 1
  echo search and full bisection differ by $&check_gap V at a checked code
end
{% endif %}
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
{% if checked %}
  let check_gap = 1000 * check_gap
  echo search_against_full_mv = $&check_gap
{% endif %}
end
.endc
.end
