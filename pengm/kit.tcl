# strip is the length of every source and drain strip that the kit's device
# generator draws, at the ends of a row and between its fingers alike. The
# overlap and junction entries are drain capacitance per um of width
# (F/um) for that strip: the gate overlap of an off device,
# and the junction added by ad and pd, from the admittance of 10 um devices at
# 1 MHz (tests/cases/kit_drain.spice, tt, 27 C, nfet at 0.9 V, pfet at 2.3 V)
namespace eval pengm::kit {
    variable kits {
        sky130A {
            nfet sky130_fd_pr__nfet_g5v0d10v5
            pfet sky130_fd_pr__pfet_g5v0d10v5
            min_w 0.42
            min_l 0.5
            grid 0.01
            strip 0.29
            nfet_overlap 0.32e-15
            nfet_junction 0.27e-15
            pfet_overlap 0.30e-15
            pfet_junction 0.20e-15
            pfet_avoid {{0.5 3.04 3.20}}
        }
    }
}

proc pengm::kit::get {kit key} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "unknown kit '$kit' (known: [join [dict keys $kits] {, }])"
    }
    return [dict get $kits $kit $key]
}

# whether a finger lies in a window of length and width that a device's
# avoid entry names: at ff the kit's pfet_g5v0d10v5 model turns 0.5 um
# fingers of 3.06 to 3.18 um into a bulk current of up to 0.7 of the drain
# current, while every other width at that length stays under 0.01
proc pengm::kit::avoided {kit device w l} {
    variable kits
    if {![dict exists $kits $kit ${device}_avoid]} {
        return 0
    }
    foreach window [dict get $kits $kit ${device}_avoid] {
        lassign $window length low high
        if {abs($l - $length) < 1e-6 && $w >= $low - 1e-6 && $w <= $high + 1e-6} {
            return 1
        }
    }
    return 0
}

# snap to the sizing grid; ties go away from zero
proc pengm::kit::snap {kit value} {
    set grid [get $kit grid]
    set steps [expr {round($value / $grid)}]
    return [format %.2f [expr {$steps * $grid}]]
}
