# Placed test block

# A differential pair mn1 and mn2 under a PMOS load mp, each cell with three
# metal2 tracks 0.32 um tall at a 0.46 um pitch and a metal1 ring strip
# along its bottom and top, all inside a frame whose p-tap ring holds the
# pair. Boxes are in nm, in block coordinates.
set placed {
    mn1 {
        cell pair_half orientation N kind n row 1
        outline {-3400 0 -200 3600}
        ports {body d g s}
        tracks {
            {s {-3200 1000 -400 1320}}
            {g {-3200 1460 -400 1780}}
            {d {-3200 1920 -400 2240}}
        }
        metal2 {
            {s {-3200 1000 -400 1320}}
            {g {-3200 1460 -400 1780}}
            {d {-3200 1920 -400 2240}}
        }
        ring {
            {body {-3340 60 -260 350}}
            {body {-3340 3250 -260 3540}}
        }
    }
    mn2 {
        cell pair_half orientation FN kind n row 1
        outline {200 0 3400 3600}
        ports {body d g s}
        tracks {
            {s {400 1000 3200 1320}}
            {g {400 1460 3200 1780}}
            {d {400 1920 3200 2240}}
        }
        metal2 {
            {s {400 1000 3200 1320}}
            {g {400 1460 3200 1780}}
            {d {400 1920 3200 2240}}
        }
        ring {
            {body {260 60 3340 350}}
            {body {260 3250 3340 3540}}
        }
    }
    mp {
        cell load orientation N kind p row 2
        outline {-3400 4410 3400 8010}
        ports {a b body s}
        tracks {
            {s {-3200 4940 3200 5260}}
            {a {-3200 5400 3200 5720}}
            {b {-3200 5860 3200 6180}}
        }
        metal2 {
            {s {-3200 4940 3200 5260}}
            {a {-3200 5400 3200 5720}}
            {b {-3200 5860 3200 6180}}
        }
        ring {
            {body {-3340 4470 3340 4760}}
            {body {-3340 7660 3340 7950}}
        }
    }
    frame {
        cell {} orientation N kind n
        outline {-4000 -680 4000 8010}
        ring {-3590 -270 3590 3870}
        well {-4000 4410 4000 8010}
        strips {
            {body {-3940 -620 3940 -330}}
            {body {-3940 3930 3940 4220}}
        }
    }
}

# Schematic connections and block ports
set connections {
    mn1 {d outn g inp s tail body vss}
    mn2 {d outp g inn s tail body vss}
    mp {a outn b outp s vdd body vdd}
}
set ports {inp inn tail outp vdd vss}

# Metal3 shield over the right half of mn2
set keepouts {shield {2200 2600 3200 3400}}
