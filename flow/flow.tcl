# nepra_seq through the kit's stock OpenROAD flow: tclsh flow/flow.tcl (from the repo root)

proc flow_read {path} {
    if {![file isfile $path]} { error "flow: no report $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc flow_number {v what} {
    if {![string is double -strict $v] || $v != $v || abs($v) >= 1e20} {
        error "flow: $what is not a number: '$v'"
    }
    return $v
}

# worst setup and hold slack over the corners of corners.tcl's report
proc flow_corner_slacks {text corners} {
    set corner ""
    set got [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^corner (\S+)$} $line -> corner]} {
            if {[dict exists $got $corner]} { error "flow: corner $corner twice in the corner report" }
            dict set got $corner {}
            continue
        }
        if {$corner ne "" && [regexp {^worst slack (max|min) (\S+)$} $line -> mm v]} {
            if {[dict exists $got $corner $mm]} { error "flow: two $mm slacks for corner $corner" }
            dict set got $corner $mm [flow_number $v "$mm slack of corner $corner"]
            continue
        }
        error "flow: unparsed line in the corner report: '$line'"
    }
    if {[lsort [dict keys $got]] ne [lsort $corners]} {
        error "flow: the corner report has corners {[dict keys $got]}, the flow {$corners}"
    }
    set setup {}
    set hold {}
    foreach c $corners {
        foreach mm {max min} {
            if {![dict exists $got $c $mm]} { error "flow: no $mm slack for corner $c" }
        }
        lappend setup [dict get $got $c max]
        lappend hold [dict get $got $c min]
    }
    return [list [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold]]
}

# the stock final report's worst setup slack, all corners
proc flow_finish_setup {text} {
    set hits [regexp -all -inline -line {^worst slack max\s*(\S*)\s*$} $text]
    if {[llength $hits] != 2} { error "flow: no single 'worst slack max' line in the final report" }
    return [flow_number [lindex $hits 1] "the final report's worst slack"]
}

# the router's last violation count, the DRC report's entries, antenna nets
proc flow_route_violations {route_log drc_rpt} {
    set drt [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $route_log]
    if {$drt eq ""} { error "flow: no violation count from the detailed router" }
    set ant [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$} $route_log]
    if {$ant eq ""} { error "flow: no antenna count after the detailed router" }
    set entries [regexp -all -line {^violation type:} $drc_rpt]
    return [expr {max([lindex $drt end], $entries) + [lindex $ant end]}]
}

proc flow_main {} {
    set root [pwd]
    set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
    if {![file isfile $flow_home/Makefile]} { error "flow: no stock flow under $flow_home" }
    set work $root/build/flow
    file delete -force $work
    file mkdir $work
    # a stale 6_report.log counts as done in the stock Makefile: always a fresh WORK_HOME
    set cmd [list make -C $flow_home DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work]
    if {[catch {exec {*}$cmd >& $work/flow.log} msg]} {
        puts stderr "flow: the stock flow failed (build/flow/flow.log):"
        puts stderr [exec tail -20 $work/flow.log]
        exit 1
    }
    set sub sky130hd/nepra_seq/base
    set corners [flow_corner_slacks [flow_read $work/reports/$sub/6_corners.rpt] {slow fast}]
    lassign $corners setup hold
    set finish [flow_finish_setup [flow_read $work/reports/$sub/6_finish.rpt]]
    if {abs($finish - $setup) > 0.01} {
        error "flow: worst setup slack $finish ns in the final report, $setup ns over the corners"
    }
    set viol [flow_route_violations [flow_read $work/logs/$sub/5_2_route.log] \
                  [flow_read $work/reports/$sub/5_route_drc.rpt]]
    puts "route_violations = $viol"
    puts [format "setup_slack_ns = %.3f" $setup]
    puts [format "hold_slack_ns = %.3f" $hold]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow_main msg]} {
        puts stderr $msg
        exit 1
    }
}
