# rptat -- the PTAT resistor: long rppd segments in series, and the end
# dummies with both heads on the ring
proc netlist::rptat {} {
    global rppd_long_w rppd_long_l rptat_nseg rptat_ndummy
    set w [um $rppd_long_w]; set l [um $rppd_long_l]
    set lines [list ".subckt rptat A B SUB"]
    for {set k 1} {$k <= $rptat_nseg} {incr k} {
        set a [expr {$k == 1 ? "A" : "n[expr {$k - 1}]"}]
        set b [expr {$k == $rptat_nseg ? "B" : "n$k"}]
        lappend lines "XR$k $a $b SUB rppd w=$w l=$l m=1 b=0"
    }
    lappend lines "XRDUM SUB SUB SUB rppd w=$w l=$l m=[expr {2 * $rptat_ndummy}] b=0"
    lappend lines ".ends rptat"
    return [join $lines \n]
}

# ctime -- the timing capacitor: its units in parallel, and the ring of
# dummies, shorted to the bottom plate as drawn.
proc netlist::ctime {} {
    global cmim_unit_w ctime_cols ctime_rows
    set w [um $cmim_unit_w]
    set ndum [expr {2 * ($ctime_cols + $ctime_rows) + 4}]
    return [join [list \
        ".subckt ctime CT CB SUB" \
        "XC CT CB cap_cmim w=$w l=$w m=[expr {$ctime_cols * $ctime_rows}]" \
        "XCDUM CB CB cap_cmim w=$w l=$w m=$ndum" \
        ".ends ctime"] \n]
}
