# SKY130 kit data

namespace eval kemrak::tech {
    variable kit sky130

    # Magic technology
    variable magic_tech sky130A

    # Drawing grid, nm
    variable grid 5

    # MOS devices
    variable devices {
        nfet_01v8     {diff ndiff contact ndc gate nfet    well {}    tap psd tap_contact psc wmin 420 lmin 150}
        nfet_01v8_lvt {diff ndiff contact ndc gate nfetlvt well {}    tap psd tap_contact psc wmin 420 lmin 150}
        pfet_01v8     {diff pdiff contact pdc gate pfet    well nwell tap nsd tap_contact nsc wmin 420 lmin 150}
        pfet_01v8_lvt {diff pdiff contact pdc gate pfetlvt well nwell tap nsd tap_contact nsc wmin 420 lmin 350}
    }

    # Ring kinds
    variable rings {
        p {tap psd tap_contact psc well {}}
        n {tap nsd tap_contact nsc well nwell}
    }

    # Rule values, nm
    variable rules {
        licon              170
        licon_gate_space    60
        diff_licon_end      60
        diff_licon_side     40
        poly_endcap        130
        poly_space         210
        poly_licon_side     50
        poly_licon_end      80
        polycont_diff_space 190
        li_width           170
        li_space           170
        licon_space        170
        li_licon_end        80
        mcon               170
        m1_mcon_side        30
        m1_mcon_end         60
        m1_space           140
        via1               260
        m1_via1_end         30
        m2_via1_end         30
        m2_space           140
        tap_licon_end      120
        diff_tap_space     270
        nwell_enclosure    180
    }

    # MiM capacitor, nm
    # The kit's own device generator takes plates from 2 to 30 um; the rules
    # would allow 1 um, but the model card is fitted on the generator's range.
    variable mim {
        plate_min          2000
        plate_max         30000
        bottom_surround     200
        contact_inset       200
        top_over_contact      5
        unrelated_m3       1340
        via_space           150
        via2                280
        via3                320
        m3_via2              25
        m3_via3              30
        m4_wide_space       400
        lane                300
        stub               1000
        bus                1000
        bus_clearance       900
    }

    # Layout choices, nm
    # The first gate contact sits lower than the poly contact rule needs, so
    # its li1 and metal1 pads stay clear of the diffusion contacts' own.
    # The ring's contact pitch trades extraction cost against the tap's resistance between contacts.
    # A ring contact group of 0.51 um holds two contacts, so no place hangs on one.
    variable layout {
        gate_contact_drop    125
        gate_level_extra      60
        track_clearance      300
        ring_contact_pitch 10000
        ring_contact_length  510
    }

    # Spacing between placed cells' outlines by the kinds of their edges, nm
    # Tap to tap (difftap.3) for two p-tap rings, p-tap to n-well (difftap.9)
    # for an NMOS cell beside a PMOS cell. PMOS cells abut so that their
    # n-wells merge, since any gap under 1.27 um fails nwell.2a. A framed
    # block's side (m) holds both, so an NMOS cell keeps tap to tap from it
    # and a PMOS cell can't stand beside it.
    variable spacing {
        n_n      270
        n_p      130
        p_n      130
        p_p        0
        n_m      270
        m_n      270
        nwell   1270
    }

    # Block wiring, nm
    # Vias are given as Magic draws them, cut and enclosure together. A via2
    # centre keeps 0.185 um from a metal2 track's end (via2.4a), and a lone
    # metal3 or metal4 piece holds at least 0.24 um2 (met3.6, met4.4a). A
    # port stub reaches 0.7 um past a block's outline, clear of the tracks of
    # a cell placed at the spacing. The level above lands its via2 at the
    # stub's far end, so its lane keeps the metal3 spacing from any lane
    # inside the outline.
    variable wiring {
        lane_width      330
        lane_pitch      630
        m3_space        300
        m4_space        300
        m2_space        140
        run_width       330
        via1            260
        via2            280
        via3            320
        via2_track_end  185
        via_end         200
        m2_pad          370
        m3_area      240000
        m4_area      240000
        stub_out        700
        port_inset      325
        stub_width      330
    }
}

# Rule or layout value by name
proc kemrak::tech::rule {name} {
    variable rules
    variable layout
    foreach table [list $rules $layout] {
        if {[dict exists $table $name]} {
            return [dict get $table $name]
        }
    }
    error "tech: no rule named $name"
}

# Entry of one kit table by name, or a message naming what was asked
proc kemrak::tech::lookup {table what name} {
    variable $table
    if {![dict exists [set $table] $name]} {
        error "tech: no $what named $name"
    }
    return [dict get [set $table] $name]
}

# Spacing between two placed cells' edges, by kind (n, p or m)
proc kemrak::tech::spacing {name} {
    return [lookup spacing "cell spacing" $name]
}

# Block wiring value by name
proc kemrak::tech::wiring {name} {
    return [lookup wiring "wiring value" $name]
}

# MiM value by name
proc kemrak::tech::mim {name} {
    return [lookup mim "MiM value" $name]
}

# Device entry by model name
proc kemrak::tech::device {model} {
    return [lookup devices device $model]
}
