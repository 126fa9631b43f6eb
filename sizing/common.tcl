# common.tcl: the shared part of the sizing: physics constants, the leaf
# readers, the argument parser, the writer and the driver. Sourced by
# sizing/sizing.tcl, which names the block files and the steps.
#
# A block file sizing/BLOCK.tcl sets its given values (globals, each with the
# reason for it) and defines in namespace size::BLOCK
#   leaves DIR        asserts that the leaves in DIR are drawn at the sizes
#                     its equations use (and checks its given values)
#   STEP OPT SIZED    one sizing step: returns {PARAMS FIGURES}, two
#                     name/value lists in output order. OPT is the parsed
#                     command line, SIZED a dict of every param and figure of
#                     the steps before, unformatted.
# The driver runs every block's leaves, then the steps in the order given,
# and writes the params and figures in that order.

namespace eval size {}

# --- physics

set k_b 1.380649e-23
set q_e 1.602176634e-19
set temp_k 300.15   ;# 27 C, the tt row
# Thermal voltage kT/q sets the weak-inversion exponential.
set ut_v [expr {$k_b * $temp_k / $q_e}]

# --- procedures

proc fmt {x} { return [format %.6g $x] }

# temp_tag TEMP_C -- a temperature as it appears in a figure's name: m20, 27, 85
proc temp_tag {t} { return [expr {$t < 0 ? "m[expr {-$t}]" : $t}] }

# Gate rectangles of LAYER in a leaf, each as {w l} in 5 nm units. The leaves
# use magscale 1 2 on the kit's 10 nm lambda, and draw gates with the length
# along x, so a rect's x extent is L and its y extent W.
proc leaf_gates {path layer} {
    if {[catch {open $path r} fh]} { error "cannot read leaf $path: $fh" }
    set text [read $fh]
    close $fh
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "leaf $path: expected magscale 1 2 (5 nm a unit)"
    }
    set in 0
    set gates {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set in [expr {$section eq $layer}]
        } elseif {$in && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} \
                $line -> x1 y1 x2 y2]} {
            lappend gates [list [expr {$y2 - $y1}] [expr {$x2 - $x1}]]
        }
    }
    return $gates
}

# The equations must use the sizes the leaves are drawn with: COUNT gates of
# W x L um in LEAF.
proc assert_leaf {dir leaf layer count w_um l_um} {
    set gates [leaf_gates [file join $dir $leaf.mag] $layer]
    set want [list [expr {round($w_um / 0.005)}] [expr {round($l_um / 0.005)}]]
    set drawn {}
    foreach g $gates { lappend drawn "[expr {[lindex $g 0] * 0.005}] x [expr {[lindex $g 1] * 0.005}]" }
    if {[llength $gates] != $count} {
        error "leaf $leaf: $count $layer gate(s) of W $w_um x L $l_um um expected, drawn: [join $drawn {, }]"
    }
    foreach g $gates {
        if {$g ne $want} {
            error "leaf $leaf: sizing uses W $w_um x L $l_um um, drawn gates are [join $drawn {, }]"
        }
    }
}

# The square of a cap_cmim leaf: the union of its MiM top plate and contact
# field must be SIDE_UM square.
proc assert_cmim {dir leaf side_um} {
    if {[catch {open [file join $dir $leaf.mag] r} fh]} { error "cannot read leaf $leaf: $fh" }
    set text [read $fh]
    close $fh
    set in 0
    set xs {}; set ys {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set in [expr {$section in {mimcap mimcapcontact}}]
        } elseif {$in && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend xs $x1 $x2; lappend ys $y1 $y2
        }
    }
    if {![llength $xs]} { error "leaf $leaf: no MiM drawn" }
    set w [expr {([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]) * 0.005}]
    set h [expr {([tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]) * 0.005}]
    if {abs($w - $side_um) > 1e-9 || abs($h - $side_um) > 1e-9} {
        error "leaf $leaf: sizing uses a $side_um um square MiM, drawn [fmt $w] x [fmt $h] um"
    }
}

