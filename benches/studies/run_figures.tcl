# Figures of a signoff run folder

# Named figures of one bench at one corner, from its log or its post step's
proc run_figures {folder bench corner names {log run.log}} {
    set path [file join $folder spec $bench $corner $log]
    if {![file isfile $path]} {
        error "no $path"
    }
    set text [irnmc::read_file $path]
    set result {}
    foreach name $names {
        if {![regexp -line "^(?:\\w+\\.)?$name\\s*=\\s*(\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "no $name in $path"
        }
        dict set result $name $value
    }
    return $result
}
