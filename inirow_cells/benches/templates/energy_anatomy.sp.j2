{% extends "energy.sp.j2" %}
{% import "comparator.j2" as bench with context %}

{% block title %}* energy anatomy: the energy bench with a meter on each part's share of VDD and on the loads{% endblock %}

{% block circuit %}{{ bench.circuit(bits, clock="inverter", meter_loads=true) }}{% endblock %}

{% block measures %}
{%- set tag = "c" ~ code if code >= 0 else "cm" ~ (-code) %}
{%- set begin = t_rise + 2 * t_high %}
{%- set finish = t_rise + (cycles + 1) * 2 * t_high %}
* code {{ code }}: energy a decision by supply and by metered part, in fJ
let e_part = -1e15 * qdd * vsupply / {{ cycles }}
echo {{ tag }}_vdd_fj = $&e_part
let e_part = -1e15 * qclk * vsupply / {{ cycles }}
echo {{ tag }}_clock_fj = $&e_part
{% for part in meters -%}
meas tran q_{{ part }} integ i(v.xdut.vmeter_{{ part }}) from={{ begin }}n to={{ finish }}n
let e_part = 1e15 * q_{{ part }} * vsupply / {{ cycles }}
echo {{ tag }}_{{ part }}_fj = $&e_part
{% endfor %}
* the loads' share: the charge into each load over the cycles in which it rises, at the supply
* Net charge a cycle, because the positive part of the capacitor's current rings at this step
let q_load = 0
{% for k in range(1, cycles + 1) -%}
{% set start = t_rise + k * 2 * t_high -%}
{% for side in "pn" -%}
meas tran q_load{{ side }}{{ k }} integ i(vload{{ side }}) from={{ start | round(3) }}n to={{ (start + 2 * t_high) | round(3) }}n
let q_load = q_load + (q_load{{ side }}{{ k }} + abs(q_load{{ side }}{{ k }})) / 2
{% endfor -%}
{% endfor -%}
let e_part = 1e15 * q_load * vsupply / {{ cycles }}
echo {{ tag }}_load_fj = $&e_part

* node levels in the last two cycles, one decided each way
{% for k in (cycles - 1, cycles) -%}
{% set start = t_rise + k * 2 * t_high -%}
{% set end = start + t_high - 0.1 -%}
{% for node in ("xp", "xn", "op", "on", "setp", "setn") -%}
meas tran v{{ k }}_{{ node }} find v(xdut.{{ node }}) at={{ end | round(3) }}n
echo {{ tag }}_k{{ k }}_{{ node }}_end_v = $&v{{ k }}_{{ node }}
{% endfor -%}
{% for node in ("op", "on") -%}
meas tran v{{ k }}_{{ node }}_min min v(xdut.{{ node }}) from={{ start | round(3) }}n to={{ end | round(3) }}n
echo {{ tag }}_k{{ k }}_{{ node }}_min_v = $&v{{ k }}_{{ node }}_min
{% endfor -%}
meas tran v{{ k }}_tail find v(xdut.tail) at={{ (start - 0.1) | round(3) }}n
echo {{ tag }}_k{{ k }}_tail_reset_v = $&v{{ k }}_tail
{% endfor %}
{% endblock %}
