# Builds one cell inside Magic: sources the tiling procedures, the sizing
# parameters and layout/cells/$CELL.tcl, then writes $CELL.mag (cwd, build/mag)
# and the GDS $GDS_OUT (relative to the cwd). Run by the Makefile with CELL
# and GDS_OUT in the environment.
# Any Tcl error exits non-zero, so make stops instead of keeping a half cell.

if {[catch {
    set root [file normalize ../..]
    set cell $env(CELL)
    addpath $root/layout/leaf
    source $root/layout/tile.tcl
    source $root/build/params.tcl
    source $root/layout/cells/$cell.tcl
    load $cell
    select top cell
    gds write $env(GDS_OUT)
} err]} {
    puts stderr "layout/build.tcl: $err\n$::errorInfo"
    exit 1
}
quit -noprompt
