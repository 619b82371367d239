# Tests of the datasheet's measurement code, run by tests/run.tcl from the repo
# root: the noise shares (benches/meas/meas.tcl meas::noise, post.tcl noise), the
# plot curves (meas::unwrap_deg, meas::bode, scripts/plotdata.tcl) and the
# table's corner columns (scripts/datasheet.tcl). Known answers in tests/cases/;
# broken copies are made in a scratch folder.

source benches/meas/meas.tcl
source scripts/datasheet.tcl

set ::ds_base [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                   nepra-ds-test-[pid]]
file delete -force $::ds_base
file mkdir $::ds_base

proc ds_scratch {name} {
    set d [file join $::ds_base $name]
    file delete -force $d
    file mkdir $d
    return $d
}
proc ds_lines {path} {
    set fh [open $path r]; set l [split [string trim [read $fh]] \n]; close $fh
    return $l
}
proc ds_write {path lines} {
    set fh [open $path w]; puts $fh [join $lines \n]; close $fh
}
# A run folder holding the case's shares with lines rewritten by the script
# body (a command taking and returning the list of lines).
proc ds_noise_case {name {edit {}}} {
    set d [ds_scratch $name]
    set lines [ds_lines tests/cases/noise_shares.txt]
    if {$edit ne ""} { set lines [{*}$edit $lines] }
    ds_write [file join $d noise_shares.txt] $lines
    return $d
}
# Run a Tcl script file with arguments: returns {exit-code stdout stderr}.
proc ds_run {args} {
    set rc 0
    if {[catch {exec [info nameofexecutable] {*}$args} out opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $rc $out]
}

# noise shares

test noise_known_shares {
    set f [dict create {*}[meas::noise [ds_noise_case known]]]
    near [dict get $f noise_neg_uv] 1.0 1e-6 noise_neg_uv
    same [dict get $f noise_neg_devices] 1 noise_neg_devices
    near [dict get $f noise_nonneg_uv] [expr {1e6 * sqrt(4.235e-10)}] 1e-6 noise_nonneg_uv
    near [dict get $f noise_poly_uv] [expr {1e6 * sqrt(2.25e-11)}] 1e-6 noise_poly_uv
    near [dict get $f noise_bench_r_uv] 1.0 1e-6 noise_bench_r_uv
}

test noise_order_of_lines_does_not_matter {
    set a [meas::noise [ds_noise_case fwd]]
    set b [meas::noise [ds_noise_case rev {apply {{l} {lreverse $l}}}]]
    same [dict get $b noise_neg_uv] [dict get $a noise_neg_uv] noise_neg_uv
    same [dict get $b noise_nonneg_uv] [dict get $a noise_nonneg_uv] noise_nonneg_uv
}

test noise_negative_share_read_as_positive_fails {
    set d [ds_noise_case flipped {apply {{l} {
        lmap x $l {regsub {nfet_g5v0d10v5 = -1} $x {nfet_g5v0d10v5 = 1}}
    }}}]
    fails {meas::noise $d} {*add up*}
}

test noise_two_negative_shares_counted {
    set d [ds_noise_case twoneg {apply {{l} {
        set l [lmap x $l {regsub {^onoise_total = .*} $x {onoise_total = 4.205e-10}}]
        lappend l "onoise_total.m.xdut.xls1.xnb1.msky130_fd_pr__nfet_g5v0d10v5 = -2.0e-12"
    }}}]
    set f [dict create {*}[meas::noise $d]]
    same [dict get $f noise_neg_devices] 2 noise_neg_devices
    near [dict get $f noise_neg_uv] [expr {sqrt(3.0)}] 1e-6 noise_neg_uv
}

test noise_garbled_line_fails {
    set d [ds_noise_case garbled {apply {{l} {
        lmap x $l {regsub {^onoise_total_rref = .*} $x {onoise_total_rref = nan}}
    }}}]
    fails {meas::noise $d} {*not 'name = number'*}
}

test noise_missing_total_fails {
    set d [ds_noise_case nototal {apply {{l} {lsearch -all -inline -not -regexp $l {^onoise_total = }}}}]
    fails {meas::noise $d} {*no onoise_total*}
}

test noise_silent_resistors_fail {
    set d [ds_noise_case silent {apply {{l} {
        set l [lmap x $l {regsub {^(onoise_total_r\.xdut\S*rbody) = .*} $x {\1 = 0.0}}]
        lmap x $l {regsub {^onoise_total = .*} $x {onoise_total = 4.0e-10}}
    }}}]
    fails {meas::noise $d} {*make no noise*}
}

test noise_missing_file_fails {
    fails {meas::noise [ds_scratch empty]} {*missing*}
}

test noise_post_prints_figures {
    set ::env(SIGNOFF_DIR) [ds_noise_case post]
    lassign [ds_run benches/meas/post.tcl noise] rc out
    same $rc 0 "post.tcl noise exit"
    same [lmap line [split [string trim $out] \n] {lindex $line 0}] \
        {noise_neg_uv noise_neg_devices noise_nonneg_uv noise_poly_uv noise_bench_r_uv} figures
}

# plot curves

test unwrap_both_directions {
    same [meas::unwrap_deg {170 -170 -150}] {170 190 210} "upward wrap"
    same [meas::unwrap_deg {-170 170 150}] {-170 -190 -210} "downward wrap"
    fails {meas::unwrap_deg {10 x}} {*not a number*}
}

test bode_known_pole {
    set f {10 1000 1e6}
    set H [lmap x $f {meas::cdiv {10 0} [list 1 [expr {$x / 1000.0}]]}]
    set rows [meas::bode $f $H]
    near [lindex $rows 0 1] 20.0 0.01 "dB well below the pole"
    near [lindex $rows 1 1] [expr {20 * log10(10 / sqrt(2))}] 1e-6 "dB at the pole"
    near [lindex $rows 1 2] -45.0 1e-6 "phase at the pole"
    near [lindex $rows 2 2] -89.94 0.01 "phase far above"
    fails {meas::bode {1 2} {{1 0} {0 0}}} {*zero response*}
}

test plotdata_psrr_known_and_missing {
    set d [ds_scratch psrr]
    set fh [open [file join $d psrr.dat] w]
    puts $fh " frequency vout_re vout_im vin_re vin_im vg_re vg_im"
    foreach f {1e3 1e4 1e5} { puts $fh " $f 0.1 0 1 0 1 0" }
    close $fh
    set out [file join $d out.dat]
    lassign [ds_run scripts/plotdata.tcl psrr $d $out] rc msg
    same $rc 0 "plotdata psrr exit ($msg)"
    set rows [lrange [ds_lines $out] 1 end]
    same [llength $rows] 3 rows
    near [lindex $rows 1 1] 20.0 1e-4 "psrr of vout = vin / 10"
    lassign [ds_run scripts/plotdata.tcl psrr [ds_scratch nopsrr] $out] rc msg
    if {$rc == 0} { error "plotdata psrr succeeded on an empty folder" }
}

# corner columns

test columns_pick_least_and_greatest_either_order {
    set a [ds::columns {{tt 1.0} {slow_cold 0.5} {fast_hot 2.0}}]
    set b [ds::columns {{fast_hot 2.0} {tt 1.0} {slow_cold 0.5}}]
    same $a $b "order of corners"
    same [dict get $a min] 0.5 min
    same [dict get $a typ] 1.0 typ
    same [dict get $a max] 2.0 max
    same [dict get $a min_at] slow_cold min_at
    same [dict get $a max_at] fast_hot max_at
}

test columns_negative_values_keep_their_sign {
    set a [ds::columns {{tt -1.0} {slow_cold -3.0} {fast_hot 2.0}}]
    same [dict get $a min] -3.0 min
    same [dict get $a max] 2.0 max
}

test columns_tt_alone_has_no_range {
    set a [ds::columns {{tt 4.0}}]
    same [dict get $a typ] 4.0 typ
    same [dict get $a min] "" min
    same [dict get $a max] "" max
}

test columns_reject_garbled_values {
    fails {ds::columns {{tt abc}}} {*not a number*}
    fails {ds::columns {}} {*no value*}
}

test fill_replaces_between_markers {
    set t "a\n<!-- generated:x -->\nold\n<!-- end:x -->\nb\n"
    same [ds::fill $t x {new1 new2}] "a\n<!-- generated:x -->\nnew1\nnew2\n<!-- end:x -->\nb\n" filled
    fails {ds::fill $t y {z}} {*no single section*}
    fails {ds::fill "<!-- end:x -->\n<!-- generated:x -->" x {z}} {*no single section*}
    fails {ds::fill "$t$t" x {z}} {*no single section*}
}

file delete -force $::ds_base

test cond_words_follow_the_settings {
    same [ds::cond shutdown_current "temp=27 vdd=3.6"] \
        "temp=27 vdd=3.6; vin and vddl pins, clock running; the bias source's 2 uA into ibias not counted" shutdown_current
    same [ds::cond shutdown_current ""] \
        "vin and vddl pins, clock running; the bias source's 2 uA into ibias not counted" "shutdown_current alone"
    same [ds::cond undershoot "temp=125 vdd=2.2"] "temp=125 vdd=2.2" "a row without words"
}

test run_figures_from_a_deck_or_a_command {
    set d [ds_scratch rf_deck]
    ds_write [file join $d run.log] {{x = 1.5} {noise} {y = 2e-3}}
    ds_write [file join $d post.log] {{z = 7}}
    set f [ds::run_figures $d]
    same [dict get $f x] 1.5 "deck x"; same [dict get $f y] 2e-3 "deck y"; same [dict get $f z] 7 "post z"
    set d [ds_scratch rf_cmd]
    ds_write [file join $d command.log] {{fc_khz = 120.5}}
    same [dict get [ds::run_figures $d] fc_khz] 120.5 "command fc_khz"
    fails {ds::run_figures [ds_scratch rf_none]} {*neither run.log nor command.log*}
}

test spec_table_sample_rows_in_one_line {
    # two samples at two corners in either order: one line, the least and greatest of all
    set spec [list [dict create name ds figure dc.ds_mv about "settled" unit mV min "" max 0.2 stretch 0]]
    set items [dict create ds [dict create status fail text "missed" pending "open"]]
    foreach order {fwd rev} {
        set v {{{tt iload=0.005 vdd=3.6 sample 1} 0.05 mV} {{tt iload=0.005 vdd=3.6 sample 2} 0.01 mV}
               {{fast_hot iload=0.005 vdd=3.6 sample 1} 0.9 mV} {{fast_hot iload=0.005 vdd=3.6 sample 2} 0.7 mV}}
        if {$order eq "rev"} { set v [lreverse $v] }
        set lines [ds::spec_table $spec $items {} [dict create ds $v]]
        same [llength $lines] 3 "$order: header, rule and one row"
        set cells [lmap x [split [lindex $lines 2] |] {string trim $x}]
        same [lindex $cells 2] "iload=0.005 vdd=3.6, each of 2 samples" "$order: conditions"
        same [lindex $cells 3] "0.01 (tt)" "$order: min"
        same [lindex $cells 4] "0.01 .. 0.05" "$order: typ"
        same [lindex $cells 5] "0.9 (fast_hot)" "$order: max"
        same [lindex $cells 8] "unmet (pending)" "$order: status"
    }
}
