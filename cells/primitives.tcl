# Showcase cells

set primitives {
    mirror_small  {mirror {name mirror_small  device nfet_01v8 w 1   l 0.5 fingers 4 ratios 3}}
    mirror_medium {mirror {name mirror_medium device pfet_01v8 w 2.5 l 1   fingers 4 ratios 3}}
    mirror_large  {mirror {name mirror_large  device nfet_01v8 w 4   l 2   fingers 4 ratios 3}}
    pair_small    {pair {name pair_small  device nfet_01v8_lvt w 2 l 0.5 fingers 4}}
    pair_medium   {pair {name pair_medium device nfet_01v8_lvt w 4 l 0.5 fingers 4}}
    pair_large    {pair {name pair_large  device nfet_01v8_lvt w 4 l 1   fingers 8}}
    row_small     {row {name row_small device nfet_01v8 w 1 l 0.5 devices {
        {name f1 drain d gate in1 source out1 fingers 2}
        {name f2 drain d gate in2 source out2 fingers 2}} order {f1 f2 f2 f1}}}
    row_medium    {row {name row_medium device pfet_01v8 w 2 l 1 devices {
        {name src drain mid gate vb source vs fingers 4}
        {name cas drain out gate vc source mid fingers 4}}}}
    row_large     {row {name row_large device pfet_01v8 w 4 l 1 devices {
        {name c1 drain o1 gate vc source x fingers 2}
        {name t drain x gate vb source vs fingers 4}
        {name c2 drain o2 gate vc source x fingers 2}}}}
    caps_small    {caps {name caps_small  w 3    l 4    units1 4  units2 1}}
    caps_medium   {caps {name caps_medium w 5    l 5    units1 12 units2 4}}
    caps_large    {caps {name caps_large  w 6.76 l 6.76 units1 53 units2 10}}
    ring_p_small  {ring {name ring_p_small  kind p width 4  height 4}}
    ring_p_medium {ring {name ring_p_medium kind p width 10 height 10}}
    ring_p_large  {ring {name ring_p_large  kind p width 40 height 40}}
    ring_n_small  {ring {name ring_n_small  kind n width 4  height 4}}
    ring_n_medium {ring {name ring_n_medium kind n width 10 height 10}}
    ring_n_large  {ring {name ring_n_large  kind n width 40 height 40}}
}
