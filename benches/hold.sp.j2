{% import "common.j2" as common with context -%}
hold: {{ cell }} holds both states for {{ '%g' % (hold_window * 1e6) }} us with {{ "WL at VDD - %g V and both bitlines at VDD" % standby_offset if standby_offset else "WL and both bitlines at VDD" }}, started by {{ "a write" if start == "write" else ".ic" }}
{{ common.setup() }}
{% if standby_offset %}.param vwl_standby={vdd-{{ standby_offset }}}
{% endif %}
vdd vdd 0 {vdd}
{% set wl_off = "{vwl_standby}" if standby_offset else "{vdd}" %}
{%- if start == "write" %}
* write the state, then WL back at {{ "its standby level" if standby_offset else "VDD" }} before the driven bitline is released
vwl wl_drive 0 pwl(0 {{ wl_off }} 0.5n {{ wl_off }} 0.6n 0 2.0n 0 2.1n {{ wl_off }})
vpch pch 0 pwl(0 0 0.1n 0 0.15n {vdd} 2.6n {vdd} 2.65n 0)
vdrive drive 0 pwl(0 0 0.2n 0 0.25n {vdd} 2.5n {vdd} 2.55n 0)
{% else %}
vwl wl_drive 0 {{ wl_off }}
vpch pch 0 0
vdrive drive 0 0
{% endif %}
vin in 0 0
vprst prst 0 {vdd}
{{ common.line("wl", "wl_drive", "wl", loads.wl_line) }}

* stored 1: a write drives BLB
x{{ cell }}_one wl bl_one blb_one in pl_one vdd 0 {{ cell }}
{{ common.bitline("bl_one", "vdd", "pch", "0") }}
{{ common.bitline("blb_one", "vdd", "pch", "drive") }}
{{ common.product_line("one", "pl_one", "prst", "vdd", "out_one", "0", "0") }}

* stored 0: a write drives BL
x{{ cell }}_zero wl bl_zero blb_zero in pl_zero vdd 0 {{ cell }}
{{ common.bitline("bl_zero", "vdd", "pch", "drive") }}
{{ common.bitline("blb_zero", "vdd", "pch", "0") }}
{{ common.product_line("zero", "pl_zero", "prst", "vdd", "out_zero", "0", "0") }}

{% if start == "write" %}
.ic v(x{{ cell }}_one.q)=0 v(x{{ cell }}_one.qb)={vdd} v(x{{ cell }}_zero.q)={vdd} v(x{{ cell }}_zero.qb)=0
{% else %}
.ic v(x{{ cell }}_one.q)={vdd} v(x{{ cell }}_one.qb)=0 v(x{{ cell }}_zero.q)=0 v(x{{ cell }}_zero.qb)={vdd}
{% endif %}

.control
save v(vdd) v(x{{ cell }}_one.q) v(x{{ cell }}_one.qb) v(x{{ cell }}_zero.q) v(x{{ cell }}_zero.qb)
tran 100p {{ window_start + hold_window }} 0 20n
let rail = v(vdd)[0]
meas tran one_high_min min v(x{{ cell }}_one.q) from={{ window_start }} to={{ window_start + hold_window }}
meas tran one_high_max max v(x{{ cell }}_one.q) from={{ window_start }} to={{ window_start + hold_window }}
meas tran one_low_max max v(x{{ cell }}_one.qb) from={{ window_start }} to={{ window_start + hold_window }}
meas tran zero_high_min min v(x{{ cell }}_zero.qb) from={{ window_start }} to={{ window_start + hold_window }}
meas tran zero_high_max max v(x{{ cell }}_zero.qb) from={{ window_start }} to={{ window_start + hold_window }}
meas tran zero_low_max max v(x{{ cell }}_zero.q) from={{ window_start }} to={{ window_start + hold_window }}

* moves from the written rail: stored 1 high and low node, then stored 0
{{ common.clip("move_mv", "rail - one_high_min") }}
print move_mv
{{ common.clip("move_mv", "one_low_max") }}
print move_mv
{{ common.clip("move_mv", "rail - zero_high_min") }}
print move_mv
{{ common.clip("move_mv", "zero_low_max") }}
print move_mv
{{ common.clip("overshoot_mv", "one_high_max - rail") }}
print overshoot_mv
{{ common.clip("overshoot_mv", "zero_high_max - rail") }}
print overshoot_mv
{% if retention %}

* retention: time from the window's start until each high node is 120 mV below the rail, or where it settles
let one_drop = v(x{{ cell }}_one.q) - (rail - 0.12)
let zero_drop = v(x{{ cell }}_zero.qb) - (rail - 0.12)
{% for state in ("one", "zero") %}
if {{ state }}_high_min lt rail - 0.12
  meas tran {{ state }}_fall when {{ state }}_drop=0 fall=1
  let retention_us = ({{ state }}_fall - {{ window_start }}) * 1e6
  print retention_us
else
  let {{ state }}_high = v(x{{ cell }}_{{ "one.q" if state == "one" else "zero.qb" }})
  let settled_mv = 1000 * (rail - {{ state }}_high[length({{ state }}_high) - 1])
  print settled_mv
end
{% endfor %}
{% endif %}
.endc
.end
