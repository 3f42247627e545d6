# MiM arrays with their buses on other sides

set caps_sides {
    case_caps_right   {caps {name case_caps_right w 3 l 3 units1 6 units2 3 buses {right right} stubs 2}}
    case_caps_swapped {caps {name case_caps_swapped w 2 l 2 units1 2 units2 1 buses {right left} stubs 0.5}}
    case_caps_left    {caps {name case_caps_left w 2 l 4 units1 4 units2 2 buses {left left}}}
}

# Build them when run with a folder
lassign $::argv outdir
if {$outdir ne {}} {
    dict for {cell entry} $caps_sides {
        lassign $entry family params
        puts "caps_sides: $cell"
        kemrak::build $family $params $outdir
    }
}
