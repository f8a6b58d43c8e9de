
namespace eval trim {}

# BIT LEVELS
# Code bits as control levels, least significant first.
proc trim::levels {code high {bits 6}} {
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
        error "code '$code' is outside 0 to [expr {(1 << $bits) - 1}]"
    }
    set levels {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend levels [expr {(($code >> $bit) & 1) ? $high : 0.0}]
    }
    return $levels
}
