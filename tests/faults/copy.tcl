# Patched copy of the project for one fault

# Copy the project's sources, without its build or history, into WORK/copy
# and apply the fault's patch there. Returns the copy's path.
proc fault_copy {root fault work} {
    set patch [file join $root tests faults $fault.patch]
    if {![file isfile $patch]} {
        puts stderr "$fault: no patch $patch"
        exit 1
    }
    set copy [file join $work copy]
    file delete -force $copy
    file mkdir $copy
    puts "$fault: copying the project to $copy"
    exec rsync -a --exclude /build --exclude /.git $root/ $copy/
    exec patch -s -d $copy -p1 -i $patch
    return $copy
}