proc usage {} {
    return "usage: tclsh sizing/sizing.tcl OUTDIR \[--id-ua X\] \[--nf N\] \[--leaf-dir DIR\]"
}

proc parse_args {argv leaf_dir_default} {
    if {[llength $argv] < 1 || [string match --* [lindex $argv 0]]} {
        error "no output folder given\n[usage]"
    }
    set opt [dict create outdir [lindex $argv 0] id_ua {} nf {} leaf_dir $leaf_dir_default]
    foreach {key value} [lrange $argv 1 end] {
        if {$value eq ""} { error "option $key needs a value\n[usage]" }
        switch -- $key {
            --id-ua {
                if {![string is double -strict $value] || $value <= 0} {
                    error "--id-ua wants a positive current in uA, got '$value'"
                }
                dict set opt id_ua $value
            }
            --nf {
                if {![string is integer -strict $value] || $value <= 0} {
                    error "--nf wants a positive finger count, got '$value'"
                }
                dict set opt nf $value
            }
            --leaf-dir { dict set opt leaf_dir $value }
            default { error "unknown option '$key'\n[usage]" }
        }
    }
    return $opt
}

# Both files or neither: write temporaries beside the targets, then rename,
# so a failure never leaves one new file next to an old one.
proc write_outputs {dir files} {
    if {![file isdirectory $dir] && [catch {file mkdir $dir} err]} {
        error "cannot make output folder '$dir': $err"
    }
    if {![file writable $dir]} { error "output folder '$dir' is not writable" }
    set tmps {}
    try {
        dict for {name text} $files {
            set tmp [file join $dir .$name.[pid].tmp]
            lappend tmps $tmp
            set fh [open $tmp w]
            puts -nonewline $fh $text
            close $fh
        }
        foreach tmp $tmps name [dict keys $files] {
            file rename -force $tmp [file join $dir $name]
        }
    } on error {msg} {
        foreach tmp $tmps { file delete -force $tmp }
        error "cannot write to output folder '$dir': $msg"
    }
}

# Appends the name/value list PAIRS of step STEP to the list in LISTVAR and
# to the dict in SIZEDVAR; a name given twice in one file is an error, so a
# later block cannot shadow an earlier one.
proc size::collect {step kind pairs listvar sizedvar} {
    upvar 1 $listvar list $sizedvar sized
    if {[llength $pairs] % 2} { error "step $step: its $kind are not a name/value list" }
    foreach {name value} $pairs {
        if {[dict exists $list $name]} { error "step $step: $kind $name given twice" }
        lappend list $name $value
        dict set sized $name $value
    }
}

# The driver: BLOCKS are the block files (sizing/BLOCK.tcl) in order, STEPS
# the sizing steps BLOCK::STEP in output order; HERE is the sizing folder.
proc size::main {argv here blocks steps} {
    set opt [parse_args $argv [file join $here .. layout leaf]]

    foreach block $blocks {
        set path [file join $here $block.tcl]
        if {![file readable $path]} { error "block file $path is missing" }
        uplevel #0 [list source $path]
    }
    foreach block $blocks { size::${block}::leaves [dict get $opt leaf_dir] }

    # The common figure first: the thermal voltage every step uses.
    set params {}
    set figures [list ut_mv [expr {$::ut_v * 1e3}]]
    set sized [dict create {*}$figures]
    foreach step $steps {
        lassign [size::$step $opt $sized] p f
        size::collect $step params $p params sized
        size::collect $step figures $f figures sized
    }

    set ptext "# generated by sizing/sizing.tcl: device sizes (um, uA); do not edit\n"
    foreach {name value} $params { append ptext "set $name [fmt $value]\n" }
    set ftext "# generated by sizing/sizing.tcl: predicted figures, tt 27 C\n"
    foreach {name value} $figures { append ftext "$name = [fmt $value]\n" }

    write_outputs [dict get $opt outdir] [dict create params.tcl $ptext sizing.txt $ftext]
    puts -nonewline $ftext
}
