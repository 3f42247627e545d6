# Magic batch entry point

# Magic in batch mode exits 0 after a Tcl error, so every script runs inside
# catch and a failure ends with exit 1.
if {[catch {
    if {![info exists ::env(KEMRAK_SCRIPT)]} {
        error "run: KEMRAK_SCRIPT is not set"
    }
    set ::argv {}
    if {[info exists ::env(KEMRAK_ARGV)]} {
        set ::argv $::env(KEMRAK_ARGV)
    }
    set ::argc [llength $::argv]
    source [file join [file dirname [file normalize [info script]]] kemrak.tcl]
    uplevel #0 [list source $::env(KEMRAK_SCRIPT)]
} message]} {
    puts stderr "error: $message"
    if {$message eq {}} {
        puts stderr $::errorInfo
    }
    exit 1
}
quit -noprompt
