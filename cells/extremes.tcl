# Generator extremes

# Cells at the edges of what the row, the mirror and the pair draw: the
# kit's shortest gates (staggered gate contacts), the narrowest fingers,
# low-threshold devices, a cascode, several outputs, an external gate, a
# pair at the smallest finger, a pfet pair with three units of each half in
# a row, MiM arrays of the kit's smallest and longest plates, one of them
# with spare places and one whose first capacitor holds the centre alone, and
# a MiM array with both top-plate buses and every port stub on its left.
# They are signed off with the showcase cells so a change to
# the generators is drawn at its limits too.
set extremes {
    extreme_row_min     {row {name extreme_row_min device nfet_01v8 w 0.42 l 0.15 devices {{name a drain x gate g1 source s fingers 2} {name b drain y gate g2 source s fingers 2} {name c drain x gate g3 source s fingers 1}} order {a a b b c}}}
    extreme_row_l19     {row {name extreme_row_l19 device nfet_01v8 w 0.5 l 0.19 devices {{name a drain x gate g source s fingers 4}}}}
    extreme_row_plvt    {row {name extreme_row_plvt device pfet_01v8_lvt w 0.42 l 0.35 devices {{name a drain x gate g source s fingers 2} {name b drain g gate g source s fingers 2}}}}
    extreme_row_cascode {row {name extreme_row_cascode device pfet_01v8 w 1 l 0.5 devices {{name top drain mid gate bias source vdd fingers 2} {name bottom drain out gate casc source mid fingers 2}} order {top top bottom bottom}}}
    extreme_mirror_gate {mirror {name extreme_mirror_gate device nfet_01v8_lvt w 0.5 l 0.15 fingers 4 ratios {1 2} gate 1}}
    extreme_mirror_two  {mirror {name extreme_mirror_two device pfet_01v8 w 1 l 0.5 fingers 4 ratios {2 2}}}
    extreme_pair_min    {pair {name extreme_pair_min device nfet_01v8 w 0.42 l 0.15 fingers 4}}
    extreme_pair_p      {pair {name extreme_pair_p device pfet_01v8_lvt w 1 l 0.35 fingers 12}}
    extreme_caps_min    {caps {name extreme_caps_min w 2 l 2 units1 2 units2 1}}
    extreme_caps_spare  {caps {name extreme_caps_spare w 2 l 30 units1 8 units2 2}}
    extreme_caps_wide   {caps {name extreme_caps_wide w 30 l 2 units1 1 units2 4}}
    extreme_caps_facing {caps {name extreme_caps_facing w 3 l 3 units1 6 units2 3 buses {left left} stubs 2}}
}
