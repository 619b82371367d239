source benches/meas/meas.tcl

set ::base [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                nepra-meas-test-[pid]]
file delete -force $::base
file mkdir $::base
set ::pi [expr {acos(-1)}]

# helpers

# A fresh scratch folder.
proc scratch {name} {
    set d [file join $::base $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# Write a table as ngspice's wrdata does (header of names, one row a line).
proc write_table {path names rows} {
    set fh [open $path w]
    puts $fh " [join [lmap n $names {format %-22s $n}] { }]"
    foreach row $rows {
        puts $fh " [join [lmap v $row {format %.15e $v}] {  }]"
    }
    close $fh
}

# Sample a record: t from 0 to tstop (us) in steps of dt (us); gen is called
# with t in us and returns the other columns' values. Time is written in s.
proc write_record {path tstop dt names gen} {
    set rows {}
    set n [expr {int(round($tstop / $dt))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $dt}]
        lappend rows [list [expr {$t * 1e-6}] {*}[{*}$gen $t]]
    }
    write_table $path [list time {*}$names] $rows
}

# A linear ramp from v0 to v1 over [t0, t0 + dur].
proc ramp {t t0 dur v0 v1} {
    if {$t <= $t0} { return $v0 }
    if {$t >= $t0 + $dur} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / $dur}]
}

# A 1.8 V logic level rising at ton and falling at toff (us), 10 ns edges
# centred on those times (so it crosses 0.9 V exactly there).
proc logic {t ton {toff Inf}} {
    if {$t < $toff - 0.005} {
        return [ramp $t [expr {$ton - 0.005}] 0.01 0.0 1.8]
    }
    return [ramp $t [expr {$toff - 0.005}] 0.01 1.8 0.0]
}

# A 1.8 V clock of period 0.8 us rising at 0.2 + 0.8k us (10 ns edges centred
# on the crossings), and its phase in radians from the rising edge.
proc clk {t} {
    set u [expr {fmod($t + 0.6, 0.8)}]
    if {$u < 0.005} { return [expr {1.8 * (0.5 + $u / 0.01)}] }
    if {$u < 0.395} { return 1.8 }
    if {$u < 0.405} { return [expr {1.8 * (0.5 - ($u - 0.4) / 0.01)}] }
    if {$u < 0.795} { return 0.0 }
    return [expr {1.8 * (0.5 + ($u - 0.8) / 0.01)}]
}
proc clk_phase {t} { expr {2 * $::pi * ($t - 0.2) / 0.8} }

# Rewrite a table file: drop a column, or put text in place of one value.
proc drop_column {path name} {
    set fh [open $path r]; set lines [split [string trim [read $fh]] \n]; close $fh
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set k [lsearch -exact $names $name]
    if {$k < 0} { error "drop_column: no column $name in $path" }
    set out {}
    foreach line $lines {
        lappend out " [join [lreplace [regexp -all -inline {\S+} $line] $k $k] {  }]"
    }
    set fh [open $path w]; puts $fh [join $out \n]; close $fh
}
proc garble {path row col text} {
    set fh [open $path r]; set lines [split [string trim [read $fh]] \n]; close $fh
    set vals [regexp -all -inline {\S+} [lindex $lines $row]]
    lset lines $row " [join [lreplace $vals $col $col $text] {  }]"
    set fh [open $path w]; puts $fh [join $lines \n]; close $fh
}

# Copy tests/cases/NAME into dir as FILE.
proc copy_case {name dir file} {
    file copy -force [file join tests cases $name] [file join $dir $file]
}

# Run post.tcl for bench on folder dir: returns {exit-code stdout stderr}.
proc run_post {bench dir} {
    set ::env(SIGNOFF_DIR) $dir
    set outf [file join $::base post.out]
    set errf [file join $::base post.err]
    set rc 0
    if {[catch {exec [info nameofexecutable] benches/meas/post.tcl {*}$bench > $outf 2> $errf}]} {
        set rc [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    set fh [open $outf]; set out [read $fh]; close $fh
    set fh [open $errf]; set err [read $fh]; close $fh
    return [list $rc $out $err]
}

# post.tcl must succeed and print these figures, in this order, and only them.
proc post_prints {bench dir names} {
    lassign [run_post $bench $dir] rc out err
    if {$rc != 0} { error "post.tcl $bench failed: $err" }
    set got {}
    foreach line [split [string trim $out] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![meas::number $value]} {
            error "post.tcl $bench printed a bad line: '$line'"
        }
        lappend got $name
    }
    same $got $names "figures of $bench"
}

# post.tcl must fail: non-zero exit, a message on stderr, no figure on stdout.
proc post_fails {bench dir {pattern *}} {
    lassign [run_post $bench $dir] rc out err
    if {$rc == 0} { error "post.tcl $bench succeeded on a broken record" }
    if {[string trim $out] ne ""} { error "post.tcl $bench printed figures on failure: $out" }
    if {[string trim $err] eq ""} { error "post.tcl $bench failed without a message" }
    if {![string match -nocase $pattern $err]} {
        error "post.tcl $bench: message '[string trim $err]' does not match '$pattern'"
    }
}

# Figures as a dict, from a measurement proc's flat list (last value wins).
proc figs {result} { return [dict create {*}$result] }

# generators

# loadstep.dat: iload 0.5 mA, rise 3.0-3.2 us to 5 mA, fall 10.0-10.2 us back;
# edge starts (1% of the swing) at 3.002 and 10.002 us. vout 1.8 V, dips by
# dip (V) over 100 ns, recovers exponentially (tau1, us) to 1.79 V; after the
# fall it rises by peak (V) over 100 ns and decays (tau2) to 1.8 V.
proc gen_loadstep {dir dip peak tau1 tau2 {iload_gen iload_std}} {
    write_record [file join $dir loadstep.dat] 20 0.002 {vout iload} \
        [list loadstep_point $dip $peak $tau1 $tau2 $iload_gen]
}
proc iload_std {t} {
    expr {$t < 6 ? [ramp $t 3.0 0.2 0.5e-3 5e-3] : [ramp $t 10.0 0.2 5e-3 0.5e-3]}
}
proc loadstep_point {dip peak tau1 tau2 iload_gen t} {
    set vmin [expr {1.8 - $dip}]
    set vtop [expr {1.79 + $peak}]
    if {$t < 3.002} {
        set v 1.8
    } elseif {$t < 3.102} {
        set v [expr {1.8 - $dip * ($t - 3.002) / 0.1}]
    } elseif {$t < 10.002} {
        set v [expr {1.79 - (1.79 - $vmin) * exp(-($t - 3.102) / $tau1)}]
    } elseif {$t < 10.102} {
        set v [expr {1.79 + $peak * ($t - 10.002) / 0.1}]
    } else {
        set v [expr {1.8 + ($vtop - 1.8) * exp(-($t - 10.102) / $tau2)}]
    }
    return [list $v [{*}$iload_gen $t]]
}
# Expected settling times (us) of that record.
proc settle_rise_expect {dip tau1} {
    expr {0.1 + $tau1 * log((1.79 - (1.8 - $dip)) / (0.01 * 1.79))}
}
proc settle_fall_expect {peak tau2} {
    expr {0.1 + $tau2 * log((1.79 + $peak - 1.8) / (0.01 * 1.8))}
}

# Loop-gain probe records for a given T(f), as a circuit with self-admittances
# y11, y22, reverse transmission y21 and forward y12 = T (y11 + y22) - y21
# would give them (the probe equations of meas::tian, solved forwards).
proc write_loop {path freqs tlist} {
    set rows {}
    foreach f $freqs T $tlist {
        set y11 [list 1e-4 [expr {2 * $::pi * $f * 1e-12}]]
        set y22 [list 2e-4 [expr {2 * $::pi * $f * 5e-12}]]
        set y21 [list 3e-5 [expr {2 * $::pi * $f * 0.3e-12}]]
        set y12 [meas::csub [meas::cmul $T [meas::cadd $y11 $y22]] $y21]
        set S [meas::cadd [meas::cadd $y11 $y12] [meas::cadd $y21 $y22]]
        set vb1 [meas::cdiv [meas::cmul {-1 0} [meas::cadd $y11 $y21]] $S]
        set va1 [meas::cadd $vb1 {1 0}]
        set i1 [meas::cadd [meas::cmul $y21 $va1] [meas::cmul $y22 $vb1]]
        set v2 [meas::cdiv {1 0} $S]
        set i2 [meas::cmul {-1 0} [meas::cmul [meas::cadd $y11 $y12] $v2]]
        lappend rows [list $f {*}$va1 {*}$vb1 {*}$i1 {*}$v2 {*}$v2 {*}$i2]
    }
    write_table $path {frequency va1_re va1_im vb1_re vb1_im it1_re it1_im
        va2_re va2_im vb2_re vb2_im it2_re it2_im} $rows
}

# T = t0 / prod (1 + j f/p) at each f.
proc poles_T {freqs t0 poles} {
    lmap f $freqs {
        set z [list $t0 0.0]
        foreach p $poles { set z [meas::cdiv $z [list 1.0 [expr {$f / $p}]]] }
        set z
    }
}
# Log-spaced frequencies, n a decade, from f0 to f1.
proc logf {f0 f1 n} {
    set out {}
    set k 0
    while {1} {
        set f [expr {$f0 * 10 ** ($k / double($n))}]
        if {$f > $f1 * 1.000001} break
        lappend out $f
        incr k
    }
    return $out
}
# Exact margins of t0 / prod (1 + j f/p) by bisection: {fc pm f180 gm_db}.
proc poles_margins {t0 poles} {
    set mag {{f t0 poles} {
        set m $t0
        foreach p $poles { set m [expr {$m / hypot(1, $f / $p)}] }
        return $m
    }}
    set ph {{f poles} {
        set s 0.0
        foreach p $poles { set s [expr {$s + atan($f / $p)}] }
        return [expr {-$s * 180 / acos(-1)}]
    }}
    lassign {1e-3 1e12} lo hi
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[apply $mag $mid $t0 $poles] > 1} { set lo $mid } else { set hi $mid }
    }
    set fc $lo
    lassign {1e-3 1e12} lo hi
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[apply $ph $mid $poles] > -180} { set lo $mid } else { set hi $mid }
    }
    set f180 $lo
    return [list $fc [expr {180 + [apply $ph $fc $poles]}] $f180 \
                [expr {-20 * log10([apply $mag $f180 $t0 $poles])}]]
}

