# Parameter checks

namespace eval kemrak::check {}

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

# Net or cell name
proc kemrak::check::name {family key value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "$family: parameter $key: '$value' is not a name"
    }
    return $value
}

# Length in um, returned in nm on the drawing grid
proc kemrak::check::length {family key value minimum_nm} {
    if {![string is double -strict $value]} {
        error "$family: parameter $key: '$value' is not a number"
    }
    if {$value < 0} {
        error "$family: parameter $key: $value is negative"
    }
    set nm [expr {round($value * 1000.0)}]
    if {abs($nm - $value * 1000.0) > 1e-6 || $nm % $kemrak::tech::grid != 0} {
        error "$family: parameter $key: $value um is off the $kemrak::tech::grid nm grid"
    }
    if {$nm < $minimum_nm} {
        error "$family: parameter $key: $value um is below the kit's minimum [expr {$minimum_nm / 1000.0}] um"
    }
    return $nm
}

# Whole count
proc kemrak::check::count {family key value minimum} {
    if {![string is double -strict $value]} {
        error "$family: parameter $key: '$value' is not a number"
    }
    if {$value < 0} {
        error "$family: parameter $key: $value is negative"
    }
    if {![string is integer -strict $value] || $value != round($value)} {
        error "$family: parameter $key: $value is not a whole number"
    }
    if {$value < $minimum} {
        error "$family: parameter $key: $value is below $minimum"
    }
    return [expr {int($value)}]
}

# Known MOS model
proc kemrak::check::model {family key value} {
    if {![dict exists $kemrak::tech::devices $value]} {
        error "$family: parameter $key: no device $value in kit $kemrak::tech::kit"
    }
    return $value
}
