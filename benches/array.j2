{% macro setup() -%}
.lib {{ models }} {{ section }}
.include {{ stdcells }}
{% for path in includes %}.include {{ path }}
{% endfor %}{% if temp is not none %}.temp {{ temp }}
{% endif %}{% if seed %}.option seed={{ seed }}
{% endif %}.param vdd={{ vdd }}
.param vwlr={vdd-{{ read_offset }}}
.options klu
{%- endmacro %}

{% macro array_and_drivers() -%}
vdd vdd 0 {vdd}
xarray {{ ports }} {{ array }}

{% for line in periphery %}{{ line }}
{% endfor %}
* written state
{% for line in ic %}{{ line }}
{% endfor %}
{%- endmacro %}

{# an inner net of core cell (row, column) #}
{% macro node(row, column, name) %}v(xarray.x_{{ row }}_{{ column }}.{{ name }}){% endmacro %}