# psrr.dat: vin = 2 at 30 deg; vout/vin = j 1e-4 f/1kHz (-40 dB at 100 kHz,
# -20 dB at 1 MHz); vg/vin = -3 dB with a phase lag. Sweep from 1.3 Hz, 7 points
# a decade, so 100 kHz and 1 MHz fall between points.
proc gen_psrr {dir {fmax 1e7}} {
    set vin [list [expr {2 * cos($::pi / 6)}] [expr {2 * sin($::pi / 6)}]]
    set rows {}
    foreach f [logf 1.3 $fmax 7] {
        set vout [meas::cmul $vin [list 0.0 [expr {1e-4 * $f / 1e3}]]]
        set g [expr {10 ** (-3 / 20.0)}]
        set vg [meas::cmul $vin [list [expr {$g * cos($f / 1e6)}] [expr {-$g * sin($f / 1e6)}]]]
        lappend rows [list $f {*}$vout {*}$vin {*}$vg]
    }
    write_table [file join $dir psrr.dat] {frequency vout_re vout_im vin_re vin_im vg_re vg_im} $rows
}

# system.dat, 0-60 us: en rises at 5 us; pgc at 20.5 us; clk edges at
# 0.2 + 0.8k us (21.0, 21.8, 22.6, 23.4 after pgc); boost_en rises at tboost,
# pg at tpg. vout: a 1.95 V spike at 1 us (before en), then from en a ramp to
# a 1.85 V peak at 10 us and a decay to 1.801 V. iload 5 mA; ivin = iload +
# 50 uA + clock-locked ripple (+3 mA before 30 us); ivddl = idd (2 uA) + ripple:
# iq over whole cycles = 50 + |idd| uA. vddl 1.8 V.
proc gen_system {dir {tpg 23.45} {tboost 22.65} {idd 2e-6}} {
    write_record [file join $dir system.dat] 60 0.005 \
        {vout en pg pgc boost_en clk ivin ivddl iload vddl} [list system_point $tpg $tboost $idd]
}
proc system_point {tpg tboost idd t} {
    if {$t >= 1.0 && $t < 1.1} {
        set vout 1.95
    } elseif {$t < 5.0} {
        set vout 0.0
    } elseif {$t < 10.0} {
        set vout [expr {1.85 * ($t - 5.0) / 5.0}]
    } else {
        set vout [expr {1.801 + 0.049 * exp(-($t - 10.0))}]
    }
    set ph [clk_phase $t]
    set ivin [expr {5e-3 + 50e-6 + 40e-6 * sin($ph) + ($t < 30 ? 3e-3 : 0.0)}]
    set ivddl [expr {$idd + 1e-6 * cos($ph)}]
    return [list $vout [logic $t 5.0] [logic $t $tpg] [logic $t 20.5] [logic $t $tboost] \
                [clk $t] $ivin $ivddl 5e-3 1.8]
}

# lvstress.dat, 0-10 us, beside tests/cases/lvstress_cells.spice (X0 nfet_01v8:
# d dip, g n1, s and b vss; X1 pfet_01v8_lvt: d vddl, g n3, s dip, b vddl; X2 a
# 5 V device on vin and n2, not judged): vddl 1.8 V, dip 0, vin and n2 3.6 V; n1
# a triangle from 0 at 2 us to n1pk (V) at 3 us and back to 0 at 4 us (X0's
# largest: n1pk); n3 0.5 V with a triangle down to -0.2 V at 6 us (X1's largest:
# |vg - vd| = 2.0 V, where vg - vd would read -2.0 and |vg - vs| 0.5).
proc gen_lvstress {dir n1pk} {
    copy_case lvstress_cells.spice $dir cells.spice
    write_record [file join $dir lvstress.dat] 10 0.01 {vss vddl vin dip n1 n2 n3} \
        [list lvstress_point $n1pk]
}
proc lvstress_point {n1pk t} {
    set n1 [expr {$t < 3 ? [ramp $t 2 1 0.0 $n1pk] : [ramp $t 3 1 $n1pk 0.0]}]
    set n3 [expr {$t < 6 ? [ramp $t 5 1 0.5 -0.2] : [ramp $t 6 1 -0.2 0.5]}]
    list 0.0 1.8 3.6 0.0 $n1 3.6 $n3
}

# shdn.dat, 0-30 us: ivin = -0.6 uA + ripple (+1 mA before 15 us), ivddl =
# +0.2 uA + ripple, vddl 1.8 V: rails of opposite sign, 0.6 and 0.2 uA each
# over whole cycles (their sum would read 0.4 uA).
proc gen_shdn {dir} {
    write_record [file join $dir shdn.dat] 30 0.005 {ivin ivddl clk vddl} shdn_point
}
proc shdn_point {t} {
    set ph [clk_phase $t]
    list [expr {-0.6e-6 + 0.3e-6 * sin($ph) + ($t < 15 ? 1e-3 : 0.0)}] \
        [expr {0.2e-6 + 0.1e-6 * sin(2 * $ph)}] [clk $t] 1.8
}

# pgcmp.dat, 0-200 us: vout 1.6 -> 1.8 V -> 1.6 V (2 mV/us); pgc rises where
# vout passes vr going up, falls where it passes vf going down.
proc gen_pgcmp {dir vr vf} {
    set tr [expr {($vr - 1.6) / 0.002}]
    set tf [expr {200 - ($vf - 1.6) / 0.002}]
    write_record [file join $dir pgcmp.dat] 200 0.01 {vout pgc vddl} [list pgcmp_point $tr $tf]
}
proc pgcmp_point {tr tf t} {
    set vout [expr {$t < 100 ? 1.6 + 0.002 * $t : 1.8 - 0.002 * ($t - 100)}]
    list $vout [logic $t $tr $tf] 1.8
}

