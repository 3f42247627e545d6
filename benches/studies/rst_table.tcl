# reStructuredText list table

# Lines of a list table whose first row is its header
proc rst_table {rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row $rows {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return $lines
}
