# Parameter checks

namespace eval kemrak::check {
    # Largest length in um and largest count that a generator takes
    variable longest 10000
    variable most 10000
}

# Refuse missing and unknown keys
proc kemrak::check::keys {family params required optional} {
    if {[catch {dict size $params}]} {
        error "$family: parameters are not a dictionary"
    }
    foreach key $required {
        if {![dict exists $params $key]} {
            error "$family: missing parameter $key"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $required && $key ni $optional} {
            error "$family: unknown parameter $key"
        }
    }
}

# Net name
proc kemrak::check::name {family key value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "$family: parameter $key: '$value' is not a name"
    }
    return $value
}

# Cell name, never one of the kit's
# A cell named like a kit device would shadow it in every netlist that includes
# both, and SPICE reads names in any case, so the prefix is refused in any case.
proc kemrak::check::cell {family key value} {
    name $family $key $value
    if {[string match -nocase sky130_* $value]} {
        error "$family: parameter $key: '$value' begins with the kit's prefix sky130_"
    }
    return $value
}

# Decimal number
# Tcl reads NaN, Inf, 0x10, 0b11 and 010 as numbers, and octal at that, so a
# value must be written in plain decimal notation before it is read.
proc kemrak::check::number {family key value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]{1,3})?$} $value]} {
        error "$family: parameter $key: '$value' is not a decimal number"
    }
    scan $value %f number
    if {$number < 0} {
        error "$family: parameter $key: $value is negative"
    }
    return $number
}

# Length in um, returned in nm on the drawing grid
proc kemrak::check::length {family key value minimum_nm} {
    set number [number $family $key $value]
    if {$number > $kemrak::check::longest} {
        error "$family: parameter $key: $value um is above the library's largest length $kemrak::check::longest um"
    }
    set nm [expr {round($number * 1000.0)}]
    if {abs($nm - $number * 1000.0) > 1e-6 || $nm % $kemrak::tech::grid != 0} {
        error "$family: parameter $key: $value um is off the $kemrak::tech::grid nm grid"
    }
    if {$nm < $minimum_nm} {
        error "$family: parameter $key: $value um is below the kit's minimum [expr {$minimum_nm / 1000.0}] um"
    }
    return $nm
}

# Whole count
proc kemrak::check::count {family key value minimum} {
    set number [number $family $key $value]
    if {![regexp {^[-+]?[0-9]+$} $value]} {
        error "$family: parameter $key: $value is not a whole number"
    }
    if {$number > $kemrak::check::most} {
        error "$family: parameter $key: $value is above the library's largest count $kemrak::check::most"
    }
    if {$number < $minimum} {
        error "$family: parameter $key: $value is below $minimum"
    }
    return [expr {int($number)}]
}

# Known MOS model
proc kemrak::check::model {family key value} {
    if {![dict exists $kemrak::tech::devices $value]} {
        error "$family: parameter $key: no device $value in kit $kemrak::tech::kit"
    }
    return $value
}