# boost_bias.dat: one operating point.
proc gen_boost {dir names values} {
    write_table [file join $dir boost_bias.dat] $names [list $values]
}

# run_vmax.dat: vout 1.8 V with a 70 mV bump at 4 us.
proc gen_run_vmax {dir} {
    write_record [file join $dir run_vmax.dat] 10 0.01 {vout} \
        {apply {{t} {list [expr {1.8 + 0.07 * exp(-pow(($t - 4) / 0.5, 2))}]}}}
}

# recover.dat, 0-60 us: iload 20 mA, falling 20.0-20.2 us to 0.5 mA (start
# 20.02 us); pg falls at 5 us, rises again at tpg; vout: a 2.1 V spike at 1 us,
# 1.2 V in the overload, after it a ramp to a 1.95 V peak at 21 us and a decay
# to 1.8 V. With tdrop given, pg falls there instead of at 5 us (Inf: never).
proc gen_recover {dir {tpg 32.505} {tdrop 5.0}} {
    write_record [file join $dir recover.dat] 60 0.005 {vout pg iload pgc boost_en vddl} \
        [list recover_point $tpg $tdrop]
}
proc recover_point {tpg tdrop t} {
    if {$t >= 1.0 && $t < 1.1} {
        set vout 2.1
    } elseif {$t < 5.0} {
        set vout 1.8
    } elseif {$t < 20.02} {
        set vout 1.2
    } elseif {$t < 21.0} {
        set vout [expr {1.2 + 0.75 * ($t - 20.02) / 0.98}]
    } else {
        set vout [expr {1.8 + 0.15 * exp(-($t - 21.0))}]
    }
    if {$tdrop == Inf} {
        set pg 1.8
    } else {
        set pg [expr {$t < $tdrop + 0.5 ? [logic $t -1 $tdrop] : [logic $t $tpg]}]
    }
    list $vout $pg [ramp $t 20.0 0.2 20e-3 0.5e-3] $pg $pg 1.8
}

# pgstay.dat: pg peaks at 0.3 V at 2 us while vddl ramps.
proc gen_pgstay {dir} {
    write_record [file join $dir pgstay.dat] 5 0.01 {pg vddl} \
        {apply {{t} {list [expr {0.3 * exp(-pow(($t - 2) / 0.3, 2))}] [ramp $t 0 1 0 1.8]}}}
}

# reading

test read_header_and_numbers {
    set d [scratch read]
    set p [file join $d a.dat]
    write_table $p {time vout} {{0 1.5} {1e-9 -2.5e-3}}
    set tab [meas::read_table $p]
    same [dict get $tab names] {time vout}
    near [lindex [meas::col $tab vout] 1] -2.5e-3 1e-15
}

test read_rejects_repeated_column {
    set d [scratch read2]
    set p [file join $d a.dat]
    write_table $p {frequency v(out) v(out)} {{1 0 0} {2 0 0}}
    fails {meas::read_table $p} {*appears twice*}
}

test read_rejects_nan_inf_and_ragged_rows {
    set d [scratch read3]
    set p [file join $d a.dat]
    foreach bad {nan -nan inf 1e400 0x10 1.2.3} {
        write_table $p {time vout} {{0 1} {1 2}}
        garble $p 2 1 $bad
        fails {meas::read_table $p} "*not a finite number*"
    }
    set fh [open $p w]; puts $fh " time vout\n 0 1\n 1"; close $fh
    fails {meas::read_table $p} {*row 2 has 1 values*}
    set fh [open $p w]; puts $fh " 0 1\n 1 2"; close $fh
    fails {meas::read_table $p} {*not a header*}
}

# loadstep

test loadstep_known_dip_peak_settle {
    set d [scratch ls1]
    gen_loadstep $d 0.123 0.077 0.3 0.15
    set r [meas::loadstep $d]
    set f [figs $r]
    near [dict get $f undershoot_mv] 123 0.01 undershoot_mv
    near [dict get $f overshoot_mv] 77 0.01 overshoot_mv
    near [dict get $f settle_rise_us] [settle_rise_expect 0.123 0.3] 0.0003 settle_rise_us
    near [dict get $f settle_fall_us] [settle_fall_expect 0.077 0.15] 0.0003 settle_fall_us
    # settle_us twice: the rise's first, then the fall's
    near [lindex $r 5] [settle_rise_expect 0.123 0.3] 0.0003 "first settle_us"
    near [lindex $r 7] [settle_fall_expect 0.077 0.15] 0.0003 "second settle_us"
    same [lmap {n v} $r {set n}] {undershoot_mv overshoot_mv settle_us settle_us settle_rise_us settle_fall_us}
}

test loadstep_rise_settles_faster_than_fall {
    set d [scratch ls2]
    gen_loadstep $d 0.123 0.077 0.1 0.5
    set r [meas::loadstep $d]
    set sr [settle_rise_expect 0.123 0.1]
    set sf [settle_fall_expect 0.077 0.5]
    if {!($sr < $sf)} { error "test record: rise should settle first" }
    near [lindex $r 5] $sr 0.0003 "first settle_us (rise)"
    near [lindex $r 7] $sf 0.0003 "second settle_us (fall)"
    near [dict get [figs $r] settle_fall_us] $sf 0.0003 settle_fall_us
}

test loadstep_next_edge_starts_at_one_percent {
    # A 200 mV overshoot ramps up from the fall's first move: 20 ns in (the 10%
    # point) vout is already 36 mV up, outside the rise's 1% band. Judged up to the
    # fall's 1% point the rise still reads its own settling time, not the whole gap.
    set d [scratch ls6]
    gen_loadstep $d 0.123 0.2 0.3 0.15
    set f [figs [meas::loadstep $d]]
    near [dict get $f settle_rise_us] [settle_rise_expect 0.123 0.3] 0.0003 settle_rise_us
    near [dict get $f overshoot_mv] 200 0.01 overshoot_mv
}

test loadstep_flat_output_settles_at_once {
    set d [scratch ls3]
    gen_loadstep $d 0.0 0.01 0.1 0.1
    set f [figs [meas::loadstep $d]]
    near [dict get $f undershoot_mv] 10 1e-6 "undershoot_mv (the 10 mV load regulation)"
    near [dict get $f settle_rise_us] 0 1e-9 settle_rise_us
    near [dict get $f settle_fall_us] 0 1e-9 "settle_fall_us (10 mV: inside the band)"
}

test loadstep_post_prints_figures {
    set d [scratch ls4]
    gen_loadstep $d 0.123 0.077 0.3 0.15
    post_prints loadstep $d {undershoot_mv overshoot_mv settle_us settle_us settle_rise_us settle_fall_us}
}

test loadstep_two_rises_fail {
    set d [scratch ls5]
    gen_loadstep $d 0.123 0.077 0.3 0.15 {apply {{t} {
        expr {$t < 14 ? [iload_std $t] : [ramp $t 15.0 0.2 0.5e-3 5e-3]}}}}
    post_fails loadstep $d {*one rise followed by one fall*}
}

test loadstep_fall_before_rise_fails {
    set d [scratch ls6]
    gen_loadstep $d 0.123 0.077 0.3 0.15 {apply {{t} {
        expr {$t < 6 ? [ramp $t 3.0 0.2 5e-3 0.5e-3] : [ramp $t 10.0 0.2 0.5e-3 5e-3]}}}}
    post_fails loadstep $d {*one rise followed by one fall*}
}

