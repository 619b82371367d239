# model bench, one corner: the model against the transistors

set root [pwd]
source [file join $root benches meas model.tcl]
source [file join $root scripts files.tcl]

proc fail {msg} {
    puts stderr "model_bench: $msg"
    exit 1
}

foreach var {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($var)] || $env($var) eq ""} { fail "$var is not set" }
}
set dir $env(SIGNOFF_DIR)
set vin $env(SIGNOFF_VDD)
if {![file isdirectory $dir]} { fail "SIGNOFF_DIR '$dir' is not a folder" }
if {![string is double -strict $vin] || $vin < 1.8 || $vin > 5.0} { fail "SIGNOFF_VDD '$vin' out of range" }
foreach f [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file readable $f]} { fail "$f: missing" }
}
foreach tool {ngspice verilator} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on the path" }
}

if {[catch {ana_only [slurp [file join $root cells nepra_ana.spice]]} sub]} { fail $sub }
spit [file join $dir ana.spice] "* nepra_ana from cells/nepra_ana.spice, without its includes\n$sub\n"

# the simulator's settings as signoff's own runs have them
spit [file join $dir .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# A deck from benches/model/NAME.spice with its @KEY@ fields filled, run in the folder.
proc run_deck {name fields} {
    global root dir env
    set text [slurp [file join $root benches model $name.spice]]
    set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
                 @ANA@ [file join $dir ana.spice] @LOAD@ [file join $root benches load.spice]]
    foreach {k v} $fields { lappend map @$k@ $v }
    set text [string map $map $text]
    if {[regexp {@[A-Z]+@} $text field]} { fail "$name.spice: field $field not filled" }
    spit [file join $dir $name.cir] $text
    set cwd [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $name.cir -o $name.log 2>@1} msg]
    cd $cwd
    set log [slurp [file join $dir $name.log]]
    if {$rc || [regexp -line {^Error|^ERROR|[Ee]rror:|doAnalyses: |Timestep too small|simulation\(s\) aborted} $log line]} {
        fail "$name: ngspice failed ([expr {$rc ? [lindex [split $msg \n] 0] : $line}]); see $dir/$name.log"
    }
    return $log
}

# the model's step bench, built in the run folder while the transistors run
set vl [open "|verilator --binary --timing -O2 -Wno-fatal --top-module nepra_step_tb \
    -Mdir [file join $dir obj] -o nepra_step [file join $root model nepra_step_tb.sv] \
    [file join $root model nepra.sv] 2>@1" r]

if {[catch {
    # pass: current against vsg and vsd, the clamp
    run_deck pass_dc [list VIN $vin]
    set pt [mfit::pass_table [file join $dir pass_dc.dat] $vin]
    set vsd [expr {$vin - 1.8}]
    set vgop [expr {$vin - [mfit::vsg_for $pt $vsd 0.5e-3]}]
    set vghi [expr {$vin - [mfit::vsg_for $pt $vsd 5e-3]}]

    # the preset's vg with the bias on and the pass off
    run_deck preset {}
    set pre [meas::read_table [file join $dir preset.dat] 1]
    set vsg_pre [expr {$vin - [lindex [meas::col $pre vgpre] 0]}]
    if {!($vsg_pre > 0 && $vsg_pre < $vin)} { error "preset: vsg $vsg_pre V outside 0 .. vin" }

    # core (EA, boost), pass gate node, output node
    run_deck blocks [list VGOP [format %.6f $vgop] VGHI [format %.6f $vghi]]
    set op [meas::read_table [file join $dir blocks_op.dat] 1]
    set vo [lindex [meas::col $op cvo] 0]
    set kfb [lindex [meas::col $op fbratio] 0]
    set rdiv [expr {$vo / [lindex [meas::col $op idiv] 0]}]
    # ramps of benches/model/blocks.spice: fb rises from 10 to 50 us, vout's ends at 7 us
    set ea [mfit::ea [file join $dir blocks_tran.dat] 1.2 10e-6 50e-6]
    set bst [mfit::boost [file join $dir blocks_tran.dat] 7e-6]
    set ac [meas::read_table [file join $dir blocks_ac.dat] 10]
    # the EA's output resistance (with the held boost's mirrors) from vg's admittance
    set ro [expr {1.0 / [dict get [mfit::ac_row $ac 10] yv_re]}]
    if {!($ro > 0)} { fail "EA output resistance not positive" }
    set cpl [mfit::coupling $ac]
    set gate [mfit::gate_node $ac]
    set r10 [mfit::ac_row $ac 1e7]
    set r1 [mfit::ac_row $ac 1e6]
    # vg: the pass's gate, the core's output, the strap (cw_vg in nepra_ana)
    set cvg [expr {[dict get $gate cg] + [mfit::cap $r10 yv] + 30e-15}]
    set cgd [mfit::cap $r10 ygd]
    # vout: divider and 100 pF, core (Cc), pass drain, the chip's load, straps
    set cout [expr {[mfit::cap $r1 yf] + [mfit::cap $r1 yc] + [mfit::cap $r1 ypd] \
                        + [mfit::cap $r1 yl] + 150e-15}]

    # transistors: the same load step as benches/loadstep.spice
    set log [run_deck loadstep {}]
    if {![regexp -line {^vout_pre_v\s*=\s*(\S+)} $log -> vpre] || ![meas::number $vpre]} {
        error "loadstep: no vout_pre_v in its log"
    }
    set utran [mfit::undershoot [file join $dir tran_step.dat]]
} msg]} {
    catch {close $vl}
    fail $msg
}

