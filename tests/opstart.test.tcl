source scripts/opstart.tcl

# .nodeset lines from wrnodev

test opstart_nodeset_from_settle_ic {
    set ic [slurp tests/cases/settle.ic]
    set ns [nodeset_lines $ic]
    same [lindex [split [string trim $ns] \n] 0] ".nodeset v(vout)=1.79316" "first line"
    if {[string first "v(xdut.vg)=0.776126" $ns] < 0} { error "xdut.vg missing: $ns" }
    if {[string first "v(xdut.xcore.xboost_vx)=1.43656" $ns] < 0} { error "core node missing: $ns" }
    foreach bad {v(vin) v(vddl) v(bias_s) # vpd} {
        if {[string first $bad $ns] >= 0} { error "$bad should not be set: $ns" }
    }
    same [llength [split [string trim $ns] \n]] 3 "nodes kept"
}

test opstart_nodeset_alias {
    set ns [nodeset_lines [slurp tests/cases/settle.ic] {vpd vout}]
    if {[string first ".nodeset v(vpd)=1.79316" $ns] < 0} { error "vpd not set from vout: $ns" }
}

test opstart_nodeset_garbled_or_empty_fails {
    fails {nodeset_lines ".ic v(vout) = 1.2.3"} {*not '.ic v(node) = number'*}
    fails {nodeset_lines ".ic v(vin) = 3\n.ic v(vddl) = 1.8\n"} {*no node of the macro*}
}

# the simulator's log

test opstart_log_fault_transient_fallback {
    set log [slurp tests/cases/op_fallback_log.txt]
    if {![string match "*transient fallback*" [log_fault $log]]} { error "fallback not seen" }
    same [log_fault "Note: Compatibility modes selected: hs a\nvout_op_v = 1.79\n"] "" "clean log"
    if {[log_fault "Error: no such vector v(x)\n"] eq ""} { error "error not seen" }
}

test opstart_printed_figures {
    set log "vout_settle_v       =  1.793155e+00\nvg_settle_v = 7.761255e-01\n"
    set f [dict create {*}[printed $log {vout_settle_v vg_settle_v}]]
    near [dict get $f vout_settle_v] 1.793155 1e-9 vout_settle_v
    near [dict get $f vg_settle_v] 0.7761255 1e-9 vg_settle_v
    fails {printed $log {vout_op_v}} {*no figure 'vout_op_v'*}
    fails {printed "vout_op_v = nan\n" {vout_op_v}} {*no figure*}
}

test opstart_all_printed_in_order {
    set log "Note: x = 1 y\nz_5ma_10k_ohm       =  1.25e-01\nnoise_uv = 5.5e+01\nbad = nan\n  indented = 3\n"
    same [all_printed $log] {z_5ma_10k_ohm 1.25e-01 noise_uv 5.5e+01} "figures"
}