test loadstep_short_lead_in_fails {
    set d [scratch ls7]
    gen_loadstep $d 0.123 0.077 0.3 0.15 {apply {{t} {
        expr {$t < 6 ? [ramp $t 0.5 0.2 0.5e-3 5e-3] : [ramp $t 10.0 0.2 5e-3 0.5e-3]}}}}
    post_fails loadstep $d {*less than 1 us before*}
}

test loadstep_no_step_fails {
    set d [scratch ls8]
    gen_loadstep $d 0.123 0.077 0.3 0.15 {apply {{t} {expr {1e-3}}}}
    post_fails loadstep $d {*no step*}
}

test loadstep_too_few_rows_fails {
    set d [scratch ls9]
    write_table [file join $d loadstep.dat] {time vout iload} {{0 1.8 5e-4}}
    post_fails loadstep $d {*rows*}
}

# loop

test loop_synthetic_margins_act_and_held {
    set d [scratch lp1]
    set fs [logf 10 1e9 40]
    set act {1000 {1e3 3e6 30e6}}
    set held {1000 {1e3 1.5e6 20e6}}
    write_loop [file join $d loop_act.dat] $fs [poles_T $fs {*}$act]
    write_loop [file join $d loop_held.dat] $fs [poles_T $fs {*}$held]
    set f [figs [meas::loop $d]]
    lassign [poles_margins {*}$act] fc pm f180 gm
    lassign [poles_margins {*}$held] fch pmh
    near [dict get $f pm_deg] $pm 0.3 pm_deg
    near [dict get $f fc_khz] [expr {$fc / 1e3}] [expr {$fc / 1e3 * 0.01}] fc_khz
    near [dict get $f gm_db] $gm 0.2 gm_db
    same [dict get $f gm_bounded] 0 gm_bounded
    near [dict get $f loop_gain_db] [expr {20 * log10(1000 / hypot(1, 0.01))}] 1e-6 loop_gain_db
    near [dict get $f pm_held_deg] $pmh 0.3 pm_held_deg
    near [dict get $f fc_held_khz] [expr {$fch / 1e3}] [expr {$fch / 1e3 * 0.01}] fc_held_khz
    if {abs($pm - $pmh) < 10} { error "test record: act and held margins should differ" }
    post_prints loop $d {pm_deg fc_khz gm_db gm_bounded loop_gain_db pm_held_deg fc_held_khz}
}

test loop_phase_never_reaches_180_gives_bounded_margin {
    set d [scratch lp2]
    set fs [logf 10 1e9 40]
    set T [poles_T $fs 1000 {1e3 5e6}]
    write_loop [file join $d loop_act.dat] $fs $T
    write_loop [file join $d loop_held.dat] $fs $T
    set f [figs [meas::loop $d]]
    same [dict get $f gm_bounded] 1 gm_bounded
    near [dict get $f gm_db] [expr {-20 * log10([meas::cabs [lindex $T end]])}] 1e-6 gm_db
}

test loop_never_crossing_fails {
    set d [scratch lp3]
    set fs [logf 10 1e9 40]
    write_loop [file join $d loop_act.dat] $fs [poles_T $fs 0.5 {1e3 5e6}]
    write_loop [file join $d loop_held.dat] $fs [poles_T $fs 1000 {1e3 5e6}]
    post_fails loop $d {*never crosses 1*}
}

test loop_crossing_twice_fails {
    set d [scratch lp4]
    set fs [logf 10 1e9 40]
    set T [lmap f $fs {
        set m [expr {$f < 1e6 ? 10.0 : ($f < 2e6 ? 0.5 : ($f < 3e6 ? 2.0 : 0.1))}]
        list [expr {$m * sqrt(0.5)}] [expr {-$m * sqrt(0.5)}]
    }]
    write_loop [file join $d loop_act.dat] $fs $T
    write_loop [file join $d loop_held.dat] $fs [poles_T $fs 1000 {1e3 5e6}]
    post_fails loop $d {*crosses 1 3 times*}
}

test loop_positive_feedback_fails {
    set d [scratch lp5]
    set fs [logf 10 1e9 40]
    write_loop [file join $d loop_act.dat] $fs [poles_T $fs -1000 {1e3 5e6}]
    write_loop [file join $d loop_held.dat] $fs [poles_T $fs 1000 {1e3 5e6}]
    post_fails loop $d {*not a*negative-feedback*}
}

test loop_swapped_runs_fail {
    set d [scratch lp6]
    set fs [logf 10 1e9 40]
    set p [file join $d loop_act.dat]
    write_loop $p $fs [poles_T $fs 1000 {1e3 5e6}]
    write_loop [file join $d loop_held.dat] $fs [poles_T $fs 1000 {1e3 5e6}]
    # exchange run 1 and run 2 columns
    set tab [meas::read_table $p]
    set names [dict get $tab names]
    set swapped [lmap n $names {string map {1_ 2_ 2_ 1_} $n}]
    set rows {}
    for {set i 0} {$i < [dict get $tab rows]} {incr i} {
        lappend rows [lmap n $swapped {lindex [meas::col $tab $n] $i}]
    }
    write_table $p $names $rows
    post_fails loop $d {*probe check failed*}
}

# The loop gain of tests/cases/loop_fixture.cir by nodal analysis of its
# elements. Ports a and b driven, nodes f and g solved; returns {y11 y12 y21 y22}.
proc fixture_y {f gm cc} {
    set s [list 0.0 [expr {2 * $::pi * $f}]]
    lassign {200e3 0.5e-12 20e-12 20e3 100e3 200e3 0.2e-12 10e3 0.1e-12} ro co cl rl rf1 rf2 cf r3 c3
    set one {1.0 0.0}
    set ya [meas::cadd [list [expr {1 / $ro}] 0] [meas::cmul $s [list $co 0]]]
    set yb [meas::cadd [list [expr {1 / $rl}] 0] [meas::cmul $s [list $cl 0]]]
    set scc [meas::cmul $s [list $cc 0]]
    # g follows f through R3-C3: Vg = Vf / (1 + s R3 C3)
    set hg [meas::cdiv $one [meas::cadd $one [meas::cmul $s [list [expr {$r3 * $c3}] 0]]]]
    # admittance of the R3-C3 branch seen from f
    set y3 [meas::cmul [list [expr {1 / $r3}] 0] [meas::csub $one $hg]]
    set yf [meas::cadd [list [expr {1 / $rf1 + 1 / $rf2}] 0] \
                [meas::cadd [meas::cmul $s [list [expr {$cf}] 0]] [meas::cadd $scc $y3]]]
    set out {}
    foreach {va vb} {1 0 0 1} {
        set va [list $va 0.0]
        set vb [list $vb 0.0]
        set vf [meas::cdiv [meas::cadd [meas::cmul [list [expr {1 / $rf1}] 0] $vb] \
                                [meas::cmul $scc $va]] $yf]
        set vg [meas::cmul $vf $hg]
        set ia [meas::cadd [meas::cmul $ya $va] \
                    [meas::cadd [meas::cmul [list $gm 0] $vg] [meas::cmul $scc [meas::csub $va $vf]]]]
        set ib [meas::cadd [meas::cmul $yb $vb] [meas::cmul [list [expr {1 / $rf1}] 0] [meas::csub $vb $vf]]]
        lappend out $ia $ib
    }
    lassign $out y11 y21 y12 y22
    return [list $y11 $y12 $y21 $y22]
}
# Tian's T = (y12 + y21) / (y11 + y22) from the nodal y's.
proc fixture_T {f gm cc} {
    lassign [fixture_y $f $gm $cc] y11 y12 y21 y22
    meas::cdiv [meas::cadd $y12 $y21] [meas::cadd $y11 $y22]
}
# Return ratio of G1 with no reverse path (cc = 0), textbook form:
# gm Vg/Vb over the admittance of the joined node a = b.
proc fixture_rr {f gm} {
    set s [list 0.0 [expr {2 * $::pi * $f}]]
    set one {1.0 0.0}
    set zc3 [meas::cdiv $one [meas::cmul $s {0.1e-12 0}]]
    set zcf [meas::cdiv $one [meas::cmul $s {0.2e-12 0}]]
    # impedance from f to ground: Rf2 || Cf || (R3 + C3)
    set yf [meas::cadd [list [expr {1 / 200e3}] 0] [meas::cadd [meas::cdiv $one $zcf] \
                [meas::cdiv $one [meas::cadd {10e3 0} $zc3]]]]
    set zf [meas::cdiv $one $yf]
    set hf [meas::cdiv $zf [meas::cadd {100e3 0} $zf]]
    set hg [meas::cmul $hf [meas::cdiv $zc3 [meas::cadd {10e3 0} $zc3]]]
    set y [meas::cadd [list [expr {1 / 200e3 + 1 / 20e3}] 0] [meas::cmul $s {20.5e-12 0}]]
    set y [meas::cadd $y [meas::cdiv $one [meas::cadd {100e3 0} $zf]]]
    meas::cdiv [meas::cmul [list $gm 0] $hg] $y
}

