# chopper.tcl: sizing block of the input chopper (first cut: the switch
# fingers and V_CM as given; the helper's version derives them)

namespace eval size::chopper {}

set chop_vcm_v 0.4
set chop_sw_m 1

proc size::chopper::leaves {dir} {}

proc size::chopper::size {opt sized} {
    global chop_vcm_v chop_sw_m
    return [list [list chop_sw_m $chop_sw_m chop_vcm_v $chop_vcm_v] [list chop_vcm_v $chop_vcm_v]]
}
