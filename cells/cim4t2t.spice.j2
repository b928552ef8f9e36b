* cim4t2t: loadless 4T+2T bitcell with the 2T multiplier on QB
.subckt cim4t2t WL BL BLB IN PL VDD VSS
* storage: cross-coupled drivers, pmos access gated by WL (active low)
xmn1 Q QB VSS VSS sg13_lv_nmos w={{ um(mn1.w) }} l={{ um(mn1.l) }}
xmn2 QB Q VSS VSS sg13_lv_nmos w={{ um(mn2.w) }} l={{ um(mn2.l) }}
{% set access_well = "VNW" if nwell_bias else "VDD" -%}
{% if access_fingers > 1 -%}
* access devices split into the fingers that the layout draws, for the options study
{% for finger in range(access_fingers) -%}
xmp1_{{ finger }} Q WL BL {{ access_well }} sg13_lv_pmos w={{ um(mp1.w / access_fingers) }} l={{ um(mp1.l) }}
xmp2_{{ finger }} QB WL BLB {{ access_well }} sg13_lv_pmos w={{ um(mp2.w / access_fingers) }} l={{ um(mp2.l) }}
{% endfor -%}
{% else -%}
xmp1 Q WL BL {{ access_well }} sg13_lv_pmos w={{ um(mp1.w) }} l={{ um(mp1.l) }}
xmp2 QB WL BLB {{ access_well }} sg13_lv_pmos w={{ um(mp2.w) }} l={{ um(mp2.l) }}
{% endif -%}
{% if nwell_bias -%}
* the access nwell sits {{ nwell_bias }} V below VDD from a source inside the cell, which no drawn cell has.
* This study netlist is never signed off.
vnw VDD VNW {{ nwell_bias }}
{% endif -%}
* multiplier: PL = IN when QB is low, cleared when QB is high
xmpm PL QB IN VDD sg13_lv_pmos w={{ um(mpm.w) }} l={{ um(mpm.l) }}
xmnm PL QB VSS VSS sg13_lv_nmos w={{ um(mnm.w) }} l={{ um(mnm.l) }}
.ends cim4t2t
