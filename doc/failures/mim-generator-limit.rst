MIM generator limits and top-plate contacts
===========================================

The kit's cap_mim_m3_1 generator clamps w and l to 30 um by default, so an 89.5 um unit came out as a 30 um square with only a warning in the log. The layout script raises wmax and lmax, because neither rule deck limits the size. A via4 placed on the top plate also failed Magic's DRC, since it stacks on the capacitor's own contact. The top plate now reaches its metal5 line through a metal4 tab in the gap above each unit.
