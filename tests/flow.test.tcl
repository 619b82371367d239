# Tests of flow/flow.tcl's report reading, run by tests/run.tcl from the repo root.
# tests/cases/flow_*.{rpt,log} are cut from one run of the flow.

source flow/flow.tcl

proc case_text {name} { return [flow_read tests/cases/$name] }

proc corners_rpt {slow_max slow_min fast_max fast_min} {
    return "corner slow\nworst slack max $slow_max\nworst slack min $slow_min\ncorner fast\nworst slack max $fast_max\nworst slack min $fast_min\n"
}

test flow_corners_known {
    lassign [flow_corner_slacks [case_text flow_corners.rpt] {slow fast}] setup hold
    same $setup 996.416 "setup slack"
    same $hold 0.158 "hold slack"
}

test flow_corners_worst_slow {
    lassign [flow_corner_slacks [corners_rpt 2.5 -0.3 7.0 0.4] {slow fast}] setup hold
    same $setup 2.5 "setup slack"
    same $hold -0.3 "hold slack"
}

test flow_corners_worst_fast {
    lassign [flow_corner_slacks [corners_rpt 7.0 0.4 2.5 -0.3] {slow fast}] setup hold
    same $setup 2.5 "setup slack"
    same $hold -0.3 "hold slack"
}

test flow_corners_mixed {
    lassign [flow_corner_slacks [corners_rpt -1.0 0.9 3.0 0.2] {slow fast}] setup hold
    same $setup -1.0 "setup slack"
    same $hold 0.2 "hold slack"
}

test flow_corners_garbled {
    fails { flow_corner_slacks "corner slow\nworst slack max 9x9\nworst slack min 0.1\ncorner fast\nworst slack max 1\nworst slack min 1\n" {slow fast} } "*not a number*"
    fails { flow_corner_slacks [corners_rpt NaN 0.1 1 1] {slow fast} } "*not a number*"
    fails { flow_corner_slacks [corners_rpt INF 0.1 1 1] {slow fast} } "*not a number*"
    fails { flow_corner_slacks "[corners_rpt 1 1 1 1]Error: STA-0562\n" {slow fast} } "*unparsed line*"
    fails { flow_corner_slacks "worst slack max 1\n[corners_rpt 1 1 1 1]" {slow fast} } "*unparsed line*"
}

test flow_corners_missing {
    fails { flow_corner_slacks "corner slow\nworst slack max 1\nworst slack min 1\n" {slow fast} } "*corners*"
    fails { flow_corner_slacks "corner slow\nworst slack max 1\ncorner fast\nworst slack max 1\nworst slack min 1\n" {slow fast} } "*no min slack for corner slow*"
    fails { flow_corner_slacks "" {slow fast} } "*corners*"
    fails { flow_read tests/cases/no_such_report.rpt } "*no report*"
}

test flow_finish_known {
    same [flow_finish_setup [case_text flow_finish.rpt]] 996.42 "worst slack max"
}

test flow_finish_garbled {
    fails { flow_finish_setup "worst slack max\n" } "*not a number*"
    fails { flow_finish_setup "wns max 0.00\n" } "*no single*"
    fails { flow_finish_setup "worst slack max 1.0\nworst slack max 2.0\n" } "*no single*"
}

test flow_route_known {
    same [flow_route_violations [case_text flow_route_lines.txt] ""] 0 "route violations"
}

test flow_route_counts {
    set log "\[INFO DRT-0199\]   Number of violations = 7.\n\[INFO ANT-0002\] Found 2 net violations.\n"
    same [flow_route_violations $log ""] 9 "router's count and antennas"
    set drc "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    set log0 "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO ANT-0002\] Found 0 net violations.\n"
    same [flow_route_violations $log0 "$drc$drc$drc"] 3 "DRC report's entries"
}

test flow_route_missing {
    fails { flow_route_violations "\[INFO ANT-0002\] Found 0 net violations.\n" "" } "*detailed router*"
    fails { flow_route_violations "\[INFO DRT-0199\]   Number of violations = 0.\n" "" } "*antenna*"
    fails { flow_route_violations "\[INFO DRT-0199\]   Number of violations = many.\n\[INFO ANT-0002\] Found 0 net violations.\n" "" } "*detailed router*"
}
