{% import "common.j2" as common with context -%}
read: {{ cell }} read at VWLR = VDD - {{ read_offset }} V with precharged floating bitlines and the column load, both states
{{ common.setup() }}
.param vwlr={vdd-{{ read_offset }}}

vsup_one sup_one 0 {vdd}
vsup_zero sup_zero 0 {vdd}
* precharge released before WL falls; data sensed {{ sense_ns }} ns after WL reaches VWLR
vpch pch 0 pwl(0 0 1.0n 0 1.05n {vdd} 7.0n {vdd} 7.05n 0)
vwl wl_drive 0 pwl(0 {vdd} 1.1n {vdd} 1.2n {vwlr} {{ 1.2 + sense_ns }}n {vwlr} {{ 1.3 + sense_ns }}n {vdd})
vin in 0 0
vprst prst 0 {vdd}
{{ common.line("wl", "wl_drive", "wl", loads.wl_line) }}

x{{ cell }}_one wl bl_one blb_one in pl_one sup_one 0 {{ cell }}
{{ common.bitline("bl_one", "sup_one", "pch", "0") }}
{{ common.bitline("blb_one", "sup_one", "pch", "0") }}
{{ common.product_line("one", "pl_one", "prst", "sup_one", "out_one", "0", "0") }}

x{{ cell }}_zero wl bl_zero blb_zero in pl_zero sup_zero 0 {{ cell }}
{{ common.bitline("bl_zero", "sup_zero", "pch", "0") }}
{{ common.bitline("blb_zero", "sup_zero", "pch", "0") }}
{{ common.product_line("zero", "pl_zero", "prst", "sup_zero", "out_zero", "0", "0") }}

.ic v(x{{ cell }}_one.q)={vdd} v(x{{ cell }}_one.qb)=0 v(x{{ cell }}_zero.q)=0 v(x{{ cell }}_zero.qb)={vdd}

.control
save v(sup_one) i(vsup_one) i(vsup_zero) v(bl_one) v(blb_one) v(bl_zero) v(blb_zero) v(x{{ cell }}_one.q) v(x{{ cell }}_one.qb) v(x{{ cell }}_zero.q) v(x{{ cell }}_zero.qb)
tran 10p 10n 0 20p
let rail = v(sup_one)[0]
meas tran one_low_max max v(x{{ cell }}_one.qb) from=1.1n to=9.9n
meas tran zero_low_max max v(x{{ cell }}_zero.q) from=1.1n to=9.9n
meas tran one_bl find v(bl_one) at={{ 1.2 + sense_ns }}n
meas tran one_blb find v(blb_one) at={{ 1.2 + sense_ns }}n
meas tran zero_bl find v(bl_zero) at={{ 1.2 + sense_ns }}n
meas tran zero_blb find v(blb_zero) at={{ 1.2 + sense_ns }}n
meas tran one_q_end find v(x{{ cell }}_one.q) at=9.9n
meas tran one_qb_end find v(x{{ cell }}_one.qb) at=9.9n
meas tran zero_q_end find v(x{{ cell }}_zero.q) at=9.9n
meas tran zero_qb_end find v(x{{ cell }}_zero.qb) at=9.9n
let one_power = rail * -i(vsup_one)
let zero_power = rail * -i(vsup_zero)
meas tran one_energy integ one_power from=1.0n to=9.9n
meas tran zero_energy integ zero_power from=1.0n to=9.9n

* low-node rise, stored 1 then stored 0
let disturb_v = one_low_max * (one_low_max gt 0) + 0
print disturb_v
let disturb_v = zero_low_max * (zero_low_max gt 0) + 0
print disturb_v
let flips = (one_q_end lt one_qb_end) + (zero_q_end gt zero_qb_end)
print flips
* split of the right sign: BL above BLB for a stored 1
let split_mv = 1000 * (one_bl - one_blb)
print split_mv
let split_mv = 1000 * (zero_blb - zero_bl)
print split_mv
let energy_fj = one_energy * 1e15
print energy_fj
let energy_fj = zero_energy * 1e15
print energy_fj
.endc
.end
