namespace eval pengm::run {
    variable state {running 0 finished 0 total 0}
}

proc pengm::run::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 2
    }
    return $count
}

# workers side by side, each a command started in its folder (a dict of
# command and dir); calls done with the name, the whole output and an error
# text or ""
proc pengm::run::pool {jobs commands done} {
    variable state
    set state [dict create running 0 finished 0 total [dict size $commands]]
    set pending [dict keys $commands]
    while {[dict get $state finished] < [dict get $state total]} {
        while {[dict get $state running] < $jobs && [llength $pending]} {
            set pending [lassign $pending name]
            set here [pwd]
            cd [dict get $commands $name dir]
            set pipe [open |[concat [dict get $commands $name command] [list 2>@1]] r]
            cd $here
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list pengm::run::drain $name $pipe "" $done]
            dict incr state running
        }
        vwait [namespace current]::state
    }
}

proc pengm::run::drain {name pipe output done} {
    variable state
    append output [::read $pipe]
    if {![eof $pipe]} {
        fileevent $pipe readable [list pengm::run::drain $name $pipe $output $done]
        return
    }
    fconfigure $pipe -blocking 1
    set failure ""
    if {[catch {close $pipe}]} {
        set failure [string trim $output]
        if {$failure eq ""} {
            set failure "the worker exited with an error"
        }
    }
    if {[catch {{*}$done $name $output $failure} message]} {
        puts stderr "pengm: $name: $message"
    }
    dict incr state running -1
    dict incr state finished
}

# finished runs, counting the one being reported, and all runs of the pool
proc pengm::run::progress {} {
    variable state
    return [list [expr {[dict get $state finished] + 1}] [dict get $state total]]
}
