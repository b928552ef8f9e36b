{% import "common.j2" as common with context -%}
write: {{ cell }} written to 1 and to 0 from the opposite state with a full-swing WL and driven bitlines with the column load
{{ common.setup() }}

vsup_w1 sup_w1 0 {vdd}
vsup_w0 sup_w0 0 {vdd}
* precharge off, driver on, WL pulse, WL off before the driver is released
vpch pch 0 pwl(0 0 1.0n 0 1.05n {vdd} 4.1n {vdd} 4.15n 0)
vdrive drive 0 pwl(0 0 1.1n 0 1.15n {vdd} 4.0n {vdd} 4.05n 0)
vwl wl_drive 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 3.5n 0 3.6n {vdd})
vin in 0 0
vprst prst 0 {vdd}
{{ common.line("wl", "wl_drive", "wl", loads.wl_line) }}

* writing 1 drives BLB low
x{{ cell }}_w1 wl bl_w1 blb_w1 in pl_w1 sup_w1 0 {{ cell }}
{{ common.bitline("bl_w1", "sup_w1", "pch", "0") }}
{{ common.bitline("blb_w1", "sup_w1", "pch", "drive") }}
{{ common.product_line("w1", "pl_w1", "prst", "sup_w1", "out_w1", "0", "0") }}

* writing 0 drives BL low
x{{ cell }}_w0 wl bl_w0 blb_w0 in pl_w0 sup_w0 0 {{ cell }}
{{ common.bitline("bl_w0", "sup_w0", "pch", "drive") }}
{{ common.bitline("blb_w0", "sup_w0", "pch", "0") }}
{{ common.product_line("w0", "pl_w0", "prst", "sup_w0", "out_w0", "0", "0") }}

.ic v(x{{ cell }}_w1.q)=0 v(x{{ cell }}_w1.qb)={vdd} v(x{{ cell }}_w0.q)={vdd} v(x{{ cell }}_w0.qb)=0

.control
save v(wl) v(sup_w1) i(vsup_w1) i(vsup_w0) v(x{{ cell }}_w1.q) v(x{{ cell }}_w1.qb) v(x{{ cell }}_w0.q) v(x{{ cell }}_w0.qb)
tran 10p 8n 0 20p
let rail = v(sup_w1)[0]
let wl_level = v(wl) / rail
let w1_diff = v(x{{ cell }}_w1.q) - v(x{{ cell }}_w1.qb)
let w0_diff = v(x{{ cell }}_w0.q) - v(x{{ cell }}_w0.qb)
meas tran t_wl when wl_level=0.5 fall=1
meas tran w1_end find w1_diff at=7.9n
meas tran w0_end find w0_diff at=7.9n
* the last crossing into the written state; a cell that ends in the old state is moved off zero so that its measure fails
let w1_written = w1_diff + 10 * (w1_end le 0)
let w0_written = w0_diff - 10 * (w0_end ge 0)
meas tran t_w1 when w1_written=0 rise=last
meas tran t_w0 when w0_written=0 fall=last
let w1_power = rail * -i(vsup_w1)
let w0_power = rail * -i(vsup_w0)
meas tran w1_energy integ w1_power from=1.0n to=7.9n
meas tran w0_energy integ w0_power from=1.0n to=7.9n

* writing 1, then writing 0
let delay_ns = (t_w1 - t_wl) * 1e9
print delay_ns
let delay_ns = (t_w0 - t_wl) * 1e9
print delay_ns
let energy_fj = w1_energy * 1e15
print energy_fj
let energy_fj = w0_energy * 1e15
print energy_fj
.endc
.end
