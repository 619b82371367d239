# tests of benches/meas/model.tcl: known answers, broken records

source benches/meas/model.tcl

set ::mbase [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                 nepra-model-test-[pid]]
file delete -force $::mbase
file mkdir $::mbase

proc mpath {name} { file join $::mbase $name }

# wrdata's layout: a header of names, one row a line
proc mwrite {path names rows} {
    set fh [open $path w]
    puts $fh " [join $names {  }]"
    foreach row $rows { puts $fh " [join [lmap v $row {format %.15e $v}] {  }]" }
    close $fh
}

proc lin {t t0 dur v0 v1} {
    if {$t <= $t0} { return $v0 }
    if {$t >= $t0 + $dur} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / $dur}]
}

# A load-step record (us): rise at 10, fall at 20, 200 ns edges; vout 1.8 V with a
# triangular dip of depth du (V) from 10 to 10.6 us, its bottom at 10.3 us, and a
# bump of height bump after the fall. Load edges swapped when swap is set.
proc step_record {path du {bump 0.1} {swap 0}} {
    set rows {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 0.01}]
        set i [expr {[lin $t 10 0.2 0.5e-3 5e-3] - [lin $t 20 0.2 0 4.5e-3]}]
        if {$swap} { set i [expr {5.5e-3 - $i}] }
        set v 1.8
        if {$t > 10 && $t < 10.6} { set v [expr {1.8 - $du * (1 - abs($t - 10.3) / 0.3)}] }
        if {$t > 20 && $t < 20.6} { set v [expr {1.8 + $bump * (1 - abs($t - 20.3) / 0.3)}] }
        lappend rows [list [expr {$t * 1e-6}] $v $i]
    }
    mwrite $path {time vout iload} $rows
}

# undershoot

test model_undershoot_known {
    step_record [mpath us150.dat] 0.150
    near [mfit::undershoot [mpath us150.dat]] 150.0 0.5 "150 mV dip"
    step_record [mpath us40.dat] 0.040 0.3
    near [mfit::undershoot [mpath us40.dat]] 40.0 0.5 "40 mV dip, 300 mV bump after the fall"
}

test model_undershoot_sign {
    # vout rising at the load's rise reads as a negative undershoot, never its magnitude
    step_record [mpath usneg.dat] -0.060
    near [mfit::undershoot [mpath usneg.dat]] 0.0 0.5 "a rise has no dip below the level before"
}

test model_undershoot_swapped_edges {
    step_record [mpath swap.dat] 0.150 0.1 1
    fails {mfit::undershoot [mpath swap.dat]} {*rise*fall*}
}

test model_undershoot_bad_input {
    fails {mfit::undershoot [mpath none.dat]} {*missing*}
    set fh [open [mpath garbled.dat] w]
    puts $fh " time  vout  iload"
    puts $fh " 0.0  1.8  5e-4"
    puts $fh " 1e-9  1.8x  5e-4"
    close $fh
    fails {mfit::undershoot [mpath garbled.dat]}
    mwrite [mpath nocol.dat] {time vout} {{0 1.8} {1e-6 1.8} {2e-6 1.8}}
    fails {mfit::undershoot [mpath nocol.dat]} {*iload*}
}

test model_err_both_orders {
    step_record [mpath m.dat] 0.180
    step_record [mpath t.dat] 0.150
    set um [mfit::undershoot [mpath m.dat]]
    set ut [mfit::undershoot [mpath t.dat]]
    near [meas::err_pct $um $ut] 20.0 0.5 "model 180 over tran 150"
    near [meas::err_pct $ut $um] 16.67 0.5 "model 150 under tran 180"
}

# fits

# AC table of the pass's gate node, Cg + (Rz + 1/(jw Cz)), with the other columns zero.
proc gate_table {path cg rz cz} {
    set rows {}
    set names {frequency gp_re gp_im yga_re yga_im}
    foreach f {1e5 1e6 1e7 1e8} {
        set w [expr {2 * acos(-1) * $f}]
        set yb [meas::cdiv {1 0} [list $rz [expr {-1.0 / ($w * $cz)}]]]
        lappend rows [list $f 0.5 0 [lindex $yb 0] [expr {[lindex $yb 1] + $w * $cg}]]
    }
    mwrite $path $names $rows
}