test loop_tian_matches_ngspice_fixture {
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on PATH" }
    set d [scratch lpfix]
    file copy tests/cases/loop_fixture.cir $d
    set here [pwd]
    cd $d
    set rc [catch {exec ngspice -b loop_fixture.cir > ngspice.log 2>@1} msg]
    cd $here
    if {$rc} { error "ngspice failed: $msg" }
    foreach {file gm cc} {loop_act.dat 10e-3 0.2e-12 loop_held.dat 3e-3 0} {
        lassign [meas::tian [meas::load $d $file]] fs Ts
        # T at points from 10 kHz to 1 GHz (rows 50, 150, ... of dec 50 from 1 kHz)
        foreach k {50 150 200 220 250 300} {
            set f [lindex $fs $k]
            set got [lindex $Ts $k]
            set want [fixture_T $f $gm $cc]
            near [expr {20 * log10([meas::cabs $got])}] [expr {20 * log10([meas::cabs $want])}] \
                0.01 "$file |T| dB at $f Hz"
            near [meas::cdeg [meas::cdiv $got $want]] 0 0.1 "$file arg T error at $f Hz"
            if {$cc == 0} {
                set rr [fixture_rr $f $gm]
                near [meas::cabs [meas::csub $rr $want]] 0 [expr {1e-9 * [meas::cabs $rr]}] \
                    "$file: Tian T against the return ratio at $f Hz"
            }
        }
    }
    # margins against the nodal T sampled densely
    set dense [logf 1e3 1e10 1000]
    set f [figs [meas::loop $d]]
    set ma [meas::margins $dense [lmap x $dense {fixture_T $x 10e-3 0.2e-12}] act]
    set mh [meas::margins $dense [lmap x $dense {fixture_T $x 3e-3 0}] held]
    near [dict get $f pm_deg] [dict get $ma pm] 0.5 pm_deg
    near [dict get $f pm_held_deg] [dict get $mh pm] 0.5 pm_held_deg
    near [dict get $f fc_khz] [expr {[dict get $ma fc] / 1e3}] [expr {[dict get $ma fc] / 1e5}] fc_khz
    near [dict get $f fc_held_khz] [expr {[dict get $mh fc] / 1e3}] [expr {[dict get $mh fc] / 1e5}] fc_held_khz
    near [dict get $f gm_db] [dict get $ma gm_db] 0.1 gm_db
    near [dict get $f loop_gain_db] [dict get $ma t0_db] 0.01 loop_gain_db
    # the act state must tell Tian's T from the unilateral (Middlebrook) form
    # T' = (y12 - y21) / (y11 + 2 y21 + y22), which differs by > 0.3 dB at 200 MHz
    lassign [fixture_y 200e6 10e-3 0.2e-12] y11 y12 y21 y22
    set tm [meas::cdiv [meas::csub $y12 $y21] [meas::cadd [meas::cadd $y11 $y22] [meas::cmul {2 0} $y21]]]
    set diff [expr {20 * log10([meas::cabs [fixture_T 200e6 10e-3 0.2e-12]] / [meas::cabs $tm])}]
    if {abs($diff) < 0.3} { error "fixture too weakly bilateral ($diff dB)" }
    post_prints loop $d {pm_deg fc_khz gm_db gm_bounded loop_gain_db pm_held_deg fc_held_khz}
}

# psrr

test psrr_known_ratios {
    set d [scratch ps1]
    gen_psrr $d
    set f [figs [meas::psrr $d]]
    near [dict get $f psrr_100k_db] 40 1e-6 psrr_100k_db
    near [dict get $f psrr_1m_db] 20 1e-6 psrr_1m_db
    near [dict get $f vg_track_db] -3 1e-6 vg_track_db
    post_prints psrr $d {psrr_100k_db psrr_1m_db vg_track_db}
}

test psrr_outside_sweep_fails {
    set d [scratch ps2]
    gen_psrr $d 5e5
    post_fails psrr $d {*outside the sweep*}
}

test psrr_freq_column_accepted {
    set d [scratch ps3]
    gen_psrr $d
    set p [file join $d psrr.dat]
    set fh [open $p]; set text [read $fh]; close $fh
    set fh [open $p w]; puts -nonewline $fh [regsub {frequency} $text {freq     }]; close $fh
    near [dict get [figs [meas::psrr $d]] psrr_100k_db] 40 1e-6 psrr_100k_db
}

# system

test system_known_events_and_currents {
    set d [scratch sy1]
    gen_system $d
    set f [figs [meas::system $d]]
    near [dict get $f t_pg_us] [expr {23.45 - 5.0}] 1e-6 t_pg_us
    near [dict get $f vout_peak_v] 1.85 1e-9 vout_peak_v
    near [dict get $f vout_v] 1.801 1e-9 vout_v
    near [dict get $f iq_ua] 52.0 0.02 iq_ua
    same [dict get $f pg_edge] 4 pg_edge
    same [dict get $f boost_edge] 3 boost_edge
    post_prints system $d {t_pg_us vout_peak_v vout_v iq_ua pg_edge boost_edge}
}

test system_edge_counts_follow_the_events {
    set d [scratch sy2]
    gen_system $d 22.65 23.45
    set f [figs [meas::system $d]]
    same [dict get $f pg_edge] 3 pg_edge
    same [dict get $f boost_edge] 4 boost_edge
}

test system_pg_never_rising_fails {
    set d [scratch sy3]
    gen_system $d 100 22.65
    post_fails system $d {*pg never rises*}
}

test system_rails_of_opposite_sign {
    # ivddl -30 uA against ivin - iload +50 uA: 80 uA, where their sum reads 20
    set d [scratch sy4]
    gen_system $d 23.45 22.65 -30e-6
    near [dict get [figs [meas::system $d]] iq_ua] 80.0 0.02 iq_ua
}

test system_read_from_1_5_us {
    # vddl up from 0 over the first 1 us, pg and pgc high until 1.2 us: the same
    # figures as the steady record
    set d [scratch sy6]
    write_record [file join $d system.dat] 60 0.005 \
        {vout en pg pgc boost_en clk ivin ivddl iload vddl} \
        {apply {t {
            set r [system_point 23.45 22.65 2e-6 $t]
            if {$t < 1.2} { lset r 2 [ramp $t 0 1 0.0 1.8]; lset r 3 [ramp $t 0 1 0.0 1.8] }
            lset r end [ramp $t 0 1 0.0 1.8]
            return $r
        }}}
    set f [figs [meas::system $d]]
    near [dict get $f t_pg_us] [expr {23.45 - 5.0}] 1e-6 t_pg_us
    near [dict get $f iq_ua] 52.0 0.02 iq_ua
    same [dict get $f pg_edge] 4 pg_edge
}

