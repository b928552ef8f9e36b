{% import "common.j2" as common with context -%}
bitline_low: unselected {{ cell }} with the high node's bitline at 0 V for 1 us, then recovery at VDD, both states
{{ common.setup() }}
{% if standby_offset %}.param vwl_standby={vdd-{{ standby_offset }}}
{% endif %}
vdd vdd 0 {vdd}
vwl wl 0 {{ "{vwl_standby}" if standby_offset else "{vdd}" }}
vin in 0 0
vprst prst 0 {vdd}
* driver on from 10 ns to 1.01 us and precharge off until 1.015 us; the bitline is back at VDD at 1.02 us
vpch pch 0 pwl(0 0 10n 0 10.05n {vdd} 1.015u {vdd} 1.01505u 0)
vdrive drive 0 pwl(0 0 10n 0 10.05n {vdd} 1.01u {vdd} 1.01005u 0)
vpch_hold pch_hold 0 0

* stored 1 with BL low, and its reference with both bitlines at VDD
x{{ cell }}_one wl bl_one blb_one in pl_one vdd 0 {{ cell }}
{{ common.bitline("bl_one", "vdd", "pch", "drive") }}
{{ common.bitline("blb_one", "vdd", "pch", "0") }}
{{ common.product_line("one", "pl_one", "prst", "vdd", "out_one", "0", "0") }}
x{{ cell }}_one_ref wl bl_one_ref blb_one_ref in pl_one_ref vdd 0 {{ cell }}
{{ common.bitline("bl_one_ref", "vdd", "pch_hold", "0") }}
{{ common.bitline("blb_one_ref", "vdd", "pch_hold", "0") }}
{{ common.product_line("one_ref", "pl_one_ref", "prst", "vdd", "out_one_ref", "0", "0") }}

* stored 0 with BLB low, and its reference
x{{ cell }}_zero wl bl_zero blb_zero in pl_zero vdd 0 {{ cell }}
{{ common.bitline("bl_zero", "vdd", "pch", "0") }}
{{ common.bitline("blb_zero", "vdd", "pch", "drive") }}
{{ common.product_line("zero", "pl_zero", "prst", "vdd", "out_zero", "0", "0") }}
x{{ cell }}_zero_ref wl bl_zero_ref blb_zero_ref in pl_zero_ref vdd 0 {{ cell }}
{{ common.bitline("bl_zero_ref", "vdd", "pch_hold", "0") }}
{{ common.bitline("blb_zero_ref", "vdd", "pch_hold", "0") }}
{{ common.product_line("zero_ref", "pl_zero_ref", "prst", "vdd", "out_zero_ref", "0", "0") }}

.ic v(x{{ cell }}_one.q)={vdd} v(x{{ cell }}_one.qb)=0 v(x{{ cell }}_one_ref.q)={vdd} v(x{{ cell }}_one_ref.qb)=0
.ic v(x{{ cell }}_zero.q)=0 v(x{{ cell }}_zero.qb)={vdd} v(x{{ cell }}_zero_ref.q)=0 v(x{{ cell }}_zero_ref.qb)={vdd}

.control
save v(vdd) v(x{{ cell }}_one.q) v(x{{ cell }}_one_ref.q) v(x{{ cell }}_zero.qb) v(x{{ cell }}_zero_ref.qb)
tran 1n {{ 1.02e-6 + recovery_window }} 0 20n
let rail = v(vdd)[0]
meas tran one_high_min min v(x{{ cell }}_one.q) from=10n to={{ 1.02e-6 + recovery_window - 1e-9 }}
meas tran zero_high_min min v(x{{ cell }}_zero.qb) from=10n to={{ 1.02e-6 + recovery_window - 1e-9 }}

* from the rail: stored 1, then stored 0
{{ common.clip("move_mv", "rail - one_high_min") }}
print move_mv
{{ common.clip("move_mv", "rail - zero_high_min") }}
print move_mv

* recovery: from the bitline's return until the high node stays within 10 mV of its reference
{% for state, node in (("one", "q"), ("zero", "qb")) %}
let {{ state }}_gap = v(x{{ cell }}_{{ state }}_ref.{{ node }}) - v(x{{ cell }}_{{ state }}.{{ node }})
meas tran {{ state }}_gap_max max {{ state }}_gap from=1.02u to={{ 1.02e-6 + recovery_window - 1e-9 }}
let {{ state }}_gap_end = {{ state }}_gap[length({{ state }}_gap) - 1]
if {{ state }}_gap_end gt 0.01
  echo "recovered = 0"
else
  echo "recovered = 1"
  if {{ state }}_gap_max gt 0.01
    meas tran {{ state }}_back when {{ state }}_gap=0.01 fall=last
    let recovery_us = ({{ state }}_back - 1.02e-6) * 1e6
  else
    let recovery_us = 0
  end
  print recovery_us
end
{% endfor %}
.endc
.end
