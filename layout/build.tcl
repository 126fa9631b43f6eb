# Builds one cell inside Magic: sources the tiling procedures, the sizing
# parameters and layout/cells/$CELL.tcl, then writes $CELL.mag (cwd, build/mag)
# and ../gds/$CELL.gds. Run by the Makefile with CELL in the environment.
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
    gds write ../gds/$cell.gds
} err]} {
    puts stderr "layout/build.tcl: $err\n$::errorInfo"
    exit 1
}
quit -noprompt