test model_gate_node_known {
    gate_table [mpath gate.dat] 2e-12 3.3e3 40e-12
    set g [mfit::gate_node [meas::read_table [mpath gate.dat]]]
    near [dict get $g cg] 2e-12 0.02e-12 Cg
    near [dict get $g rz] 3.3e3 33 Rz
    near [dict get $g cz] 40e-12 0.4e-12 Cz
    # Rz a tenth reads a tenth
    gate_table [mpath gate10.dat] 2e-12 330 40e-12
    near [dict get [mfit::gate_node [meas::read_table [mpath gate10.dat]]] rz] 330 4 "Rz/10"
}

# The gate's ratio to vout, alpha jw tau / (1 + jw tau).
proc coupling_table {path alpha tau} {
    set rows {}
    for {set d -40} {$d <= 70} {incr d} {
        set f [expr {pow(10, $d / 10.0)}]
        set x [expr {2 * acos(-1) * $f * $tau}]
        set h [meas::cdiv [list 0 [expr {$alpha * $x}]] [list 1 $x]]
        lappend rows [list $f {*}$h]
    }
    mwrite $path {frequency gp_re gp_im} $rows
}

test model_coupling_known {
    coupling_table [mpath cpl.dat] 0.8 5e-3
    set c [mfit::coupling [meas::read_table [mpath cpl.dat]]]
    near [dict get $c alpha] 0.8 0.005 alpha
    near [dict get $c tau] 5e-3 0.3e-3 tau
    coupling_table [mpath cpl2.dat] 0.4 50e-3
    set c [mfit::coupling [meas::read_table [mpath cpl2.dat]]]
    near [dict get $c alpha] 0.4 0.005 "alpha halved"
    near [dict get $c tau] 50e-3 3e-3 "tau x10"
}

test model_coupling_no_corner {
    coupling_table [mpath cpl3.dat] 0.8 1e6
    fails {mfit::coupling [meas::read_table [mpath cpl3.dat]]} {*1/sqrt(2)*}
}

# EA: fb ramp 1.0 -> 1.4 V from 10 to 50 us, i = itail tanh(gm (fb - vref) / itail)
proc ea_record {path gm sign} {
    set rows {}
    for {set k 0} {$k <= 500} {incr k} {
        set t [expr {$k * 0.1e-6}]
        set fb [lin [expr {$t * 1e6}] 10 40 1.0 1.4]
        if {$t < 10e-6} { set fb 1.1 }
        set x [expr {$gm * ($fb - 1.2) / 8e-6}]
        lappend rows [list $t $fb [expr {$sign * 8e-6 * tanh($x)}]]
    }
    mwrite $path {time fb iea} $rows
}

test model_ea_known {
    ea_record [mpath ea.dat] 100e-6 1
    set e [mfit::ea [mpath ea.dat] 1.2 10e-6 50e-6]
    near [dict get $e gm] 100e-6 3e-6 gm
    ea_record [mpath ea2.dat] 50e-6 1
    near [dict get [mfit::ea [mpath ea2.dat] 1.2 10e-6 50e-6] gm] 50e-6 1.5e-6 "gm halved"
}

test model_ea_wrong_sign {
    ea_record [mpath eaneg.dat] 100e-6 -1
    fails {mfit::ea [mpath eaneg.dat] 1.2 10e-6 50e-6} {*does not rise*}
}

# boost: vout 1.8 -> 1.45 V (1 to 3 us), then to 2.1 V (at 7 us); the gate swings
# alpha times vout's; i = -k (swing)^2 sign(swing) scaled by sign.
proc boost_record {path alpha sign} {
    set rows {}
    for {set k 0} {$k <= 800} {incr k} {
        set t [expr {$k * 0.01}]
        set vo [expr {[lin $t 1 2 1.8 1.45] + [lin $t 3 4 0 0.65]}]
        set d [expr {$alpha * ($vo - 1.8)}]
        set i [expr {$sign * 0.01 * $d * abs($d)}]
        lappend rows [list [expr {$t * 1e-6}] $vo [expr {0.8 + $d}] [expr {0.8 + $d}] [expr {1e-7 + $i}]]
    }
    mwrite $path {time vo gp gn ib} $rows
}

