# Builds one cell inside Magic: sources the tiling procedures, the sizing
# parameters and layout/cells/$CELL.tcl, which saves $CELL.mag (cwd,
# build/mag). Run by the Makefile with CELL in the environment; the GDS is
# written by layout/gds.tcl in a fresh Magic, since after tiling the
# window's root was seen to be the last placed subcell, not $CELL.
# Any Tcl error exits non-zero, so make stops instead of keeping a half cell.

if {[catch {
    set root [file normalize ../..]
    set cell $env(CELL)
    addpath $root/layout/leaf
    source $root/layout/tile.tcl
    source $root/build/params.tcl
    source $root/layout/cells/$cell.tcl
    if {![file exists $cell.mag]} { error "layout/cells/$cell.tcl saved no $cell.mag" }
} err]} {
    puts stderr "layout/build.tcl: $err\n$::errorInfo"
    exit 1
}
quit -noprompt