test from_keeps_the_rows_from_t0 {
    set d [scratch fr1]
    write_record [file join $d r.dat] 1 0.25 {v} {apply {t {list [expr {10 * $t}]}}}
    set tab [meas::from [meas::read_table [file join $d r.dat]] 0.5e-6]
    same [dict get $tab rows] 3 rows
    same [meas::col $tab v] {5.0 7.5 10.0} v
    fails {meas::from [meas::read_table [file join $d r.dat]] -1e-6} {*starts at*after*}
    fails {meas::from [meas::read_table [file join $d r.dat]] 1e-6} {*fewer than two rows*}
}

# thin-oxide stress

test lvstress_known_worst_device_either_order {
    set d [scratch lv1]
    gen_lvstress $d 2.3
    near [dict get [figs [meas::lvstress $d]] lv_stress_v] 2.3 1e-9 "lv_stress_v (X0 worst)"
    set fh [open [file join $d lvstress.txt]]; set rep [split [string trim [read $fh]] \n]; close $fh
    same [llength $rep] 3 "lvstress.txt lines"
    same [lrange [lindex $rep 1] 0 1] {x0 sky130_fd_pr__nfet_01v8} "worst device first"
    near [lindex $rep 1 end] 3e-6 1e-12 "time of X0's largest"
    gen_lvstress $d 1.9
    near [dict get [figs [meas::lvstress $d]] lv_stress_v] 2.0 1e-9 "lv_stress_v (X1 worst)"
    set fh [open [file join $d lvstress.txt]]; set rep [split [string trim [read $fh]] \n]; close $fh
    same [lindex $rep 1 0] x1 "worst device first"
    same [lrange [lindex $rep 1] 6 9] {0.5 2 1.8 2} "X1: vgs vgd vds vgb"
}

test post_two_benches_print_both {
    set d [scratch lv6]
    gen_system $d
    gen_lvstress $d 2.3
    post_prints {system lvstress} $d {t_pg_us vout_peak_v vout_v iq_ua pg_edge boost_edge lv_stress_v}
    file delete [file join $d lvstress.dat]
    post_fails {system lvstress} $d {*lvstress.dat*missing*}
}

test lvstress_five_volt_devices_not_judged {
    # X2 (5 V) sees 3.6 V; only the 1.8 V devices count
    set d [scratch lv2]
    gen_lvstress $d 1.0
    near [dict get [figs [meas::lvstress $d]] lv_stress_v] 2.0 1e-9 lv_stress_v
    post_prints lvstress $d {lv_stress_v}
}

test lvstress_hierarchical_core_fails {
    set d [scratch lv3]
    gen_lvstress $d 2.3
    copy_case lvstress_cells_hier.spice $d cells.spice
    post_fails lvstress $d {*xpg*must be flat*}
}

test lvstress_netlist_without_core_fails {
    set d [scratch lv4]
    gen_lvstress $d 2.3
    copy_case lvstress_cells_nocore.spice $d cells.spice
    post_fails lvstress $d {*0 subcircuits named nepra_core*}
    file delete [file join $d cells.spice]
    post_fails lvstress $d {*cells.spice*missing*}
}

test lvstress_device_without_bulk_fails {
    set d [scratch lv5]
    gen_lvstress $d 2.3
    copy_case lvstress_cells_3nets.spice $d cells.spice
    post_fails lvstress $d {*3 nets, four expected*}
}

test system_dead_pg_fails {
    # pg rises to 0.5 V only (a dead output judged against its own top would pass)
    set d [scratch sy5]
    copy_case system_pg_dead.dat $d system.dat
    post_fails system $d {*pg never rises*}
}

# shdn

test shdn_known_current_magnitude {
    set d [scratch sh1]
    gen_shdn $d
    set f [figs [meas::shdn $d]]
    near [dict get $f ishdn_vin_ua] 0.6 0.002 ishdn_vin_ua
    near [dict get $f ishdn_vddl_ua] 0.2 0.002 ishdn_vddl_ua
    near [dict get $f ishdn_ua] 0.8 0.004 ishdn_ua
    post_prints shdn $d {ishdn_ua ishdn_vin_ua ishdn_vddl_ua}
}

test shdn_rails_of_opposite_sign_case {
    # ivin -0.7 uA, ivddl +0.7 uA: 1.4 uA, not the 0 of their sum
    set d [scratch sh8]
    copy_case shdn_opposite_rails.dat $d shdn.dat
    near [dict get [figs [meas::shdn $d]] ishdn_ua] 1.4 0.01 ishdn_ua
}

test shdn_no_clock_cycle_fails {
    set d [scratch sh2]
    write_record [file join $d shdn.dat] 30 0.01 {ivin ivddl clk vddl} {apply {{t} {list 1e-7 1e-7 1.8 1.8}}}
    post_fails shdn $d {*clk*}
}

# pgcmp

test pgcmp_known_thresholds {
    set d [scratch pc1]
    gen_pgcmp $d 1.71 1.69
    set f [figs [meas::pgcmp $d]]
    near [dict get $f rise_v] 1.71 1e-6 rise_v
    near [dict get $f fall_v] 1.69 1e-6 fall_v
    near [dict get $f hyst_mv] 20 1e-3 hyst_mv
    post_prints pgcmp $d {rise_v fall_v hyst_mv}
}

test pgcmp_swapped_thresholds_read_negative {
    set d [scratch pc2]
    gen_pgcmp $d 1.69 1.71
    set f [figs [meas::pgcmp $d]]
    near [dict get $f rise_v] 1.69 1e-6 rise_v
    near [dict get $f hyst_mv] -20 1e-3 hyst_mv
}

test pgcmp_missing_crossings_fail {
    set d [scratch pc3]
    gen_pgcmp $d 1.71 1.59
    post_fails pgcmp $d {*never falls*}
    write_record [file join $d pgcmp.dat] 200 0.01 {vout pgc vddl} {apply {{t} {list 1.7 0.0 1.8}}}
    post_fails pgcmp $d {*pgc never rises*}
}

test pgcmp_dead_comparator_fails {
    # pgc never above 0.2 V: half of its own top would read 1.71 V and 30 mV
    set d [scratch pc4]
    copy_case pgcmp_dead_pgc.dat $d pgcmp.dat
    post_fails pgcmp $d {*pgc never rises*}
}

test pgcmp_half_swing_fails {
    # pgc crosses half of vddl but stops at 1.2 V of 1.8
    set d [scratch pc5]
    copy_case pgcmp_half_swing.dat $d pgcmp.dat
    post_fails pgcmp $d {*pgc goes high*under 0.9 of vddl*}
}

test pgcmp_unsteady_rail_fails {
    set d [scratch pc6]
    write_record [file join $d pgcmp.dat] 200 0.01 {vout pgc vddl} \
        {apply {{t} {list [expr {1.6 + 0.001 * $t}] [logic $t 50 150] [expr {1.0 + 0.004 * $t}]}}}
    post_fails pgcmp $d {*vddl is not steady*}
}

# boost_bias

test boost_bias_gate2_missing_fails {
    set d [scratch bb3]
    copy_case boost_bias_no_gate2.dat $d boost_bias.dat
    post_fails boost_bias $d {*column 'gate2' missing*}
}

test boost_bias_largest_shift_either_order {
    set d [scratch bb1]
    foreach {g1 r1 g2 r2} {1.003 1.0 0.992 1.0  0.992 1.0 1.003 1.0} {
        gen_boost $d {gate1 rep1 gate2 rep2 idc_vg} [list $g1 $r1 $g2 $r2 -2.5e-9]
        set f [figs [meas::boost_bias $d]]
        near [dict get $f shift_mv] 8 1e-6 "shift_mv ($g1, $g2)"
        near [dict get $f idc_vg_ua] 0.0025 1e-12 idc_vg_ua
        near [dict get $f idc_vg_signed_ua] -0.0025 1e-12 idc_vg_signed_ua
    }
    gen_boost $d {gate1 rep1 gate2 rep2 idc_vg} {0.5 0.505 0.7 0.701 1e-8}
    set f [figs [meas::boost_bias $d]]
    near [dict get $f shift_mv] 5 1e-6 "shift_mv, gate1 negative"
    near [dict get $f idc_vg_signed_ua] 0.01 1e-12 idc_vg_signed_ua
    post_prints boost_bias $d {shift_mv idc_vg_ua idc_vg_signed_ua}
}

