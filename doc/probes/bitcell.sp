.subckt cim4t2t q qb bl blb wl in pl vdd vss
xmn1 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u
xmn2 qb q vss vss sg13_lv_nmos w=0.15u l=0.13u
xmp1 q wl bl vdd sg13_lv_pmos w=3.0u l=0.13u
xmp2 qb wl blb vdd sg13_lv_pmos w=3.0u l=0.13u
xmpm pl qb in vdd sg13_lv_pmos w=0.3u l=0.13u
xmnm pl qb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends cim4t2t

.subckt product_line pl prst vdd vss
xmnr pl prst vss vss sg13_lv_nmos w=0.3u l=0.13u
ctrack pl vss 4f
xinv out pl vdd vss sg13g2_inv_1
cout out vss 5f
.ends product_line
