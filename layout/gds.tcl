# Writes the GDS $GDS_OUT of cell $CELL from build/mag (the cwd), in a fresh
# Magic after layout/build.tcl. Exits non-zero on any error.

if {[catch {
    set root [file normalize ../..]
    set cell $env(CELL)
    addpath $root/layout/leaf
    if {![file exists $cell.mag]} { error "no $cell.mag in [pwd]" }
    load $cell
    select top cell
    gds write $env(GDS_OUT)
} err]} {
    puts stderr "layout/gds.tcl: $err\n$::errorInfo"
    exit 1
}
quit -noprompt