test boost_bias_two_rows_fail {
    set d [scratch bb2]
    write_table [file join $d boost_bias.dat] {gate1 rep1 gate2 rep2 idc_vg} {{1 1 1 1 0} {1 1 1 1 0}}
    post_fails boost_bias $d {*one operating point*}
    gen_boost $d {gate1 rep1 gate2 idc_vg} {1 1 1 0}
    post_fails boost_bias $d {*rep2*}
}

# err_pct

test err_pct_is_a_magnitude {
    near [meas::err_pct 90 100] 10 1e-12 "pessimistic model"
    near [meas::err_pct 50 100] 50 1e-12 "optimistic model at -50%"
    near [meas::err_pct 150 100] 50 1e-12 "+50%"
    near [meas::err_pct -90 -100] 10 1e-12 "negative values"
    fails {meas::err_pct 1 0} {*0*}
}

# review runs

test run_vmax_known_peak {
    set d [scratch rv1]
    gen_run_vmax $d
    near [dict get [figs [meas::run_vmax $d]] vout_max_v] 1.87 1e-9 vout_max_v
    post_prints run_vmax $d {vout_max_v}
}

test recover_known_times_and_levels {
    set d [scratch rc1]
    gen_recover $d
    set f [figs [meas::recover $d]]
    near [dict get $f t_pg_back_us] [expr {32.505 - 20.02}] 1e-6 t_pg_back_us
    near [dict get $f vout_end_v] 1.8 1e-9 vout_end_v
    near [dict get $f vout_peak_after_v] 1.95 1e-9 vout_peak_after_v
    post_prints recover $d {t_pg_back_us vout_end_v vout_peak_after_v}
}

test recover_pg_never_drops_fails {
    # the overload is past the current limit: a pg that stays high is a failure
    set d [scratch rc3]
    gen_recover $d 0 Inf
    post_fails recover $d {*pg never falls*}
}

test recover_pg_stuck_low_fails {
    # pg at 2 uV throughout: its own top would call it back at once
    set d [scratch rc5]
    copy_case recover_pg_stuck_low.dat $d recover.dat
    post_fails recover $d {*pg does not rise*}
}

test recover_pg_drops_after_the_overload_end {
    # pg falls at 25 us, after the load has come back, and rises at 31 us: 31 - 20.02
    set d [scratch rc4]
    gen_recover $d 31.0 25.0
    near [dict get [figs [meas::recover $d]] t_pg_back_us] [expr {31.0 - 20.02}] 1e-6 t_pg_back_us
}

test recover_pg_not_back_fails {
    set d [scratch rc2]
    gen_recover $d 100
    post_fails recover $d {*pg does not rise*}
}

test pgstay_known_peak {
    set d [scratch pgs1]
    gen_pgstay $d
    near [dict get [figs [meas::pgstay $d]] pg_max_v] 0.3 1e-9 pg_max_v
    post_prints pgstay $d {pg_max_v}
}

# broken records, every bench

# holdhigh.dat, 0-10 us: pg rises at 2 us and falls at pgoff (us, Inf: never),
# boost_en rises at 1.5 us and falls at boff; boost_en also dips from bdip to
# bdip + 0.2 us (Inf: never); iload rises from 0 to 0.5 mA over 0.5-1.5 us (the
# load at start-up), steps to 5 mA at 2.5 us (mid-edge 2.6 us) and back at 5 us; vout 1.8 V with a 1.95 V spike at 3 us (after the first step) and a
# 2.5 V one at 1 us (before it, not counted). vddl 1.8 V.
proc gen_holdhigh {dir pgoff boff {bdip Inf} {pgon 2.0}} {
    write_record [file join $dir holdhigh.dat] 10 0.01 {vout pg boost_en iload vddl} \
        [list holdhigh_point $pgoff $boff $bdip $pgon]
}
proc holdhigh_point {pgoff boff bdip pgon t} {
    set v 1.8
    if {abs($t - 3.0) < 0.005} { set v 1.95 }
    if {abs($t - 1.0) < 0.005} { set v 2.5 }
    set b [logic $t 1.5 $boff]
    if {$bdip < Inf} { set b [expr {min($b, 1.8 - [logic $t $bdip [expr {$bdip + 0.2}]])}] }
    list $v [logic $t $pgon $pgoff] $b \
        [expr {$t < 2 ? [ramp $t 0.5 1.0 0.0 0.5e-3] : $t < 4 ? [ramp $t 2.5 0.2 0.5e-3 5e-3] : [ramp $t 5.0 0.2 5e-3 0.5e-3]}] 1.8
}

test holdhigh_no_drop {
    set d [scratch hh1]
    gen_holdhigh $d Inf Inf
    set f [figs [meas::holdhigh $d]]
    same [dict get $f pg_drops] 0 pg_drops
    same [dict get $f boost_drops] 0 boost_drops
    near [dict get $f vout_max_after_v] 1.95 1e-9 "vout_max_after_v (the spike before the step is not counted)"
    post_prints holdhigh $d {pg_drops boost_drops vout_max_after_v}
}

test holdhigh_drops_counted_apart {
    # pg drops and boost_en stays, then the other way round: each count follows its signal
    set d [scratch hh2]
    gen_holdhigh $d 6.0 Inf
    set f [figs [meas::holdhigh $d]]
    same [dict get $f pg_drops] 1 "pg_drops (pg falls at 6 us)"
    same [dict get $f boost_drops] 0 "boost_drops (boost_en stays)"
    set d [scratch hh3]
    gen_holdhigh $d Inf 6.0
    set f [figs [meas::holdhigh $d]]
    same [dict get $f pg_drops] 0 "pg_drops (pg stays)"
    same [dict get $f boost_drops] 1 "boost_drops (boost_en falls at 6 us)"
}

test holdhigh_dip_before_the_first_step_not_counted {
    # boost_en dips at 1.8-2.0 us, before the first step at 2.5 us
    set d [scratch hh4]
    gen_holdhigh $d Inf Inf 1.8
    same [dict get [figs [meas::holdhigh $d]] boost_drops] 0 boost_drops
    gen_holdhigh $d Inf Inf 3.5
    same [dict get [figs [meas::holdhigh $d]] boost_drops] 1 "boost_drops (dip at 3.5 us)"
}

test holdhigh_pg_never_rises_fails {
    set d [scratch hh5]
    write_record [file join $d holdhigh.dat] 5 0.01 {vout pg boost_en iload vddl} \
        {apply {t {list 1.8 0.0 0.0 [ramp $t 2.5 0.2 0.5e-3 5e-3] 1.8}}}
    post_fails holdhigh $d {*pg is not high before the first load step*}
}

test holdhigh_pg_after_the_first_step_fails {
    # pg rises at 3 us, after the first step at 2.5 us: that step would go unjudged
    set d [scratch hh6]
    copy_case holdhigh_pg_late.dat $d holdhigh.dat
    post_fails holdhigh $d {*pg is not high before the first load step*}
}