test model_boost_known {
    boost_record [mpath b.dat] 0.8 1
    set b [mfit::boost [mpath b.dat] 7e-6]
    # swing -0.28 V: -0.01 * 0.0784 = -784 uA
    near [lindex [dict get $b dv] 0] -0.28 0.01 "least swing"
    near [lindex [dict get $b i] 0] -784e-6 40e-6 "current at the least swing"
    near [lindex [dict get $b dv] end] 0.24 0.01 "largest swing"
    near [mfit::interp [dict get $b dv] [dict get $b i] -0.1] -100e-6 5e-6 "at -0.1 V"
}

test model_boost_wrong_sign {
    boost_record [mpath bneg.dat] 0.8 -1
    fails {mfit::boost [mpath bneg.dat] 7e-6} {*no current out of vg*}
}

test model_boost_missing {
    fails {mfit::boost [mpath nob.dat] 7e-6} {*missing*}
    mwrite [mpath bcol.dat] {time vo gn ib} [lrepeat 20 {0 1.8 0.8 0}]
    fails {mfit::boost [mpath bcol.dat] 7e-6} {*gp*}
}

# pass: nested sweep, vg inner 0..3 V step 0.1, vpd outer 0..3 step 0.5; square law
# i = 0.5 k (vsg - 1)^2 in saturation, k = 0.08, triode below.
proc pass_record {path} {
    set rows {}
    for {set p 0} {$p <= 6} {incr p} {
        set vpd [expr {0.5 * $p}]
        for {set g 0} {$g <= 30} {incr g} {
            set vg [expr {0.1 * $g}]
            set vov [expr {3.0 - $vg - 1.0}]
            set vsd [expr {3.0 - $vpd}]
            if {$vov <= 0} { set i 0.0 } elseif {$vsd < $vov} {
                set i [expr {0.08 * ($vov - $vsd / 2) * $vsd}]
            } else { set i [expr {0.04 * $vov * $vov}] }
            lappend rows [list $vg $vpd $i [expr {$vg < 0.5 ? 1e-6 : 0.0}]]
        }
    }
    mwrite $path {v-sweep vpds ipass ivg} $rows
}

test model_pass_table_known {
    pass_record [mpath pass.dat]
    set pt [mfit::pass_table [mpath pass.dat] 3.0]
    same [llength [dict get $pt vsg]] 31 "vsg points"
    same [llength [dict get $pt vsd]] 7 "vsd points"
    near [mfit::pass_i $pt 1.5 2.0] 0.01 1e-4 "saturation at vsg 1.5"
    near [mfit::pass_i $pt 2.0 0.5] [expr {0.08 * 0.75 * 0.5}] 1e-4 "triode at vsd 0.5"
    # vsg for 5 mA at vsd 1.2: 1 + sqrt(0.005 / 0.04), within the 0.1 V grid's chord error
    near [mfit::vsg_for $pt 1.2 5e-3] [expr {1 + sqrt(0.125)}] 0.01 "vsg at 5 mA"
    near [lindex [dict get $pt lim] end] 1e-6 1e-9 "clamp at the largest vsg"
    near [lindex [dict get $pt lim] 0] 0.0 1e-9 "clamp at vsg 0"
}

test model_pass_table_bad {
    fails {mfit::pass_table [mpath nopass.dat] 3.0} {*missing*}
    mwrite [mpath pass1.dat] {v-sweep vpds ipass ivg} {{0 0 0 0} {0.1 0 0 0} {0.2 0 0 0} {0.3 0 0 0}}
    fails {mfit::pass_table [mpath pass1.dat] 3.0} {*vpd steps*}
    pass_record [mpath pass2.dat]
    fails {mfit::vsg_for [mfit::pass_table [mpath pass2.dat] 3.0] 1.2 1.0} {*not reached*}
}

test model_params_file {
    mfit::write_params [mpath p.txt] {cout 1.2e-10 gm 1e-4}
    set fh [open [mpath p.txt] r]
    set text [read $fh]
    close $fh
    same [string trim $text] "cout 1.2e-10\ngm 0.0001" "file text"
    fails {mfit::write_params [mpath p2.txt] {cout nan}} {*not a finite number*}
    fails {mfit::write_params [mpath p3.txt] {Bad-name 1}} {*bad parameter name*}
}

file delete -force $::mbase
