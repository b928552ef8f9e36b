{% import "array.j2" as common with context -%}
array_pattern: {{ array }} written with the checkerboard, then {{ plan.writes | length }} write-then-read cycles and a last read, read at its pins only
{{ common.setup() }}

{{ common.array_and_drivers() }}

.control
save{% for column in range(columns) %} v(bl_{{ column }}) v(blb_{{ column }}){% endfor %}

tran 0.1n {{ "%g" | format(run_ns) }}n 0 1n
{% for column in range(columns) %}let split_{{ column }} = v(bl_{{ column }}) - v(blb_{{ column }})
{% endfor %}
* the state before cycle 0, each cycle's write, and BL minus BLB of the row read at its sense time
{% for row in range(rows) %}echo initial {{ row }} {{ plan.initial[row] }} {{ ">" if loop.first else ">>" }} pattern.txt
{% endfor %}
{% for cycle, row, bits in plan.writes %}echo write {{ cycle }} {{ row }} {{ bits }} >> pattern.txt
{% endfor %}
{% for cycle, row, release, sense in plan.reads %}{% for column in range(columns) %}meas tran split_{{ cycle }}_{{ column }} find split_{{ column }} at={{ "%g" | format(sense) }}n
echo read {{ cycle }} {{ row }} {{ column }} $&split_{{ cycle }}_{{ column }} >> pattern.txt
{% endfor %}{% endfor %}
* what the precharge has left between BL and BLB when it is released for each read
{% for cycle, row, release, sense in plan.reads %}{% for column in range(columns) %}meas tran residue_{{ cycle }}_{{ column }} find split_{{ column }} at={{ "%g" | format(release) }}n
let residue_mv = 1000 * abs(residue_{{ cycle }}_{{ column }})
print residue_mv
{% endfor %}{% endfor %}
.endc
.end