set vlog [read $vl]
if {[catch {close $vl} msg]} {
    spit [file join $dir verilator.log] $vlog
    fail "Verilator failed: see $dir/verilator.log"
}
spit [file join $dir verilator.log] $vlog

set params [list cout $cout rdiv $rdiv kfb $kfb cvg $cvg cgd $cgd \
                rz [dict get $gate rz] cz [dict get $gate cz] \
                ro $ro vg_ea0 $vghi \
                alpha [dict get $cpl alpha] tau_pr [dict get $cpl tau] vsg_pre $vsg_pre]
lappend params pass_nsg [llength [dict get $pt vsg]] pass_nsd [llength [dict get $pt vsd]]
set a 0
foreach x [dict get $pt vsg] row [dict get $pt i] lim [dict get $pt lim] {
    lappend params pass_vsg_$a $x lim_i_$a $lim
    set b 0
    foreach y $row { lappend params pass_i_${a}_$b $y; incr b }
    incr a
}
set b 0
foreach y [dict get $pt vsd] { lappend params pass_vsd_$b $y; incr b }
lappend params ea_n [llength [dict get $ea dv]]
set k 0
foreach x [dict get $ea dv] y [dict get $ea i] { lappend params ea_dv_$k $x ea_i_$k $y; incr k }
lappend params boost_n [llength [dict get $bst dv]]
set k 0
foreach x [dict get $bst dv] y [dict get $bst i] { lappend params boost_dv_$k $x boost_i_$k $y; incr k }

set pfile [file join $dir nepra_params.txt]
if {[catch {mfit::write_params $pfile $params} msg]} { fail $msg }

set step [file join $dir model_step.dat]
if {[catch {exec [file join $dir obj nepra_step] +nepra_params=$pfile +vin=$vin +out=$step \
                 > [file join $dir model.log] 2>@1} msg]} {
    fail "model run failed ([lindex [split $msg \n] 0]); see $dir/model.log"
}
if {[catch {mfit::undershoot $step} umodel]} { fail $umodel }
if {[catch {meas::err_pct $umodel $utran} err]} { fail $err }

puts [format "undershoot_model_mv = %.6g" $umodel]
puts [format "undershoot_tran_mv = %.6g" $utran]
puts [format "vout_pre_v = %.6g" $vpre]
puts [format "undershoot_err_pct = %.6g" $err]
puts [format "gm_us = %.6g" [expr {1e6 * [dict get $ea gm]}]]
puts [format "ro_mohm = %.6g" [expr {1e-6 * $ro}]]
puts [format "alpha = %.6g" [dict get $cpl alpha]]
puts [format "tau_pr_ms = %.6g" [expr {1e3 * [dict get $cpl tau]}]]
puts [format "boost_min_ua = %.6g" [expr {1e6 * [lindex [dict get $bst i] 0]}]]
puts [format "cout_pf = %.6g" [expr {1e12 * $cout}]]
puts [format "cvg_pf = %.6g" [expr {1e12 * $cvg}]]
puts [format "rz_kohm = %.6g" [expr {1e-3 * [dict get $gate rz]}]]
puts [format "cz_pf = %.6g" [expr {1e12 * [dict get $gate cz]}]]
puts [format "vsg_pre_v = %.6g" $vsg_pre]
exit 0
