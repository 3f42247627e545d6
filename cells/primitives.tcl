# Showcase cells

set primitives {
    mirror_small  {mirror {name mirror_small  device nfet_01v8 w 1   l 0.5 fingers 4 ratios 3}}
    mirror_medium {mirror {name mirror_medium device pfet_01v8 w 2.5 l 1   fingers 4 ratios 3}}
    mirror_large  {mirror {name mirror_large  device nfet_01v8 w 4   l 2   fingers 4 ratios 3}}
    ring_p_small  {ring {name ring_p_small  kind p width 4  height 4}}
    ring_p_medium {ring {name ring_p_medium kind p width 10 height 10}}
    ring_p_large  {ring {name ring_p_large  kind p width 40 height 40}}
    ring_n_small  {ring {name ring_n_small  kind n width 4  height 4}}
    ring_n_medium {ring {name ring_n_medium kind n width 10 height 10}}
    ring_n_large  {ring {name ring_n_large  kind n width 40 height 40}}
}
