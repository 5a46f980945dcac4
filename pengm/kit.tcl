namespace eval pengm::kit {
    variable kits {
        sky130A {
            nfet sky130_fd_pr__nfet_g5v0d10v5
            pfet sky130_fd_pr__pfet_g5v0d10v5
            min_w 0.42
            min_l 0.5
            grid 0.01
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

# snap to the sizing grid; ties go away from zero
proc pengm::kit::snap {kit value} {
    set grid [get $kit grid]
    set steps [expr {round($value / $grid)}]
    return [format %.2f [expr {$steps * $grid}]]
}
