# Arranged rows and their hand outlines

# Cell geometry as read_cell returns it, in nm
# Each short cell has its straps on the right, so its devices sit left of
# the middle of its outline.
set geometry {
    tall_n  {kind n outline {-500 -1000 2500 5000} extent {0 0 2000 4000}}
    short_n {kind n outline {-500 -1000 2000 2000} extent {0 0 1000 1000}}
    tall_p  {kind p outline {-600 -1200 2400 4800} extent {0 0 1800 3600}}
    short_p {kind p outline {-600 -1200 1900 1800} extent {0 0 800 600}}
    stub_n  {kind n outline {0 0 2000 2000} bbox {-800 0 2000 2000} extent {0 0 2000 2000}}
}

# Floorplans and the outlines worked out by hand
# In nmos_tall_left the devices span 500 to 4770 before centring (b starts
# at 3000 + 270), so the row moves by -2635; with b as the axis, by -4270.
# A bar between a and b puts the middle of their 0.27 um gap (3000 to 3270)
# on the axis. A cell beside the rows keeps n_n (0.27 um) from tall_n and p_n (0.13 um)
# from short_p, and its stubs' 0.8 um more.
set arrangements {
    nmos_tall_left {cell t rows {{{a tall_n N} {b short_n N}}}} {
        a {outline {-2635 0 365 6000}}
        b {outline {635 0 3135 3000}}
    }
    nmos_tall_right {cell t rows {{{b short_n N} {a tall_n N}}}} {
        b {outline {-2885 0 -385 3000}}
        a {outline {-115 0 2885 6000}}
    }
    nmos_pmos_tall_left {cell t rows {{{a tall_n N} {p short_p N}}}} {
        a {outline {-2515 0 485 6000}}
        p {outline {615 0 3115 3000}}
    }
    nmos_pmos_tall_right {cell t rows {{{p short_p N} {a tall_n N}}}} {
        p {outline {-2865 0 -365 3000}}
        a {outline {-235 0 2765 6000}}
    }
    rows_stacked {cell t rows {{{a tall_n N} {b short_n N}} {{c short_n N}} {{p tall_p N}} {{q short_p N}}}} {
        a {outline {-2635 0 365 6000}}
        b {outline {635 0 3135 3000}}
        c {outline {-1000 6270 1500 9270}}
        p {outline {-1500 9400 1500 15400}}
        q {outline {-1000 15400 1500 18400}}
    }
    nmos_over_pmos {cell t rows {{{p short_p N}} {{a tall_n N}}}} {
        p {outline {-1000 0 1500 3000}}
        a {outline {-1500 3130 1500 9130}}
    }
    flipped {cell t rows {{{b short_n FN}}}} {
        b {outline {-1500 0 1000 3000}}
    }
    bar_between {cell t rows {{{a tall_n N} | {b short_n N}}}} {
        a {outline {-3135 0 -135 6000}}
        b {outline {135 0 2635 3000}}
    }
    axis_on_second {cell t axis b rows {{{a tall_n N} {b short_n N}}}} {
        a {outline {-4270 0 -1270 6000}}
        b {outline {-1000 0 1500 3000}}
    }
    beside_right {cell t rows {{{a tall_n N}} {{p short_p N}}} beside {m short_n N right}} {
        a {outline {-1500 0 1500 6000}}
        p {outline {-1000 6130 1500 9130}}
        m {outline {1770 0 4270 3000}}
    }
    beside_stubs_right {cell t rows {{{a tall_n N}} {{p short_p N}}} beside {m stub_n N right}} {
        a {outline {-1500 0 1500 6000}}
        p {outline {-1000 6130 1500 9130}}
        m {outline {2570 0 4570 2000}}
    }
    beside_stubs_left {cell t rows {{{a tall_n N}} {{p short_p N}}} beside {m stub_n FN left}} {
        a {outline {-1500 0 1500 6000}}
        p {outline {-1000 6130 1500 9130}}
        m {outline {-4570 0 -2570 2000}}
    }
    framed {cell t frame 1 rows {{{a tall_n N} {b short_n N}} {{p tall_p N}}}} {
        a {outline {-2635 0 365 6000}}
        b {outline {635 0 3135 3000}}
        p {outline {-1500 6810 1500 12810}}
        frame {outline {-3315 -680 3815 12810} ring {-2905 -270 3405 6270} well {-3315 6810 3815 12810}}
    }
}

# Floorplans that must stop, with words the message must hold
# The last two put an NMOS row outside the frame's NMOS band. The frame then
# comes out over the PMOS row or short of the top NMOS row.
set refusals {
    orientation_unknown {cell t rows {{{a tall_n R90}}}} {a R90}
    instance_twice {cell t rows {{{a tall_n N} {a short_n N}}}} {a twice}
    row_empty {cell t rows {{{a tall_n N}} {}}} {{row 2} empty}
    framed_row_mixed {cell t frame 1 rows {{{a tall_n N} {p short_p N}}}} {{row 1} mixes}
    geometry_missing {cell t rows {{{a tall_n N} {x long_n N}}}} {long_n x}
    framed_pmos_below {cell t frame 1 rows {{{p short_p N}} {{a tall_n N}}}} {place:}
    framed_nmos_above {cell t frame 1 rows {{{a tall_n N}} {{p short_p N}} {{b short_n N}}}} {place:}
    axis_unplaced {cell t axis z rows {{{a tall_n N}}}} {z axis}
    bar_first {cell t rows {{| {a tall_n N} {b short_n N}}}} {{row 1} bar}
    bar_twice {cell t rows {{{a tall_n N} | {b short_n N} | {c short_n N}}}} {{row 1} bar}
    beside_framed {cell t frame 1 rows {{{a tall_n N}}} beside {m short_n N right}} {framed beside}
    beside_side_top {cell t rows {{{a tall_n N}}} beside {m short_n N top}} {top}
    beside_twice {cell t rows {{{a tall_n N}}} beside {a short_n N right}} {a twice}
    beside_short {cell t rows {{{a tall_n N}}} beside {m short_n right}} {beside}
}
