package ifneeded pengm 0.1 [list apply {{dir} {
    foreach file {kit.tcl design.tcl models.tcl netlist.tcl table.tcl run.tcl char.tcl study.tcl solver.tcl comparator.tcl bench.tcl predict.tcl oscillator.tcl} {
        source [file join $dir $file]
    }
    package provide pengm 0.1
}} $dir]
