{% import "array.j2" as common with context -%}
array_hold: {{ array }} holds the checkerboard for {{ "%g" | format(hold_us) }} us with every WL off, the bitlines precharged to VDD, IN low and the reset on
{{ common.setup() }}

{{ common.array_and_drivers() }}

.control
save v(vdd){% for row in range(rows) %}{% for column in range(columns) %} {{ common.node(row, column, "q") }} {{ common.node(row, column, "qb") }}{% endfor %}{% endfor %}

tran 10n {{ "%g" | format(run_ns) }}n 0 200n
let rail = v(vdd)[0]

* every storage node's move from the rail that it was written to, high node then low node of each cell
{% for row in range(rows) %}{% for column in range(columns) %}{% set high, low = ("q", "qb") if plan.state[(row, column)] else ("qb", "q") %}meas tran high_{{ row }}_{{ column }} min {{ common.node(row, column, high) }} from=0 to={{ "%g" | format(hold_us) }}u
meas tran low_{{ row }}_{{ column }} max {{ common.node(row, column, low) }} from=0 to={{ "%g" | format(hold_us) }}u
let move_mv = 1000 * (rail - high_{{ row }}_{{ column }})
let move_mv = move_mv * (move_mv gt 0) + 0
print move_mv
let move_mv = 1000 * low_{{ row }}_{{ column }}
let move_mv = move_mv * (move_mv gt 0) + 0
print move_mv
{% endfor %}{% endfor %}
.endc
.end
