{% import "array.j2" as common with context -%}
array_cim: {{ array }} products of {{ plan.evaluations | length }} IN vectors with the victim rows, checked against numpy, then {{ drift_pulses }} IN pulses for the QB drift
{{ common.setup() }}

{{ common.array_and_drivers() }}

.control
save v(vdd){% for row in range(rows) %} v(in_{{ row }}){% endfor %}{% for row in range(rows) %}{% for column in range(columns) %} v(pn_{{ row }}_{{ column }}) {{ common.node(row, column, "qb") }}{% endfor %}{% endfor %}

tran 0.1n {{ "%g" | format(run_ns) }}n 0 0.5n
let rail = v(vdd)[0]

* waveforms for the post script: IN pins, restored products and QB of every core cell
{% for row in range(rows) %}let vin_{{ row }} = v(in_{{ row }})
{% endfor %}{% for row in range(rows) %}{% for column in range(columns) %}let vpn_{{ row }}_{{ column }} = v(pn_{{ row }}_{{ column }})
let vqb_{{ row }}_{{ column }} = {{ common.node(row, column, "qb") }}
{% endfor %}{% endfor %}
set wr_singlescale
set wr_vecnames
wrdata cim_waves.txt{% for row in range(rows) %} vin_{{ row }}{% endfor %}{% for row in range(rows) %}{% for column in range(columns) %} vpn_{{ row }}_{{ column }} vqb_{{ row }}_{{ column }}{% endfor %}{% endfor %}

* the stored W, each evaluation's IN bits, IN start and sample time, and the drift window, in seconds
echo rail $&rail > cim.txt
{% for row in range(rows) %}echo stored {{ row }} {{ plan.stored[row] }} >> cim.txt
{% endfor %}{% for number, bits, rise, sample in plan.evaluations %}echo evaluation {{ number }} {{ bits }} {{ "%.6ge-9" | format(rise) }} {{ "%.6ge-9" | format(sample) }} >> cim.txt
{% endfor %}echo drift {{ "%.6ge-9" | format(plan.drift[0]) }} {{ "%.6ge-9" | format(plan.drift[1]) }} >> cim.txt
.endc
.end