# bench -> {generator, file to delete, file and column to drop, file to garble}
set broken {
    loadstep   {{gen_loadstep $d 0.123 0.077 0.3 0.15} loadstep.dat {loadstep.dat iload} loadstep.dat}
    loop       {{gen_loop_ok $d} loop_held.dat {loop_act.dat it2_im} loop_held.dat}
    psrr       {{gen_psrr $d} psrr.dat {psrr.dat vg_im} psrr.dat}
    system     {{gen_system $d} system.dat {system.dat vddl} system.dat}
    lvstress   {{gen_lvstress $d 2.3} lvstress.dat {lvstress.dat n3} lvstress.dat}
    shdn       {{gen_shdn $d} shdn.dat {shdn.dat ivddl} shdn.dat}
    pgcmp      {{gen_pgcmp $d 1.71 1.69} pgcmp.dat {pgcmp.dat vddl} pgcmp.dat}
    boost_bias {{gen_boost $d {gate1 rep1 gate2 rep2 idc_vg} {1 1.01 1 1 1e-9}} boost_bias.dat {boost_bias.dat rep2} boost_bias.dat}
    run_vmax   {{gen_run_vmax $d} run_vmax.dat {run_vmax.dat vout} run_vmax.dat}
    recover    {{gen_recover $d} recover.dat {recover.dat boost_en} recover.dat}
    pgstay     {{gen_pgstay $d} pgstay.dat {pgstay.dat pg} pgstay.dat}
    holdhigh   {{gen_holdhigh $d Inf Inf} holdhigh.dat {holdhigh.dat iload} holdhigh.dat}
}
proc gen_loop_ok {d} {
    set fs [logf 10 1e9 40]
    write_loop [file join $d loop_act.dat] $fs [poles_T $fs 1000 {1e3 3e6 30e6}]
    write_loop [file join $d loop_held.dat] $fs [poles_T $fs 1000 {1e3 1.5e6 20e6}]
}

proc broken_record_tests {bench spec} {
    lassign $spec gen missing dropped garbled
    test ${bench}_missing_file_fails [string map [list @B $bench @G $gen @M $missing] {
        set d [scratch @B-missing]
        @G
        file delete [file join $d @M]
        post_fails @B $d {*@M*missing*}
    }]
    test ${bench}_missing_column_fails [string map [list @B $bench @G $gen @F [lindex $dropped 0] @C [lindex $dropped 1]] {
        set d [scratch @B-column]
        @G
        drop_column [file join $d @F] @C
        post_fails @B $d {*column '@C' missing*}
    }]
    test ${bench}_garbled_value_fails [string map [list @B $bench @G $gen @F $garbled] {
        set d [scratch @B-garbled]
        @G
        garble [file join $d @F] 1 1 1.2.3e-3
        post_fails @B $d {*@F*not a finite number*}
    }]
}
foreach {bench spec} $broken { broken_record_tests $bench $spec }

test post_rejects_unknown_bench_and_missing_folder {
    post_fails nosuch $::base {*unknown bench*}
    post_fails loadstep [file join $::base no-such-folder] {*not a folder*}
}


# short.dat, 0-40 us: sw (3 V) high 5-15 us (release at 15 us); vout 1.8 V,
# 0.05 V in the short, after the release a ramp to peak (V) at 16 us and a
# linear fall to 1.8 V at tdown (us); pg high from 1 us, low from pgdrop (us,
# Inf: never) to tpg; boost_en the same with bdrop and tboost. vddl 1.8 V.
proc gen_short {dir peak tdown tpg {swfall 15.0} {pgdrop 6.0} {tboost ""} {bdrop 6.0}} {
    if {$tboost eq ""} { set tboost $tpg }
    write_record [file join $dir short.dat] 40 0.01 {vout pg boost_en sw vddl} \
        [list short_point $peak $tdown $tpg $swfall $pgdrop $tboost $bdrop]
}
proc short_point {peak tdown tpg swfall pgdrop tboost bdrop t} {
    if {$t < 5.0} {
        set vout 1.8
    } elseif {$t < 15.0} {
        set vout 0.05
    } elseif {$t < 16.0} {
        set vout [ramp $t 15.0 1.0 0.05 $peak]
    } else {
        set vout [ramp $t 16.0 [expr {$tdown - 16.0}] $peak 1.8]
    }
    set pg [expr {$t < $pgdrop + 0.5 ? [logic $t 1.0 $pgdrop] : [logic $t $tpg]}]
    set ben [expr {$t < $bdrop + 0.5 ? [logic $t 1.0 $bdrop] : [logic $t $tboost]}]
    list $vout $pg $ben [expr {3.0 * [logic $t 5.0 $swfall] / 1.8}] 1.8
}

test short_known_return_time {
    # 2.8 V at 16 us falling to 1.8 V at 26 us: 1.854 V is crossed at 26 - 0.54 us
    set d [scratch sh1]
    gen_short $d 2.8 26.0 30.0
    set f [figs [meas::short $d]]
    near [dict get $f t_back_us] [expr {26.0 - 10.0 * 0.054 - 15.0}] 1e-6 t_back_us
    near [dict get $f pg_out_us] 0 1e-12 pg_out_us
    near [dict get $f boost_out_us] 0 1e-12 boost_out_us
    near [dict get $f vout_peak_after_v] 2.8 1e-9 vout_peak_after_v
    # pg and boost_en drop 1 us into the short (5-15 us, vout out from 5 us)
    near [dict get $f pg_in_short_us] 1.0 0.02 pg_in_short_us
    near [dict get $f boost_in_short_us] 1.0 0.02 boost_in_short_us
    post_prints short $d {t_back_us pg_out_us boost_out_us vout_peak_after_v pg_in_short_us boost_in_short_us}
}

test short_undershoot_side_reads_the_low_edge {
    # peak under the window: the ramp from 0.05 V to 1.5 V then up to 1.8 V at 26 us;
    # re-entry through 1.746 V at 26 - 10 * 0.054 / 0.3 us
    set d [scratch sh2]
    gen_short $d 1.5 26.0 30.0
    near [dict get [figs [meas::short $d]] t_back_us] [expr {26.0 - 10.0 * 0.054 / 0.3 - 15.0}] 1e-6 t_back_us
}

test short_pg_and_boost_high_out_of_window {
    # pg back at 20 us, boost_en at 22 us, while vout is above 1.854 V until 25.46 us
    set d [scratch sh3]
    gen_short $d 2.8 26.0 20.0 15.0 6.0 22.0
    set f [figs [meas::short $d]]
    near [dict get $f pg_out_us] [expr {26.0 - 0.54 - 20.0}] 0.02 pg_out_us
    near [dict get $f boost_out_us] [expr {26.0 - 0.54 - 22.0}] 0.02 boost_out_us
}

test short_pg_never_dropping_counts_from_the_release {
    # pg and boost_en high throughout: only the time after the release counts,
    # less the 0.108 / 2.75 us that the rising ramp spends inside the window
    set d [scratch sh4]
    gen_short $d 2.8 26.0 1.0 15.0 Inf 1.0 Inf
    set f [figs [meas::short $d]]
    set want [expr {26.0 - 0.54 - 15.0 - 0.108 / 2.75}]
    near [dict get $f pg_out_us] $want 0.02 pg_out_us
    near [dict get $f boost_out_us] $want 0.02 boost_out_us
    near [dict get $f pg_in_short_us] 10.0 0.02 "pg_in_short_us (high through the 10 us short)"
}

test short_pg_low_at_the_short_fails {
    # a short applied before power-good does not judge a regulating macro
    set d [scratch sh8]
    gen_short $d 2.8 26.0 30.0 15.0 4.0
    post_fails short $d {*pg is low when the short is applied*}
}

test short_not_back_fails {
    set d [scratch sh5]
    gen_short $d 2.8 60.0 30.0
    post_fails short $d {*not back*}
}

test short_no_release_fails {
    set d [scratch sh6]
    gen_short $d 2.8 26.0 30.0 Inf
    post_fails short $d {*sw has*}
}

test short_dead_pg_fails {
    # pg at 0.6 V when high: under 0.9 of vddl
    set d [scratch sh7]
    write_record [file join $d short.dat] 40 0.01 {vout pg boost_en sw vddl} \
        {apply {{t} {list 1.8 [expr {0.3 + 1.2 * [logic $t 1.0] / 1.8}] [logic $t 1.0] \
                         [expr {3.0 * [logic $t 5.0 15.0] / 1.8}] 1.8}}}
    post_fails short $d {*pg*vddl*}
}

broken_record_tests short {{gen_short $d 2.8 26.0 30.0} short.dat {short.dat boost_en} short.dat}

test cleanup_scratch {
    file delete -force $::base
}
