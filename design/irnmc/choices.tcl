# IRNMC design choices

# Load, and the loop's first unity crossing wanted at tt
set load 20e-12
set crossing 3.6e6

# Recycling ratio, and the factors on the formula values of Cm1 and Cm2
set k 3
set factor_cm1 1.85
set factor_cm2 0.6

# Branch currents (A). The reference flows into ibias, and every other
# current is a whole multiple of the branch that mirrors it.
set currents {
    reference 5e-6
    tail      10e-6
    second    5e-6
    pbias     20e-6
    pcas      5e-6
    ncas      20e-6
    output    200e-6
}

# Device of each role: type, channel length and finger width (um), and gm/Id
# (1/V) at tt, 27 C. The output device takes its gm/Id from the crossing.
# Low-threshold inputs and mirrors keep the common-mode window open at 1.62 V,
# -40 C, and the cascodes and their bias diodes are low-threshold too, so they
# track the mirrors over the corners. Low-threshold sinks carry about a quarter
# of the flicker noise of nfet_01v8.
set roles {
    input         {device nfet_01v8_lvt l 2   w 5 gm_id 22}
    recycle       {device pfet_01v8_lvt l 2   w 2 gm_id 10}
    cascode_p     {device pfet_01v8_lvt l 1   w 12 gm_id 14}
    sink          {device nfet_01v8_lvt l 2   w 2 gm_id 16}
    cascode_n     {device nfet_01v8_lvt l 0.5 w 2 gm_id 16}
    bias_n        {device nfet_01v8     l 2   w 1 gm_id 13}
    bias_p        {device pfet_01v8     l 1   w 16 gm_id 12}
    pcas          {device pfet_01v8_lvt l 2   w 1 gm_id 3.5}
    ncas          {device nfet_01v8_lvt l 2   w 0.5 gm_id 5.5}
    second_in     {device nfet_01v8_lvt l 1   w 2 gm_id 15.5}
    second_mirror {device pfet_01v8     l 1   w 1 gm_id 9.5}
    output        {device nfet_01v8     l 0.5 w 16}
}

# MiM unit of the caps primitive (um), with both top-plate buses and every
# port stub facing the MOS cells on the left
set mim {w 7 l 7 buses {left left} stubs 4}

# Wiring allowance on each node of the loop model (F): the node's capacitance
# in the extracted role cells, read by benches/studies/irnmc_cells_rc.tcl, and
# 30 fF more on every inner node for the top-level wiring. Couplings to nets
# that the model doesn't hold count as capacitance to ground.
set wiring {
    diode  72e-15
    sink   46e-15
    first  265e-15
    mirror 41e-15
    second 277e-15
    out    362e-15
    cm1    476e-15
    cm2    70e-15
}

# Common mode of every bench, as a fraction of the supply
set bench_cm 0.5

# Step of the slew bench (V) and its centre as a fraction of the supply
set slew_step 0.5
set slew_cm 0.62

# MOS instances the layout may draw, dummies included
set ceiling 200
