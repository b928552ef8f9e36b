* cim4t2t: loadless 4T+2T bitcell with the 2T multiplier on QB
.subckt cim4t2t WL BL BLB IN PL VDD VSS
* storage: cross-coupled drivers, pmos access gated by WL (active low)
xmn1 Q QB VSS VSS sg13_lv_nmos w={{ um(mn1.w) }} l={{ um(mn1.l) }}
xmn2 QB Q VSS VSS sg13_lv_nmos w={{ um(mn2.w) }} l={{ um(mn2.l) }}
xmp1 Q WL BL VDD sg13_lv_pmos w={{ um(mp1.w) }} l={{ um(mp1.l) }}
xmp2 QB WL BLB VDD sg13_lv_pmos w={{ um(mp2.w) }} l={{ um(mp2.l) }}
* multiplier: PL = IN when QB is low, cleared when QB is high
xmpm PL QB IN VDD sg13_lv_pmos w={{ um(mpm.w) }} l={{ um(mpm.l) }}
xmnm PL QB VSS VSS sg13_lv_nmos w={{ um(mnm.w) }} l={{ um(mnm.l) }}
.ends cim4t2t
