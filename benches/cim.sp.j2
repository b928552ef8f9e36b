{% import "common.j2" as common with context -%}
cim: {{ cell }} products of the four IN/W cases through the reset and the restorer into 5 fF, with the product-track load and the victim case
{{ common.setup() }}

vsup_a sup_a 0 {vdd}
vsup_b sup_b 0 {vdd}
vsup_c sup_c 0 {vdd}
vsup_d sup_d 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
* reset until 1 ns, evaluate, reset again from 4 ns
vprst prst 0 pwl(0 {vdd} 1.0n {vdd} 1.05n 0 4.0n 0 4.05n {vdd})
vin_a in_drive_a 0 pwl(0 0 1.5n 0 1.6n {vdd} 3.0n {vdd} 3.1n 0)
vin_b in_drive_b 0 pwl(0 0 1.5n 0 1.6n {vdd} 3.0n {vdd} 3.1n 0)
vin_low in_low 0 0
* the victim's neighbouring tracks rise with IN and fall with the reset
vaggressor aggressor 0 pwl(0 0 1.5n 0 1.6n {vdd} 4.0n {vdd} 4.1n 0)

* a: W = 1, IN pulsed
x{{ cell }}_a vdd bl bl in_a_pin pl_a sup_a 0 {{ cell }}
{{ common.line("in_a", "in_drive_a", "in_a", loads.in_line) }}
vpin_a in_a in_a_pin 0
{{ common.product_line("a", "pl_a", "prst", "sup_a", "out_a", "0", "0") }}

* b: W = 0, IN pulsed
x{{ cell }}_b vdd bl bl in_b_pin pl_b sup_b 0 {{ cell }}
{{ common.line("in_b", "in_drive_b", "in_b", loads.in_line) }}
vpin_b in_b in_b_pin 0
{{ common.product_line("b", "pl_b", "prst", "sup_b", "out_b", "0", "0") }}

* c: W = 1, IN low, between two rising neighbours
x{{ cell }}_c vdd bl bl in_c pl_c sup_c 0 {{ cell }}
{{ common.line("in_c", "in_low", "in_c", loads.in_line) }}
{{ common.product_line("c", "pl_c", "prst", "sup_c", "out_c", "aggressor", "aggressor", loads.victim_track) }}

* d: W = 0, IN low
x{{ cell }}_d vdd bl bl in_d pl_d sup_d 0 {{ cell }}
{{ common.line("in_d", "in_low", "in_d", loads.in_line) }}
{{ common.product_line("d", "pl_d", "prst", "sup_d", "out_d", "0", "0") }}

vdd vdd 0 {vdd}
.ic v(x{{ cell }}_a.q)={vdd} v(x{{ cell }}_a.qb)=0 v(x{{ cell }}_b.q)=0 v(x{{ cell }}_b.qb)={vdd}
.ic v(x{{ cell }}_c.q)={vdd} v(x{{ cell }}_c.qb)=0 v(x{{ cell }}_d.q)=0 v(x{{ cell }}_d.qb)={vdd}

{% set sample_ns = 2.9 -%}
.control
save v(vdd) v(in_a) v(in_b) i(vsup_a) i(vsup_b) v(out_a) v(out_b) v(out_c) v(out_d) v(pl_c) i(vpin_a) i(vpin_b)
tran 5p 6n 0 10p
let rail = v(vdd)[0]
let in_level = v(in_a) / rail
let out_level = v(out_a) / rail
meas tran t_in when in_level=0.5 rise=1
* output high when IN starts to rise, and its first fall after that; otherwise the measure fails
meas tran out_start find out_level at=1.5n
let out_checked = out_level - 10 * (out_start lt 0.9)
meas tran out_least min out_checked from=1.5n to={{ sample_ns }}n
meas tran out_a_eval find v(out_a) at={{ sample_ns }}n
meas tran out_b_eval find v(out_b) at={{ sample_ns }}n
meas tran out_c_eval find v(out_c) at={{ sample_ns }}n
meas tran out_d_eval find v(out_d) at={{ sample_ns }}n
meas tran victim_v max v(pl_c) from=1.0n to=3.0n
* charge into the cell's IN pin is drawn at VDD, as from a CMOS driver; the rest of the row's line is not counted
let a_in_current = i(vpin_a) * (i(vpin_a) gt 0)
let b_in_current = i(vpin_b) * (i(vpin_b) gt 0)
let a_power = rail * (a_in_current - i(vsup_a))
let b_power = rail * (b_in_current - i(vsup_b))
meas tran a_energy integ a_power from=0.9n to=5.9n
meas tran b_energy integ b_power from=0.9n to=5.9n

* an output that is still high when IN falls prints the evaluation's length, a lower bound of its delay
if out_least lt 0.5
  meas tran t_out when out_checked=0.5 fall=1 td=1.5n
  let delay_ps = (t_out - t_in) * 1e12
else
  let delay_ps = ({{ sample_ns }}e-9 - t_in) * 1e12
end
print delay_ps
* restored output of each case against its rail at the end of the evaluation
let level_errors = (out_a_eval gt 0.1 * rail) + (out_b_eval lt 0.9 * rail) + (out_c_eval lt 0.9 * rail) + (out_d_eval lt 0.9 * rail)
print level_errors
* one evaluation is a rise and a fall of IN; W = 1, then W = 0
let energy_fj = a_energy * 1e15 / 2
print energy_fj
let energy_fj = b_energy * 1e15 / 2
print energy_fj
.endc
.end
