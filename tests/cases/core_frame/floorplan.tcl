# Core frame case: floorplan

set floorplan {
    cell core_frame
    rows {
        {{xn standin_n N}}
        {{xcore irnmc_core N}}
        {{xp standin_p N}}
    }
}
