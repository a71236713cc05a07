{#- Circuit and control-script pieces that every comparator bench shares. -#}

{% macro circuit(bits, clock="source", meter_loads=false) -%}
* supply and inputs
.param vcm={{ vcm }}
VDD vdd 0 {vdd}
VCM cm 0 {vcm}
VALTP altp cm pulse(0 0 0 1p 1p 1n 2n)
VALTN altn cm pulse(0 0 0 1p 1p 1n 2n)

* Each half of the differential input is its own source about vcm, because alter keeps six
* digits and vcm + vd/2 would round vd to a microvolt
VINP inp altp 0
VINN inn altn 0

* trim bits, set by alter
{% for side in "pn" -%}
{% for k in range(bits) -%}
VT{{ side | upper }}{{ k }} t{{ side }}[{{ k }}] 0 0
{% endfor -%}
{% endfor %}
{%- if clock == "source" %}
* clock: reset until {{ t_rise }} ns, then one evaluation
VCLK clk 0 pulse(0 {vdd} {{ t_rise }}n {{ t_edge }}p {{ t_edge }}p {{ t_high }}n {{ 2 * t_high }}n)
{%- else %}
* clock from a bench inverter on its own metered supply, because an ideal source's integral
* gets the gate charge back
VDDCLK vddclk 0 {vdd}
{{ clock_driver() }}
{%- endif %}

* device under test, outputs loaded with {{ load_ff }} fF each
XDUT vdd 0 clk inp inn outp outn {% for side in "pn" %}{% for k in range(bits) %}t{{ side }}[{{ k }}] {% endfor %}{% endfor %}trimmed_comparator
{% if meter_loads -%}
VLOADP outp loadp 0
VLOADN outn loadn 0
CLOADP loadp 0 {{ load_ff }}f
CLOADN loadn 0 {{ load_ff }}f
{%- else -%}
CLOADP outp 0 {{ load_ff }}f
CLOADN outn 0 {{ load_ff }}f
{%- endif %}

* the SR latch starts holding OUTN, or OUTP with hold=1
.param hold=0
.ic v(outp)={vdd * hold} v(outn)={vdd * (1 - hold)}

* In reset only leakage holds the tail node, and without a starting value the operating point's
* direct solve fails at ff_cold and falls back to gmin stepping in every cycle. The value is a
* number, because ngspice ignores a nodeset on a missing net but fails on an expression there.
.nodeset v(xdut.tail)={{ "%.2f" | format(vcm - 0.5) }}
{%- endmacro %}


{% macro clock_driver() -%}
VCLKIN clkin 0 pulse({vdd} 0 {{ t_rise }}n {{ driver_edge }}p {{ driver_edge }}p {{ t_high }}n {{ 2 * t_high }}n)
{% for f in range(clock_fingers) -%}
XCLKP{{ f }} clk clkin vddclk vddclk sky130_fd_pr__pfet_01v8 W={{ clock_wp }} L=0.15
XCLKN{{ f }} clk clkin 0 0 sky130_fd_pr__nfet_01v8 W={{ clock_wn }} L=0.15
{% endfor -%}
{%- endmacro %}


{% macro energy(cycles) -%}
* energy a cycle from VDD and the clock driver's supply, over {{ cycles }} cycles after the first
* The step is capped, because the integral of the supply current reads 3 % high at the
* bisection's step
destroy all
tran {{ energy_step }}p {{ (cycles + 1) * 2 * t_high + t_rise }}n 0 {{ energy_step }}p
meas tran qdd integ i(vdd) from={{ t_rise + 2 * t_high }}n to={{ t_rise + (cycles + 1) * 2 * t_high }}n
meas tran qclk integ i(vddclk) from={{ t_rise + 2 * t_high }}n to={{ t_rise + (cycles + 1) * 2 * t_high }}n
let e_cycle = -(qdd + qclk) * vsupply / {{ cycles }}
{%- endmacro %}


{% macro start(names=(), tables=(), code_tables=()) -%}
* One thread a run, because ngspice starts two OpenMP threads without it
set num_threads=1
option noinit
option chgtol={{ charge_tolerance }} reltol={{ relative_tolerance }}

* Every vector is made here, before any analysis, so that it outlives each run's plot
let vsupply = 0
let half = 0
let low = 0
let high = 0
let vd = 0
let dec = 0
let code = 0
let mag = 0
let bit = 0
let level = 0
let lo = 0
let hi = 0
let mid = 0
let th = 0
let ok = 0
let failed = 0
let steps = 0
let dlo = 0
let dhi = 0
let away = 0
let tries = 0
let guess = 0
let last = 0
let vop = 0
let von = 0
let voutp = 0
let voutn = 0
let e_cycle = 0
let fallbacks = 0
let n = 0
let tend = 0
let side = 0
let near = 0
let found = 0
{% for name in names -%}
let {{ name }} = 0
{% endfor %}
{%- for name in tables -%}
let {{ name }} = 0 * vector({{ bits }})
{% endfor %}
{%- for name in code_tables -%}
let {{ name }} = 0 * vector({{ 2 ** bits }})
{% endfor %}
* supply from the header's vdd
op
let vsupply = v(vdd)
let half = vsupply / 2

* a decision: latch and outputs in the outer quarters of the supply, never a stalled latch
let low = vsupply / 4
let high = 3 * vsupply / 4
destroy all
{%- endmacro %}


{% macro set_code() -%}
* trim code: positive loads the P side, negative the N side
let mag = abs(code)
{% for k in range(bits) -%}
let bit = floor(mag / {{ 2 ** k }}) - 2 * floor(mag / {{ 2 ** (k + 1) }})
let level = bit * vsupply * (code gt 0)
alter vtp{{ k }} dc = $&level
let level = bit * vsupply * (code lt 0)
alter vtn{{ k }} dc = $&level
{% endfor -%}
{%- endmacro %}


{% macro read(until, stopped=false) -%}
let last = length(time) - 1
let vop = v(xdut.op)[last]
let von = v(xdut.on)[last]
let voutp = v(outp)[last]
let voutn = v(outn)[last]
let dec = 0
if vop < low & von > high & voutp > high & voutn < low
  let dec = 1
end
if von < low & vop > high & voutn > high & voutp < low
  let dec = -1
end
let steps = steps + 1

* A transient that a convergence failure ended early would read as no decision
let tend = time[last]
{% if stopped -%}
if dec = 0 & tend < {{ until * 0.999 }}e-9
{%- else -%}
if tend < {{ until * 0.999 }}e-9
{%- endif %}

  let failed = 1
  echo transient ended at $&tend s before a decision
end
{%- endmacro %}


{% macro decide(step=t_step, timed=false) -%}
* one clock cycle at vd: dec is 1 (OUTP), -1 (OUTN) or 0 (no decision)
let level = vd / 2
alter vinp dc = $&level
let level = -vd / 2
alter vinn dc = $&level
destroy all
{% if timed -%}
tran {{ step }}p {{ t_stop }}n
{{ read(t_stop) }}
* Close to the threshold the latch can take longer than the short window, so an undecided
* cycle is run again up to just before the clock falls.
if dec = 0
  destroy all
  tran {{ step }}p {{ t_long }}n
  {{ read(t_long) | indent(2) }}
end
{%- else -%}
* The transient stops once either decision holds, and runs at most to just before the clock
* falls, because the latch can take long close to the threshold.
delete all
stop when v(xdut.op) < $&low when v(xdut.on) > $&high when v(outp) > $&high when v(outn) < $&low
stop when v(xdut.on) < $&low when v(xdut.op) > $&high when v(outn) > $&high when v(outp) < $&low
tran {{ step }}p {{ t_long }}n
delete all
{{ read(t_long, stopped=true) }}
{%- endif %}
{%- endmacro %}


{% macro metastable() -%}
* No decision inside the bracket puts the threshold close to vd. It is taken there once half a
* resolution either side decides each way, or else one resolution either side, because at a
* slow corner the latch can hang for more than the long window within 10 uV of its threshold.
* Anything else fails.
let mid = vd
let dlo = 0
let dhi = 0
let away = 0
let tries = 0
let away = {{ resolution / 2000 }}
let tries = 0
while tries < 2 & (dlo <> -1 | dhi <> 1)
  let vd = mid - away
  {{ decide() | indent(2) }}
  let dlo = dec
  let vd = mid + away
  {{ decide() | indent(2) }}
  let dhi = dec
  let away = 2 * away
  let tries = tries + 1
end
let lo = mid
let hi = mid
if dlo <> -1 | dhi <> 1
  let failed = 1
  echo bisection: no decision at $&mid V, decisions $&dlo $&dhi one resolution either side
end
{%- endmacro %}


{% macro bisect(width) -%}
* halve [lo, hi] until it is {{ width }} mV wide or the count runs out
let n = 0
while (hi - lo) > {{ width / 1000 }} * 1.0001 & n < {{ max_steps }}
  * Off centre by a sixteenth of a resolution, so that a balanced circuit's symmetric bracket
  * never tries its exact threshold
  let vd = (lo + hi) / 2 + {{ resolution / 16000 }}
  {{ decide() | indent(2) }}
  if dec = 0
    {{ metastable() | indent(4) }}
    break
  end
  if dec = 1
    let hi = vd
  else
    let lo = vd
  end
  let n = n + 1
end
let th = (lo + hi) / 2
if (hi - lo) > {{ width / 1000 }} * 1.0001
  let failed = 1
  echo bisection ran out of steps, bracket $&lo to $&hi V
end
{%- endmacro %}


{% macro full(label) -%}
* {{ label }}: full bracket +/-{{ bracket }} mV, both edge decisions first, so that a threshold
* outside it fails instead of reading as the edge
let ok = 1
let vd = -{{ bracket / 1000 }}
{{ decide() }}
let dlo = dec
let vd = {{ bracket / 1000 }}
{{ decide() }}
let dhi = dec
if dlo <> -1 | dhi <> 1
  let ok = 0
  let failed = 1
  echo {{ label }}: the full bracket does not hold, decisions $&dlo $&dhi at its edges
end
if ok = 1
  let lo = -{{ bracket / 1000 }}
  let hi = {{ bracket / 1000 }}
  {{ bisect(resolution) | indent(2) }}
  {{ edge(label) | indent(2) }}
end
{%- endmacro %}


{% macro edge(label) -%}
if abs(th) > {{ (bracket - resolution) / 1000 }}
  let failed = 1
  echo {{ label }}: threshold within one resolution of the bracket edge
end
{%- endmacro %}


{% macro seeded(label) -%}
* {{ label }}: a decision at the prediction in guess, then trials away from it in steps of one,
* two, four resolutions and on until the decision turns. The last two trials are the bracket,
* decided at both ends, and it is halved down to one resolution. A search that does not turn
* within {{ search_tries }} trials falls back to the full bracket.
let found = 0
let vd = guess
{{ decide() }}
if dec = 0
  {{ metastable() | indent(2) }}
  let th = mid
  let found = 1
end
if found = 0
  let side = dec
  let near = guess
  let away = {{ resolution / 1000 }}
  let n = 0
  while n < {{ search_tries }} & found = 0
    let vd = near - side * away
    {{ decide() | indent(4) }}
    if dec = 0
      {{ metastable() | indent(6) }}
      let th = mid
      let found = 1
    else
      if dec = side
        let near = vd
        let away = 2 * away
      else
        let lo = vd
        let hi = near
        if side = -1
          let lo = near
          let hi = vd
        end
        let found = 1
      end
    end
    let n = n + 1
  end
  if found = 1 & dec <> 0
    {{ bisect(resolution) | indent(4) }}
  end
end

* Whatever the prediction, the result must be a bracket of one resolution, low end below the high
if found = 1 & (lo > hi | (hi - lo) > {{ resolution / 1000 }} * 1.0001)
  let failed = 1
  echo {{ label }}: the search left a bracket from $&lo to $&hi V
end
if found = 1
  {{ edge(label) | indent(2) }}
end
if found = 0
  let fallbacks = fallbacks + 1
  echo {{ label }}: the search from the prediction did not turn, full bracket follows
  {{ full(label) | indent(2) }}
end
{%- endmacro %}
