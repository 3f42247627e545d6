# Refused parameter cases

# Each case is: label, family, parameters, and the words its message must hold.
set good_row {name case_row device nfet_01v8 w 1 l 0.5 devices {{name a drain x gate g source s fingers 2}}}
set good_mirror {name case_mirror device nfet_01v8 w 1 l 0.5 fingers 4 ratios 3}
set good_ring {name case_ring kind p width 4 height 4}
set good_pair {name case_pair device nfet_01v8_lvt w 1 l 0.5 fingers 4}
set good_caps {name case_caps w 2 l 2 units1 2 units2 1}

set refusals [list \
    row_missing_key      row    [dict remove $good_row l]                      {missing parameter l} \
    row_unknown_key      row    [dict replace $good_row colour red]            {unknown parameter colour} \
    row_text_width       row    [dict replace $good_row w wide]                {parameter w} \
    row_negative_length  row    [dict replace $good_row l -0.5]                {parameter l} \
    row_narrow_width     row    [dict replace $good_row w 0.415]               {parameter w} \
    row_short_length     row    [dict replace $good_row l 0.145]               {parameter l} \
    row_half_finger      row    [dict replace $good_row devices {{name a drain x gate g source s fingers 2.5}}] {a fingers} \
    row_zero_fingers     row    [dict replace $good_row devices {{name a drain x gate g source s fingers 0}}] {a fingers} \
    row_wrong_kit        row    [dict replace $good_row device nokit_fet]      {parameter device} \
    row_unshared         row    [dict replace $good_row devices {{name a drain x gate g source s fingers 1} {name b drain y gate g source t fingers 1}}] {parameter order} \
    row_body_net         row    [dict replace $good_row devices {{name a drain x gate g source body fingers 2}}] {parameter devices} \
    row_nan_width        row    [dict replace $good_row w NaN]                 {parameter w} \
    row_inf_length       row    [dict replace $good_row l Inf]                 {parameter l} \
    row_minus_inf_width  row    [dict replace $good_row w -Inf]                {parameter w} \
    row_hex_length       row    [dict replace $good_row l 0x10]                {parameter l} \
    row_binary_width     row    [dict replace $good_row w 0b11]                {parameter w} \
    row_long_length      row    [dict replace $good_row l 10000.005]           {parameter l} \
    row_hex_fingers      row    [dict replace $good_row devices {{name a drain x gate g source s fingers 0x2}}] {a fingers} \
    row_nan_fingers      row    [dict replace $good_row devices {{name a drain x gate g source s fingers NaN}}] {a fingers} \
    row_many_fingers     row    [dict replace $good_row devices {{name a drain x gate g source s fingers 10001}}] {a fingers} \
    mirror_missing_key   mirror [dict remove $good_mirror ratios]              {missing parameter ratios} \
    mirror_unknown_key   mirror [dict replace $good_mirror cascode 1]          {unknown parameter cascode} \
    mirror_text_length   mirror [dict replace $good_mirror l long]             {mirror: parameter l} \
    mirror_negative_width mirror [dict replace $good_mirror w -1]              {mirror: parameter w} \
    mirror_short_length  mirror [dict replace $good_mirror l 0.1]              {mirror: parameter l} \
    mirror_half_finger   mirror [dict replace $good_mirror fingers 3.5]        {parameter fingers} \
    mirror_odd_fingers   mirror [dict replace $good_mirror fingers 3]          {parameter fingers} \
    mirror_no_centroid   mirror [dict replace $good_mirror fingers 2]          {parameter fingers} \
    mirror_k_half        mirror [dict replace $good_mirror ratios 0.5]         {parameter ratios} \
    mirror_k_zero        mirror [dict replace $good_mirror ratios {3 0}]       {parameter ratios} \
    mirror_k_fraction    mirror [dict replace $good_mirror ratios 2.5]         {parameter ratios} \
    mirror_nan_k         mirror [dict replace $good_mirror ratios NaN]         {parameter ratios} \
    mirror_inf_k         mirror [dict replace $good_mirror ratios Inf]         {parameter ratios} \
    mirror_minus_inf_k   mirror [dict replace $good_mirror ratios -Inf]        {parameter ratios} \
    mirror_hex_k         mirror [dict replace $good_mirror ratios 0x3]         {parameter ratios} \
    mirror_inf_fingers   mirror [dict replace $good_mirror fingers Inf]        {parameter fingers} \
    mirror_hex_width     mirror [dict replace $good_mirror w 0x1]              {mirror: parameter w} \
    pair_missing_key     pair   [dict remove $good_pair fingers]               {missing parameter fingers} \
    pair_unknown_key     pair   [dict replace $good_pair body vss]             {unknown parameter body} \
    pair_text_width      pair   [dict replace $good_pair w wide]               {pair: parameter w} \
    pair_short_length    pair   [dict replace $good_pair l 0.145]              {pair: parameter l} \
    pair_wrong_kit       pair   [dict replace $good_pair device nokit_fet]     {pair: parameter device} \
    pair_odd_fingers     pair   [dict replace $good_pair fingers 5]            {parameter fingers} \
    pair_six_fingers     pair   [dict replace $good_pair fingers 6]            {parameter fingers} \
    pair_zero_fingers    pair   [dict replace $good_pair fingers 0]            {parameter fingers} \
    pair_nan_fingers     pair   [dict replace $good_pair fingers NaN]          {parameter fingers} \
    pair_hex_fingers     pair   [dict replace $good_pair fingers 0x4]          {parameter fingers} \
    pair_unequal_halves  pair   [dict replace $good_pair fingers {4 8}]        {parameter fingers} \
    pair_unequal_reversed pair  [dict replace $good_pair fingers {8 4}]        {parameter fingers} \
    pair_three_counts    pair   [dict replace $good_pair fingers {4 4 4}]      {parameter fingers} \
    caps_missing_key     caps   [dict remove $good_caps units2]                {missing parameter units2} \
    caps_unknown_key     caps   [dict replace $good_caps columns 3]            {unknown parameter columns} \
    caps_text_width      caps   [dict replace $good_caps w wide]               {caps: parameter w} \
    caps_narrow_plate    caps   [dict replace $good_caps w 1.995]              {caps: parameter w} \
    caps_short_plate     caps   [dict replace $good_caps l 1.995]              {caps: parameter l} \
    caps_wide_plate      caps   [dict replace $good_caps w 30.005]             {caps: parameter w} \
    caps_off_grid        caps   [dict replace $good_caps l 2.001]              {caps: parameter l} \
    caps_zero_units1     caps   [dict replace $good_caps units1 0]             {parameter units1} \
    caps_zero_units2     caps   [dict replace $good_caps units2 0]             {parameter units2} \
    caps_half_unit       caps   [dict replace $good_caps units1 2.5]           {parameter units1} \
    caps_nan_units       caps   [dict replace $good_caps units2 NaN]           {parameter units2} \
    caps_hex_units       caps   [dict replace $good_caps units1 0x2]           {parameter units1} \
    caps_both_odd        caps   [dict replace $good_caps units1 3]             {parameter units2} \
    caps_both_odd_reversed caps [dict replace $good_caps units1 1 units2 3]    {parameter units2} \
    caps_bus_side        caps   [dict replace $good_caps buses {left up}]      {caps: parameter buses} \
    caps_bus_count       caps   [dict replace $good_caps buses left]           {caps: parameter buses} \
    caps_bus_garbled     caps   [dict replace $good_caps buses "\{left right"] {caps: parameter buses} \
    caps_negative_stubs  caps   [dict replace $good_caps buses {left left} stubs -1] {caps: parameter stubs} \
    caps_text_stubs      caps   [dict replace $good_caps stubs four]           {caps: parameter stubs} \
    ring_missing_key     ring   [dict remove $good_ring height]                {missing parameter height} \
    ring_unknown_key     ring   [dict replace $good_ring layer m1]             {unknown parameter layer} \
    ring_text_width      ring   [dict replace $good_ring width wide]           {parameter width} \
    ring_negative_height ring   [dict replace $good_ring height -4]            {parameter height} \
    ring_small_box       ring   [dict replace $good_ring width 0.5]            {parameter width} \
    ring_wrong_kind      ring   [dict replace $good_ring kind q]               {parameter kind} \
    ring_nan_width       ring   [dict replace $good_ring width NaN]            {parameter width} \
    ring_inf_height      ring   [dict replace $good_ring height Inf]           {parameter height} \
    ring_hex_height      ring   [dict replace $good_ring height 0x10]          {parameter height} \
    row_kit_name         row    [dict replace $good_row name sky130_fd_pr__nfet_01v8] {row: parameter name} \
    mirror_kit_name      mirror [dict replace $good_mirror name sky130_fd_pr__pfet_01v8] {mirror: parameter name} \
    pair_kit_name        pair   [dict replace $good_pair name sky130_fd_pr__nfet_01v8_lvt] {pair: parameter name} \
    caps_kit_name        caps   [dict replace $good_caps name sky130_fd_pr__cap_mim_m3_1] {caps: parameter name} \
    ring_kit_name        ring   [dict replace $good_ring name sky130_fd_sc_hd__tapvpwrvgnd_1] {ring: parameter name} \
    pair_kit_name_upper  pair   [dict replace $good_pair name SKY130_FD_PR__NFET_01V8_LVT] {pair: parameter name} \
    caps_kit_prefix_only caps   [dict replace $good_caps name sky130_]         {caps: parameter name} \
]

# Cases that must build
set controls [list \
    row_control    row    $good_row \
    mirror_control mirror $good_mirror \
    ring_control   ring   $good_ring \
    pair_control   pair   $good_pair \
    pair_halves    pair   [dict replace $good_pair fingers {8 8}] \
    ring_longest   ring   [dict replace $good_ring width 10000] \
    caps_control   caps   $good_caps \
    caps_largest   caps   [dict replace $good_caps w 30 l 30 units1 1 units2 2] \
    caps_facing    caps   [dict replace $good_caps buses {left left} stubs 1] \
    pair_prefix_inside pair [dict replace $good_pair name my_sky130_pair] \
    pair_prefix_no_underscore pair [dict replace $good_pair name sky130pair] \
]
