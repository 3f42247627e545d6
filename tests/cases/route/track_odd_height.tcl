# Clean table over a load whose b track is 0.325 um tall

source [file join [file dirname [info script]] clean.tcl]
foreach key {tracks metal2} {
    dict set placed mp $key [lreplace [dict get $placed mp $key] 2 2 {b {-3200 5860 3200 6185}}]
}
