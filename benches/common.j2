{% macro setup() -%}
.lib {{ models }} {{ section }}
.include {{ stdcells }}
.include {{ cell_netlist }}
{% if temp is not none %}.temp {{ temp }}
{% endif %}{% if seed %}.option seed={{ seed }}
{% endif %}.param vdd={{ vdd }}
{%- endmacro %}

{# column load, precharge PMOS and write driver NMOS on one bitline #}
{% macro bitline(net, supply, precharge, drive) -%}
c{{ net }} {{ net }} 0 {{ loads.bitline.c_ff }}f
xmpc_{{ net }} {{ net }} {{ precharge }} {{ supply }} {{ supply }} sg13_lv_pmos w={{ mpc.w }}u l={{ mpc.l }}u
xmwd_{{ net }} {{ net }} {{ drive }} 0 0 sg13_lv_nmos w={{ driver_w }}u l=0.13u
{%- endmacro %}

{# the rest of a row's line, between its driver and the cell at the far end #}
{% macro line(name, source, cell_pin, table) -%}
r{{ name }} {{ source }} {{ cell_pin }} {{ table.r_ohm }}
c{{ name }} {{ cell_pin }} 0 {{ table.c_ff }}f
{%- endmacro %}

{# product track, reset MNR, the kit's inverter into 5 fF and the keeper MNK that holds a low product line
   against its neighbours' coupling; left and right stand for the neighbouring tracks, and the victim case
   takes the track whose neighbours hold the largest share of its capacitance #}
{% macro product_line(name, pl, prst, supply, out, left, right, track=none) -%}
{% set track = track or loads.product_track -%}
rtrack_{{ name }} {{ pl }} {{ name }}_strip {{ track.r_ohm }}
ctrack_{{ name }} {{ pl }} 0 {{ track.c_ground_ff / 2 }}f
ctrack_{{ name }}_strip {{ name }}_strip 0 {{ track.c_ground_ff / 2 }}f
cleft_{{ name }} {{ pl }} {{ left }} {{ track.c_neighbour_ff }}f
cright_{{ name }} {{ pl }} {{ right }} {{ track.c_neighbour_ff }}f
xmnr_{{ name }} {{ name }}_strip {{ prst }} 0 0 sg13_lv_nmos w={{ mnr.w }}u l={{ mnr.l }}u
xinv_{{ name }} {{ out }} {{ name }}_strip {{ supply }} 0 {{ restorer }}
xmnk_{{ name }} {{ name }}_strip {{ out }} 0 0 sg13_lv_nmos w={{ mnk.w }}u l={{ mnk.l }}u
cload_{{ name }} {{ out }} 0 5f
{%- endmacro %}

{# magnitude in mV, not below zero #}
{% macro clip(name, expression) -%}
let {{ name }} = 1000 * ({{ expression }})
let {{ name }} = {{ name }} * ({{ name }} gt 0) + 0
{%- endmacro %}
