* devices: {{ devices | length }} fet sizes, {{ units | length }} capacitor units and the junction probes at {{ corner.process }}, {{ corner.vdd }} V, {{ corner.temp }} C

* kit
.lib {{ library }} {{ corner.process }}
.temp {{ corner.temp }}

* bias of the sizes: nfet terminals against a grounded source, pfet terminals mirrored
VG g 0 0
VD d 0 {{ blocks[0].vd }}
VB b 0 0
EGP gp 0 g 0 -1
EDP dp 0 d 0 -1
EBP bp 0 b 0 -1

* node of the units and the junction drains, and the units' control line
VX x 0 0
VC c 0 0
EXP xp 0 x 0 -1

* sizes, one finger each
{% for d in devices -%}
{% if d.kind == "n" -%}
{{ d.instance }} d g 0 b {{ d.model }} W={{ d.w }} L={{ d.l }}
{% else -%}
{{ d.instance }} dp gp 0 bp {{ d.model }} W={{ d.w }} L={{ d.l }}
{% endif -%}
{% endfor %}
* capacitor units: gate on the node, source and drain on the control line
{% for u in units -%}
{{ u.instance }} c x c 0 {{ u.model }} W={{ u.w }} L={{ u.l }}
{% endfor %}
* junction probes: drain on the node, gate source and body at 0
{% for j in probes -%}
{% if j.kind == "n" -%}
{{ j.instance }} x 0 0 0 {{ j.model }} W={{ j.w }} L={{ j.l }} ad={{ j.ad }} pd={{ j.pd }}
{% else -%}
{{ j.instance }} xp 0 0 0 {{ j.model }} W={{ j.w }} L={{ j.l }} ad={{ j.ad }} pd={{ j.pd }}
{% endif -%}
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {{ saved | join(" ") }}

* sizes: gate sweeps at each drain and body bias
{% for block in blocks -%}
alter VB dc = {{ block.vb }}
alter VD dc = {{ block.vd }}
dc VG 0 {{ sweep.stop }} {{ sweep.step }}
wrdata {{ block.file }} {{ block.vectors | join(" ") }}
destroy
{% endfor %}
* units and junction probes: node sweeps with the units on, then off
{% for level in levels -%}
alter VC dc = {{ level.control }}
dc VX 0 {{ sweep.stop }} {{ sweep.step }}
wrdata {{ level.file }} {{ level.vectors | join(" ") }}
destroy
{% endfor -%}
quit
.endc

.end
