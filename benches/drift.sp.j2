{% import "common.j2" as common with context -%}
drift: {{ cell }} QB under 32 IN pulses in CIM timing, a reset before each evaluation, both states
{{ common.setup() }}

vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
* 2 ns cycles from 1 ns: reset released, IN rises at 0.3 ns, falls at 1.0 ns, reset at 1.5 ns
vprst prst 0 pulse({vdd} 0 1n 50p 50p 1.45n 2n 32)
vin in_drive 0 pulse(0 {vdd} 1.3n 100p 100p 0.6n 2n 32)

* stored 1: QB low
x{{ cell }}_one wl bl bl in_one pl_one vdd 0 {{ cell }}
{{ common.line("in_one", "in_drive", "in_one", loads.in_line) }}
{{ common.product_line("one", "pl_one", "prst", "vdd", "out_one", "0", "0") }}

* stored 0: QB high, held by leakage
x{{ cell }}_zero wl bl bl in_zero pl_zero vdd 0 {{ cell }}
{{ common.line("in_zero", "in_drive", "in_zero", loads.in_line) }}
{{ common.product_line("zero", "pl_zero", "prst", "vdd", "out_zero", "0", "0") }}

.ic v(x{{ cell }}_one.q)={vdd} v(x{{ cell }}_one.qb)=0 v(x{{ cell }}_zero.q)=0 v(x{{ cell }}_zero.qb)={vdd}

.control
save v(vdd) v(x{{ cell }}_one.qb) v(x{{ cell }}_zero.qb)
tran 10p 67n 0 100p
let rail = v(vdd)[0]
meas tran one_qb_max max v(x{{ cell }}_one.qb) from=1n to=66.9n
meas tran zero_qb_min min v(x{{ cell }}_zero.qb) from=1n to=66.9n

* from the written rail: stored 1, then stored 0
{{ common.clip("qb_mv", "one_qb_max") }}
print qb_mv
{{ common.clip("qb_mv", "rail - zero_qb_min") }}
print qb_mv
.endc
.end
