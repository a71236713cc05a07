* trim_sweep: threshold of trimmed_comparator at every trim code, bottom to top
{% import "comparator.j2" as bench with context %}
{{ bench.circuit(bits) }}

.control
{{ bench.start(["prev", "step", "trend", "step_max", "step_min", "lsb", "top_step", "carry",
               "rest", "first0", "ahead"], ["up", "down", "up0", "down0"]) }}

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

* Every further code is seeded, to keep the sweep in its budget, by the last step that flipped the same bits, scaled
* by how much the bit-0 step has shrunk since, or else by the trend of the step. The carry sets
* the bits that flip. It is the count of trailing ones of the magnitude on the way up (positive
* codes) and of its trailing zeros on the way down (negative codes).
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
    let guess = prev + ahead
    {{ bench.seeded("code") | indent(4) }}
  end
  let step = th - prev
  echo code $&code threshold $&th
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
  end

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
