{% import "array.j2" as common with context -%}
array_rw: {{ array }} rows {{ plan.writes | map(attribute=0) | join(" and ") }} written with the inverse of the checkerboard and read at VWLR = VDD - {{ read_offset }} V, storage nodes of the probed cells
{{ common.setup() }}

{{ common.array_and_drivers() }}

.control
save v(vdd){% for row, wl_on, release, end in plan.writes %} v(wl_{{ row }}){% endfor %}{% for row, column in plan.cells %} v(bl_{{ column }}) v(blb_{{ column }}) {{ common.node(row, column, "q") }} {{ common.node(row, column, "qb") }}{% endfor %}

tran 0.1n {{ "%g" | format(run_ns) }}n 0 0.5n
let rail = v(vdd)[0]
{% for row, wl_on, release, end in plan.writes %}
* write of row {{ row }}: WL at 50 %, then the last crossing of each probed cell into its new state
let wl_level_{{ row }} = v(wl_{{ row }}) / rail
meas tran t_wl_{{ row }} when wl_level_{{ row }}=0.5 fall=1 from={{ "%g" | format(wl_on) }}n to={{ "%g" | format(end) }}n
{% for cell_row, column in plan.cells if cell_row == row %}{% set name = "%d_%d" % (row, column) %}let diff_{{ name }} = {{ common.node(row, column, "q") }} - {{ common.node(row, column, "qb") }}
meas tran end_{{ name }} find diff_{{ name }} at={{ "%g" | format(end) }}n
* a cell left in its old state takes the window's length
if end_{{ name }} {{ "gt" if plan.expected[(row, column)] else "lt" }} 0
meas tran t_{{ name }} when diff_{{ name }}=0 {{ "rise" if plan.expected[(row, column)] else "fall" }}=last from={{ "%g" | format(wl_on) }}n to={{ "%g" | format(end) }}n
else
let t_{{ name }} = {{ "%g" | format(end) }}e-9
end
{% endfor %}
* WL below VDD when the written row's drivers let go and the precharge starts
meas tran wl_release_{{ row }} find v(wl_{{ row }}) at={{ "%g" | format(release) }}n
let wl_release_mv = 1000 * (rail - wl_release_{{ row }})
print wl_release_mv
{% endfor %}
{% for row, start, sense, end in plan.reads %}
* read of row {{ row }}: WL above VWLR at the sense time, then each probed cell's low-node rise, its state at the
* end and the split at the sense time
meas tran wl_sense_{{ row }} find v(wl_{{ row }}) at={{ "%g" | format(sense) }}n
let wl_read_mv = 1000 * (wl_sense_{{ row }} - (rail - {{ read_offset }}))
print wl_read_mv
{% for cell_row, column in plan.cells if cell_row == row %}{% set name = "%d_%d" % (row, column) %}{% set one = plan.expected[(row, column)] %}meas tran low_{{ name }} max {{ common.node(row, column, "qb" if one else "q") }} from={{ "%g" | format(start) }}n to={{ "%g" | format(end) }}n
meas tran q_end_{{ name }} find {{ common.node(row, column, "q") }} at={{ "%g" | format(end) }}n
meas tran qb_end_{{ name }} find {{ common.node(row, column, "qb") }} at={{ "%g" | format(end) }}n
meas tran bl_{{ name }} find v(bl_{{ column }}) at={{ "%g" | format(sense) }}n
meas tran blb_{{ name }} find v(blb_{{ column }}) at={{ "%g" | format(sense) }}n
{% endfor %}{% endfor %}

* each probed cell: write delay, read disturb, flip and read split of the right sign
{% for row, column in plan.cells %}{% set name = "%d_%d" % (row, column) %}{% set one = plan.expected[(row, column)] %}let delay_ns = (t_{{ name }} - t_wl_{{ row }}) * 1e9
print delay_ns
let disturb_v = low_{{ name }} * (low_{{ name }} gt 0) + 0
print disturb_v
let flips = {{ "(q_end_%s lt qb_end_%s)" % (name, name) if one else "(q_end_%s gt qb_end_%s)" % (name, name) }}
print flips
let split_mv = 1000 * ({{ "bl_%s - blb_%s" % (name, name) if one else "blb_%s - bl_%s" % (name, name) }})
print split_mv
{% endfor %}
.endc
.end
