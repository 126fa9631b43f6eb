# sizing.tcl: first hand sizing of dautile's blocks (tt, 27 C): the
# weak-inversion PMOS input pair, the detector primitive, the tail mirror,
# the passive leaves, the timing capacitor and the bias cell. Plain tclsh
# 8.6, no packages.
#
# Usage: tclsh sizing/sizing.tcl OUTDIR [--id-ua X] [--nf N] [--leaf-dir DIR]
#   Writes OUTDIR/params.tcl (set NAME VALUE) and OUTDIR/sizing.txt
#   (name = value, predicted figures), both or neither; errors go to stderr
#   with exit status 1.
#   --id-ua X     size the input pair at X uA a device instead of the plan's
#                 0.5 uA (used by the tests to put IC just past its bound)
#   --nf N        hold the pair's finger count a side at N instead of
#                 choosing it, as when a drawn pair is checked at another
#                 current
#   --leaf-dir D  read the drawn leaves from D instead of layout/leaf (tests)
#
# The shared part (physics, leaf readers, writer, driver) is common.tcl; each
# block is one file, sizing/BLOCK.tcl (see common.tcl for what one defines).

set here [file dirname [file normalize [info script]]]

# Block files, sourced in this order. A new block adds its file here.
set blocks {pair passives bias oscillator clock chopper preamp}

# Sizing steps BLOCK::STEP in output order: each step's params and figures
# follow the previous step's in params.tcl and sizing.txt. A new block adds
# its steps at the end.
set steps {pair::input passives::units bias::rptat pair::tail bias::core oscillator::size clock::size bias::budget preamp::size chopper::size}

if {[catch {
    source [file join $here common.tcl]
    size::main $argv $here $blocks $steps
} msg]} {
    puts stderr "sizing: $msg"
    exit 1
}
