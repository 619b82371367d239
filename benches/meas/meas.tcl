# Procs raise an error, never a partial result, on a missing file, column, number,
# event or window: a figure that can't be measured is no figure.

namespace eval meas {}

# reading

# One number as ngspice writes it: plain decimal or exponent form, finite.
proc meas::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < Inf}]
}

# Read a wrdata table. Returns a dict: file, names, rows (count), cols (name -> list).
# Fails on a missing file, an empty or ragged table, a repeated column name
# (a complex vector written as such gives two columns of one name), a value that
# is not a finite number, or fewer than minrows rows.
proc meas::read_table {path {minrows 2}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} { lappend lines $line }
    }
    if {[llength $lines] == 0} { error "$path: empty file" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set seen {}
    foreach name $names {
        if {[meas::number $name]} {
            error "$path: first line is not a header of column names (set wr_vecnames)"
        }
        if {[dict exists $seen $name]} {
            error "$path: column '$name' appears twice (write real() and imag() of a complex vector)"
        }
        dict set seen $name 1
    }
    set cols [dict create]
    foreach name $names { dict set cols $name {} }
    set n 0
    foreach line [lrange $lines 1 end] {
        incr n
        set vals [regexp -all -inline {\S+} $line]
        if {[llength $vals] != [llength $names]} {
            error "$path: row $n has [llength $vals] values for [llength $names] columns"
        }
        foreach name $names val $vals {
            if {![meas::number $val]} {
                error "$path: row $n, column '$name': '$val' is not a finite number"
            }
            dict lappend cols $name [expr {double($val)}]
        }
    }
    if {$n < $minrows} {
        error "$path: $n rows, at least $minrows needed"
    }
    return [dict create file $path names $names rows $n cols $cols]
}

# Read BENCH-named file FILE from the run folder DIR.
proc meas::load {dir file {minrows 2}} {
    return [meas::read_table [file join $dir $file] $minrows]
}

# One column of a table; fails naming the file and the columns it has.
proc meas::col {tab name} {
    if {![dict exists $tab cols $name]} {
        error "[dict get $tab file]: column '$name' missing (has: [dict get $tab names])"
    }
    return [dict get $tab cols $name]
}

# The scale column must rise (equal neighbours allowed, as at a breakpoint).
proc meas::check_scale {tab name} {
    set x [meas::col $tab $name]
    set prev -Inf
    foreach v $x {
        if {$v < $prev} {
            error "[dict get $tab file]: column '$name' is not increasing"
        }
        set prev $v
    }
    return $x
}

# The rows of a table from time t0 on. Fails unless the record starts at or
# before t0 and holds two rows from it.
proc meas::from {tab t0} {
    set t [meas::check_scale $tab time]
    if {[lindex $t 0] > $t0} {
        error "[dict get $tab file]: record starts at [lindex $t 0] s, after $t0 s"
    }
    set k 0
    foreach x $t {
        if {$x >= $t0} break
        incr k
    }
    if {[llength $t] - $k < 2} {
        error "[dict get $tab file]: fewer than two rows from $t0 s"
    }
    set cols [dict create]
    foreach name [dict get $tab names] {
        dict set cols $name [lrange [dict get $tab cols $name] $k end]
    }
    dict set tab cols $cols
    dict set tab rows [expr {[dict get $tab rows] - $k}]
    return $tab
}

# sampled signals

# Linear interpolation of v(t) at time x; fails outside the record.
proc meas::value_at {t v x} {
    set n [llength $t]
    if {$x < [lindex $t 0] || $x > [lindex $t end]} {
        error "time $x outside the record [lindex $t 0] .. [lindex $t end]"
    }
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $t $i] >= $x} break
    }
    if {$i >= $n} { return [lindex $v end] }
    set t0 [lindex $t [expr {$i - 1}]]
    set t1 [lindex $t $i]
    set v0 [lindex $v [expr {$i - 1}]]
    set v1 [lindex $v $i]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($x - $t0) / ($t1 - $t0)}]
}

# The part of v(t) in [t0, t1]: its samples plus interpolated end points.
# Returns {ts vs}; fails if the window is empty or leaves the record.
proc meas::segment {t v t0 t1} {
    if {!($t1 > $t0)} { error "empty window $t0 .. $t1" }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        error "window $t0 .. $t1 leaves the record [lindex $t 0] .. [lindex $t end]"
    }
    set ts [list $t0]
    set vs [list [meas::value_at $t $v $t0]]
    foreach ti $t vi $v {
        if {$ti > $t0 && $ti < $t1} {
            lappend ts $ti
            lappend vs $vi
        }
    }
    lappend ts $t1
    lappend vs [meas::value_at $t $v $t1]
    return [list $ts $vs]
}

# Time-weighted (trapezoidal) mean of v over [t0, t1].
proc meas::window_mean {t v t0 t1} {
    lassign [meas::segment $t $v $t0 $t1] ts vs
    set area 0.0
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set dt [expr {[lindex $ts $i] - [lindex $ts [expr {$i - 1}]]}]
        set area [expr {$area + 0.5 * $dt * ([lindex $vs $i] + [lindex $vs [expr {$i - 1}]])}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# Largest value of v over [t0, t1].
proc meas::window_max {t v t0 t1} {
    lassign [meas::segment $t $v $t0 $t1] ts vs
    return [tcl::mathfunc::max {*}$vs]
}

# Smallest value of v over [t0, t1].
proc meas::window_min {t v t0 t1} {
    lassign [meas::segment $t $v $t0 $t1] ts vs
    return [tcl::mathfunc::min {*}$vs]
}

# Interpolated times where v crosses level going up (dir rise: below, then at
# or above) or going down (dir fall: above, then at or below).
proc meas::crossings {t v level dir} {
    set out {}
    for {set i 1} {$i < [llength $t]} {incr i} {
        set v0 [lindex $v [expr {$i - 1}]]
        set v1 [lindex $v $i]
        if {$dir eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            set t0 [lindex $t [expr {$i - 1}]]
            set t1 [lindex $t $i]
            lappend out [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    return $out
}

# First crossing of level in direction dir after time after; "" if none.
proc meas::first_crossing {t v level dir {after -Inf}} {
    foreach tc [meas::crossings $t $v $level $dir] {
        if {$tc > $after} { return $tc }
    }
    return ""
}

# Element-wise sum of lists, each with a sign: vsum {+1 a -1 b ...}.
proc meas::vsum {args} {
    set out {}
    set first 1
    foreach {sign vec} $args {
        if {$first} {
            set out [lmap x $vec {expr {$sign * $x}}]
            set first 0
        } else {
            set out [lmap o $out x $vec {expr {$o + $sign * $x}}]
        }
    }
    return $out
}

# Mean of v over whole clock cycles in the last 10 us of the record: from the
# first to the last rising clk edge (clk crossing thr upward) in that window.
proc meas::cycle_mean {t v clk thr} {
    set tend [lindex $t end]
    set t0 [expr {$tend - 10e-6}]
    if {$t0 < [lindex $t 0]} { error "record shorter than the 10 us averaging window" }
    set edges {}
    foreach te [meas::crossings $t $clk $thr rise] {
        if {$te >= $t0} { lappend edges $te }
    }
    if {[llength $edges] < 2} {
        error "fewer than two rising clk edges in the last 10 us: no whole clock cycle"
    }
    return [meas::window_mean $t $v [lindex $edges 0] [lindex $edges end]]
}

# Every column a deck writes must be there: fails naming the first one missing.
proc meas::need {tab names} {
    foreach name $names { meas::col $tab $name }
}

# The logic rail of a record: the mean of its vddl column. Fails unless it is
# positive and steady (within 2% of its mean), as a supply is.
proc meas::vddl {tab} {
    set v [meas::col $tab vddl]
    set lo [tcl::mathfunc::min {*}$v]
    set hi [tcl::mathfunc::max {*}$v]
    set mean [expr {0.5 * ($hi + $lo)}]
    if {!($lo > 0)} { error "[dict get $tab file]: vddl is not positive ($lo V)" }
    if {$hi - $lo > 0.02 * $mean} {
        error "[dict get $tab file]: vddl is not steady ($lo .. $hi V)"
    }
    return $mean
}

# A logic signal judged against the rail vddl: the record splits where v
# crosses half of vddl; each part above must reach 0.9 vddl and each part below
# must reach 0.1 vddl, or the signal does not swing and nothing is read from it.
# Returns {rises falls}, the crossings of half of vddl.
proc meas::logic {t v vddl name} {
    set half [expr {0.5 * $vddl}]
    set rises [meas::crossings $t $v $half rise]
    set falls [meas::crossings $t $v $half fall]
    set cuts [lsort -real [concat $rises $falls]]
    set t0 [lindex $t 0]
    foreach tc [concat $cuts [list [lindex $t end]]] {
        if {$tc > $t0} {
            lassign [meas::segment $t $v $t0 $tc] ts vs
            set mid [meas::value_at $t $v [expr {0.5 * ($t0 + $tc)}]]
            if {$mid > $half} {
                set top [tcl::mathfunc::max {*}$vs]
                if {$top < 0.9 * $vddl} {
                    error "$name goes high at [format %.4g $t0] s but reaches only\
                           [format %.3g $top] V, under 0.9 of vddl ([format %.3g $vddl] V)"
                }
            } else {
                set bot [tcl::mathfunc::min {*}$vs]
                if {$bot > 0.1 * $vddl} {
                    error "$name goes low at [format %.4g $t0] s but falls only to\
                           [format %.3g $bot] V, over 0.1 of vddl ([format %.3g $vddl] V)"
                }
            }
        }
        set t0 $tc
    }
    return [list $rises $falls]
}

# load step

# The rising and falling load edges of iload (low, high, low). An edge starts
# where iload first moves 1% of its swing away from the old level (on a 200 ns
# edge a 10% point would sit 20 ns in, by when vout has already moved by more
# than the 1% settling band, and the previous edge would read as unsettled). Fails unless
# iload starts low and has exactly one rise followed by exactly one fall.
proc meas::load_edges {t iload} {
    set lo [tcl::mathfunc::min {*}$iload]
    set hi [tcl::mathfunc::max {*}$iload]
    set swing [expr {$hi - $lo}]
    if {$swing <= 0} { error "iload has no step" }
    set rises [meas::crossings $t $iload [expr {$lo + 0.01 * $swing}] rise]
    set falls [meas::crossings $t $iload [expr {$hi - 0.01 * $swing}] fall]
    if {[llength $rises] != 1 || [llength $falls] != 1
            || [lindex $rises 0] >= [lindex $falls 0]} {
        error "iload: [llength $rises] rise(s) and [llength $falls] fall(s),\
               need exactly one rise followed by one fall"
    }
    return [list [lindex $rises 0] [lindex $falls 0]]
}

# Settling after an edge at tedge, judged up to tnext (the next edge or the
# record's end): final value vf = mean of v over the last 0.5 us before tnext;
# settle = (last time v is outside vf +- 1% of vf) - tedge, the exit taken
# where v re-enters the band; 0 if v never leaves the band.
proc meas::settle_time {t v tedge tnext} {
    if {$tnext - $tedge < 0.5e-6} { error "less than 0.5 us after an edge to find its final value" }
    set vf [meas::window_mean $t $v [expr {$tnext - 0.5e-6}] $tnext]
    set tol [expr {0.01 * abs($vf)}]
    lassign [meas::segment $t $v $tedge $tnext] ts vs
    set k [expr {[llength $ts] - 1}]
    while {$k >= 0 && abs([lindex $vs $k] - $vf) <= $tol} { incr k -1 }
    if {$k < 0} { return 0.0 }
    if {$k == [llength $ts] - 1} { return [expr {$tnext - $tedge}] }
    set t0 [lindex $ts $k]
    set t1 [lindex $ts [expr {$k + 1}]]
    set v0 [lindex $vs $k]
    set v1 [lindex $vs [expr {$k + 1}]]
    set edge [expr {$v0 > $vf ? $vf + $tol : $vf - $tol}]
    return [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0) - $tedge}]
}

# loadstep.dat (time, vout, iload): load 0.5 -> 5 -> 0.5 mA.
#  undershoot_mv = mean vout over the 1 us before the rise - min vout from the
#                  rise to the fall;
#  overshoot_mv  = max vout from the fall to the end - mean vout over the 1 us
#                  before the fall;
#  settle_us (rise, then fall), settle_rise_us, settle_fall_us: see settle_time.
proc meas::loadstep {dir} {
    set tab [meas::load $dir loadstep.dat]
    set t [meas::check_scale $tab time]
    set v [meas::col $tab vout]
    lassign [meas::load_edges $t [meas::col $tab iload]] trise tfall
    set tend [lindex $t end]
    if {$trise - [lindex $t 0] < 1e-6 || $tfall - $trise < 1e-6} {
        error "loadstep.dat: less than 1 us before an edge"
    }
    set before_rise [meas::window_mean $t $v [expr {$trise - 1e-6}] $trise]
    set before_fall [meas::window_mean $t $v [expr {$tfall - 1e-6}] $tfall]
    set under [expr {1e3 * ($before_rise - [meas::window_min $t $v $trise $tfall])}]
    set over [expr {1e3 * ([meas::window_max $t $v $tfall $tend] - $before_fall)}]
    set srise [expr {1e6 * [meas::settle_time $t $v $trise $tfall]}]
    set sfall [expr {1e6 * [meas::settle_time $t $v $tfall $tend]}]
    return [list undershoot_mv $under overshoot_mv $over \
                settle_us $srise settle_us $sfall \
                settle_rise_us $srise settle_fall_us $sfall]
}

# complex numbers
# A complex number is a list {re im}.

proc meas::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc meas::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc meas::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc meas::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { error "division by zero" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc meas::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc meas::cdeg {a} { expr {atan2([lindex $a 1], [lindex $a 0]) * 180 / acos(-1)} }

# Complex column pair NAME_re, NAME_im of a table: a list of {re im}.
proc meas::ccol {tab name} {
    lmap re [meas::col $tab ${name}_re] im [meas::col $tab ${name}_im] {list $re $im}
}

# The frequency scale of an AC table: ngspice's own scale column "frequency"
# (written real), or a real "freq" column made by the deck.
proc meas::freq_col {tab} {
    set name freq
    if {[dict exists $tab cols frequency]} { set name frequency }
    set x [meas::check_scale $tab $name]
    if {[lindex $x 0] <= 0} { error "[dict get $tab file]: frequencies must be positive" }
    return $x
}

# y(f) interpolated linearly in log10(f); fails outside the sweep.
proc meas::interp_logf {f y f0} {
    if {$f0 < [lindex $f 0] || $f0 > [lindex $f end]} {
        error "frequency $f0 Hz outside the sweep [lindex $f 0] .. [lindex $f end] Hz"
    }
    return [meas::value_at [lmap x $f {expr {log10($x)}}] $y [expr {log10($f0)}]]
}

# loop gain (Tian)

# Loop gain T(f) from a Tian probe at the break between node a (driver side:
# the pass device's drain) and node b (load side: the output):
#     Vt a b DC 0 AC <1 in run 1, 0 in run 2>     V(a) - V(b) = Vt
#     It 0 b DC 0 AC <0 in run 1, 1 in run 2>     It flows into b
# Columns, k = run: vak_re/im = V(a), vbk_re/im = V(b), itk_re/im = I(Vt), the
# branch current from a through Vt to b.
#
# Derivation. Seen from the break the circuit is a linear two-port with node
# voltages Va, Vb and currents Ia, Ib flowing into it at a and b:
#     Ia = y11 Va + y12 Vb,   Ib = y21 Va + y22 Vb,
# with Ia = -i and Ib = i + It (i = I(Vt)). The two runs give four equations
# for the four y's (run 1: Va1 - Vb1 = 1; run 2: Va2 = Vb2 = x2):
#     y11 + y12 = -i2/x2,  y21 + y22 = (1 + i2)/x2,
#     y11 = -i1 - (y11 + y12) x1,  y21 = i1 - (y21 + y22) x1   (x1 = Vb1).
# Tian's loop gain is the transmission across the break in both directions
# over the self-admittances of the two sides:
#     T = (y12 + y21) / (y11 + y22),
# so that 1 + T = (y11 + y12 + y21 + y22) / (y11 + y22) vanishes at the
# closed-loop natural frequencies, and T is the same with the probe reversed.
# With the y's above this is
#     1 / (1 + T) = 1 + x1 + i2 + 2 (x1 i2 - x2 i1).
# Sign convention: a negative-feedback loop has T = +|T| at low frequency, and
# it oscillates where T = -1; the phase margin is 180 deg + arg T at |T| = 1,
# arg T unwrapped from its value at the lowest frequency. (Tian et al. call the
# negative of this T the loop gain.) For a loop whose only transmission across
# the break is the feedback (y21 = 0) T is the return ratio of the loop's
# transconductor: gm times the impedance at the joined node times the
# transfer back to its input.
#
# Returns {f T} with T a list of complex values. Fails if the probe runs do not
# read as described (V(a) - V(b) = 1 in run 1 and 0 in run 2).
proc meas::tian {tab} {
    set file [dict get $tab file]
    set f [meas::freq_col $tab]
    set out {}
    foreach fi $f va1 [meas::ccol $tab va1] vb1 [meas::ccol $tab vb1] \
            i1 [meas::ccol $tab it1] va2 [meas::ccol $tab va2] \
            vb2 [meas::ccol $tab vb2] i2 [meas::ccol $tab it2] {
        set scale [expr {max(1.0, [meas::cabs $va1], [meas::cabs $va2])}]
        if {[meas::cabs [meas::csub [meas::csub $va1 $vb1] {1 0}]] > 1e-6 * $scale
                || [meas::cabs [meas::csub $va2 $vb2]] > 1e-6 * $scale} {
            error "$file: probe check failed at $fi Hz: V(a) - V(b) must be 1 in run 1\
                   and 0 in run 2 (Vt a b AC 1, then AC 0; and set numdgt=15)"
        }
        set cross [meas::csub [meas::cmul $vb1 $i2] [meas::cmul $vb2 $i1]]
        set inv [meas::cadd [meas::cadd {1 0} $vb1] \
                     [meas::cadd $i2 [meas::cmul {2 0} $cross]]]
        lappend out [meas::csub [meas::cdiv {1 0} $inv] {1 0}]
    }
    return [list $f $out]
}

# Margins of a loop gain T over the sweep f. Magnitude in dB and unwrapped
# phase are interpolated linearly in log10(f). Returns a dict:
#  t0_db   |T| at the lowest frequency, dB;
#  fc      the frequency where |T| crosses 1 (fails if it never does, or does
#          more than once);
#  pm      180 + arg T at fc, deg;
#  gm_db   -20 log10 |T| at the first frequency above fc where arg T = -180;
#          if the phase never gets there, -20 log10 |T| at the highest
#          frequency, with bounded = 1 (the margin is at least that).
proc meas::margins {f T what} {
    set x [lmap v $f {expr {log10($v)}}]
    set db [lmap z $T {
        if {[meas::cabs $z] == 0} { error "$what: |T| = 0" }
        expr {20 * log10([meas::cabs $z])}
    }]
    set ph {}
    set prev ""
    foreach z $T {
        set p [meas::cdeg $z]
        if {$prev eq ""} {
            if {abs($p) > 90} {
                error "$what: arg T = $p deg at the lowest frequency: not a\
                       negative-feedback loop (probe or runs swapped?)"
            }
        } else {
            while {$p - $prev > 180} { set p [expr {$p - 360}] }
            while {$p - $prev <= -180} { set p [expr {$p + 360}] }
        }
        lappend ph $p
        set prev $p
    }
    set cross {}
    for {set i 1} {$i < [llength $x]} {incr i} {
        set d0 [lindex $db [expr {$i - 1}]]
        set d1 [lindex $db $i]
        if {($d0 >= 0) != ($d1 >= 0)} { lappend cross $i }
    }
    if {[llength $cross] == 0} { error "$what: |T| never crosses 1 within the sweep" }
    if {[llength $cross] > 1} {
        error "$what: |T| crosses 1 [llength $cross] times; one crossing needed"
    }
    set i [lindex $cross 0]
    set xc [meas::level_x $x $db $i 0.0]
    set pm [expr {180 + [meas::value_at $x $ph $xc]}]
    set bounded 1
    set xg [lindex $x end]
    for {set k $i} {$k < [llength $x]} {incr k} {
        set p0 [lindex $ph [expr {$k - 1}]]
        set p1 [lindex $ph $k]
        if {($p0 > -180) != ($p1 > -180)} {
            set xk [meas::level_x $x $ph $k -180.0]
            if {$xk > $xc} {
                set xg $xk
                set bounded 0
                break
            }
        }
    }
    return [dict create t0_db [lindex $db 0] fc [expr {10 ** $xc}] pm $pm \
                gm_db [expr {-[meas::value_at $x $db $xg]}] bounded $bounded]
}

# Where y, between samples i-1 and i, passes level (linear in x).
proc meas::level_x {x y i level} {
    set x0 [lindex $x [expr {$i - 1}]]
    set x1 [lindex $x $i]
    set y0 [lindex $y [expr {$i - 1}]]
    set y1 [lindex $y $i]
    if {$y1 == $y0} { return $x1 }
    return [expr {$x0 + ($x1 - $x0) * ($level - $y0) / ($y1 - $y0)}]
}

# loop_act.dat and loop_held.dat (boost path active and held): Tian probe runs.
#  pm_deg, fc_khz, gm_db, gm_bounded, loop_gain_db (boost active);
#  pm_held_deg, fc_held_khz (boost held).
proc meas::loop {dir} {
    lassign [meas::tian [meas::load $dir loop_act.dat]] f T
    set act [meas::margins $f $T loop_act.dat]
    lassign [meas::tian [meas::load $dir loop_held.dat]] f T
    set held [meas::margins $f $T loop_held.dat]
    return [list pm_deg [dict get $act pm] fc_khz [expr {[dict get $act fc] / 1e3}] \
                gm_db [dict get $act gm_db] gm_bounded [dict get $act bounded] \
                loop_gain_db [dict get $act t0_db] \
                pm_held_deg [dict get $held pm] fc_held_khz [expr {[dict get $held fc] / 1e3}]]
}

# supply rejection

# 20 log10 |num/den| at f0, interpolated in log frequency.
proc meas::ratio_db_at {f num den f0} {
    set db [lmap a $num b $den {
        if {[meas::cabs $b] == 0 || [meas::cabs $a] == 0} { error "zero response at a frequency" }
        expr {20 * log10([meas::cabs $a] / [meas::cabs $b])}
    }]
    return [meas::interp_logf $f $db $f0]
}

# psrr.dat (frequency, vout_re/im, vin_re/im, vg_re/im), AC 1 on vin:
#  psrr_100k_db = -20 log10 |vout/vin| at 100 kHz; psrr_1m_db at 1 MHz;
#  vg_track_db  = 20 log10 |vg/vin| at 100 kHz (0 dB: the pass gate follows vin).
proc meas::psrr {dir} {
    set tab [meas::load $dir psrr.dat]
    set f [meas::freq_col $tab]
    set vout [meas::ccol $tab vout]
    set vin [meas::ccol $tab vin]
    set vg [meas::ccol $tab vg]
    return [list psrr_100k_db [expr {-[meas::ratio_db_at $f $vout $vin 1e5]}] \
                psrr_1m_db [expr {-[meas::ratio_db_at $f $vout $vin 1e6]}] \
                vg_track_db [meas::ratio_db_at $f $vg $vin 1e5]]
}

# whole circuit

# Rising clk edges in (tfrom, tto].
proc meas::count_edges {t clk thr tfrom tto} {
    set n 0
    foreach te [meas::crossings $t $clk $thr rise] {
        if {$te > $tfrom && $te <= $tto} { incr n }
    }
    return $n
}

# system.dat (time, vout, en, pg, pgc, boost_en, clk, ivin, ivddl, iload, vddl),
# read from 1.5 us (the deck's supplies are up at 1 us): logic levels judged
# against vddl (meas::logic); every event is the first rise after en's.
#  t_pg_us     = pg's rise - en's rise;
#  vout_peak_v = max vout from en's rise to the end;
#  vout_v      = mean vout over the last 2 us;
#  iq_ua       = |mean of ivin - iload| + |mean of ivddl|, each over whole clock
#                cycles in the last 10 us: each rail on its own, so that currents
#                of opposite sign cannot cancel;
#  pg_edge     = rising clk edges after pgc's rise, up to pg's rise (inclusive);
#  boost_edge  = the same, up to boost_en's rise.
proc meas::system {dir} {
    set tab [meas::from [meas::load $dir system.dat] 1.5e-6]
    meas::need $tab {vout en pg pgc boost_en clk ivin ivddl iload vddl}
    set t [meas::check_scale $tab time]
    set vout [meas::col $tab vout]
    set vddl [meas::vddl $tab]
    set thr [expr {0.5 * $vddl}]
    set clk [meas::col $tab clk]
    meas::logic $t $clk $vddl clk
    lassign [meas::logic $t [meas::col $tab en] $vddl en] rises
    if {[llength $rises] == 0} { error "system.dat: en never rises" }
    set ten [lindex $rises 0]
    foreach name {pg pgc boost_en} {
        lassign [meas::logic $t [meas::col $tab $name] $vddl $name] rises
        set tr($name) ""
        foreach x $rises { if {$x > $ten} { set tr($name) $x; break } }
        if {$tr($name) eq ""} { error "system.dat: $name never rises after en" }
    }
    foreach name {pg boost_en} {
        if {$tr($name) < $tr(pgc)} { error "system.dat: $name rises before pgc" }
    }
    set tend [lindex $t end]
    set ivin [meas::vsum +1 [meas::col $tab ivin] -1 [meas::col $tab iload]]
    set iq [expr {abs([meas::cycle_mean $t $ivin $clk $thr])
                  + abs([meas::cycle_mean $t [meas::col $tab ivddl] $clk $thr])}]
    return [list t_pg_us [expr {1e6 * ($tr(pg) - $ten)}] \
                vout_peak_v [meas::window_max $t $vout $ten $tend] \
                vout_v [meas::window_mean $t $vout [expr {$tend - 2e-6}] $tend] \
                iq_ua [expr {1e6 * $iq}] \
                pg_edge [meas::count_edges $t $clk $thr $tr(pgc) $tr(pg)] \
                boost_edge [meas::count_edges $t $clk $thr $tr(pgc) $tr(boost_en)]]
}

# thin-oxide stress

# The 1.8 V devices (sky130_fd_pr__*fet_01v8*) of subcircuit cell in a SPICE
# file, flat as an extraction writes it: a list of {name model d g s b}. Fails
# on a missing file or subcircuit, an instance of anything but a kit device
# (a hierarchical cell), a 1.8 V device without four nets, or no 1.8 V device.
proc meas::thin_devices {path cell} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set fh [open $path r]
    set text [regsub -all {\n\+} [string map {"\r" ""} [read $fh]] " "]
    close $fh
    set in 0
    set found 0
    set out {}
    foreach line [split $text \n] {
        set tok [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $tok] == 0} continue
        set head [lindex $tok 0]
        if {$head eq ".subckt"} {
            if {[lindex $tok 1] eq $cell} { set in 1; incr found }
            continue
        }
        if {$head eq ".ends"} { set in 0; continue }
        if {!$in || [string index $head 0] ni {x m}} continue
        set i [lsearch -regexp $tok {^sky130_fd_pr__}]
        if {$i < 0} {
            error "$path: $cell holds $head, an instance of no kit device: the cell must be flat (extracted)"
        }
        if {![regexp {^sky130_fd_pr__[a-z]*fet_01v8} [lindex $tok $i]]} continue
        if {$i != 5} {
            error "$path: $head ([lindex $tok $i]) has [expr {$i - 1}] nets, four expected"
        }
        lappend out [list $head [lindex $tok $i] {*}[lrange $tok 1 4]]
    }
    if {$found != 1} { error "$path: $found subcircuits named $cell, one expected" }
    if {[llength $out] == 0} { error "$path: no 1.8 V device in $cell" }
    return $out
}

# Largest |a - b| over a record and the time where it falls: {max t}.
proc meas::max_diff {t a b} {
    set m -1.0
    set tm ""
    foreach ti $t x $a y $b {
        set d [expr {abs($x - $y)}]
        if {$d > $m} { set m $d; set tm $ti }
    }
    return [list $m $tm]
}

# lvstress.dat (time, then one column a net, named as in the core) and the
# netlist the run simulated (cells.spice, which holds nepra_core extracted):
# for every 1.8 V device of nepra_core, the largest |vg - vs|, |vg - vd|,
# |vd - vs| and |vg - vb| over the whole record.
#  lv_stress_v = the largest of them over every such device.
# Writes lvstress.txt in the run folder: each device's four figures and the time
# of its largest, worst first.
proc meas::lvstress {dir} {
    set devs [meas::thin_devices [file join $dir cells.spice] nepra_core]
    set tab [meas::load $dir lvstress.dat]
    set t [meas::check_scale $tab time]
    set rows {}
    set worst -1.0
    foreach dev $devs {
        lassign $dev name model d g s b
        set row [list $name $model $d $g $s $b]
        set top -1.0
        set ttop ""
        foreach {p q} [list $g $s $g $d $d $s $g $b] {
            set key [lsort [list $p $q]]
            if {![info exists pair($key)]} {
                set pair($key) [meas::max_diff $t [meas::col $tab $p] [meas::col $tab $q]]
            }
            lassign $pair($key) m tm
            lappend row $m
            if {$m > $top} { set top $m; set ttop $tm }
        }
        lappend rows [list {*}$row $top $ttop]
        if {$top > $worst} { set worst $top }
    }
    set fh [open [file join $dir lvstress.txt] w]
    puts $fh "device model d g s b vgs vgd vds vgb largest at_s"
    foreach row [lsort -real -decreasing -index 10 $rows] {
        puts $fh [join [lmap x $row {expr {[string is double -strict $x] ? [format %.4g $x] : $x}}] " "]
    }
    close $fh
    return [list lv_stress_v $worst]
}

# shdn.dat (time, ivin, ivddl, clk, vddl), shut down, clock running (judged
# against vddl):
#  ishdn_vin_ua, ishdn_vddl_ua = |mean| of each pin's current over whole clock
#                                cycles in the last 10 us;
#  ishdn_ua = their sum: each rail on its own, never |ivin + ivddl|.
proc meas::shdn {dir} {
    set tab [meas::load $dir shdn.dat]
    meas::need $tab {ivin ivddl clk vddl}
    set t [meas::check_scale $tab time]
    set clk [meas::col $tab clk]
    set vddl [meas::vddl $tab]
    meas::logic $t $clk $vddl clk
    set thr [expr {0.5 * $vddl}]
    set ivin [expr {1e6 * abs([meas::cycle_mean $t [meas::col $tab ivin] $clk $thr])}]
    set ivddl [expr {1e6 * abs([meas::cycle_mean $t [meas::col $tab ivddl] $clk $thr])}]
    return [list ishdn_ua [expr {$ivin + $ivddl}] ishdn_vin_ua $ivin ishdn_vddl_ua $ivddl]
}

# pgcmp.dat (time, vout, pgc, vddl), vout ramped up then down; pgc judged
# against vddl (meas::logic): low, one rise, high, one fall, low.
#  rise_v = vout where pgc crosses half of vddl upward;
#  fall_v = vout where pgc next crosses it downward;
#  hyst_mv = 1000 (rise_v - fall_v).
proc meas::pgcmp {dir} {
    set tab [meas::load $dir pgcmp.dat]
    meas::need $tab {vout pgc vddl}
    set t [meas::check_scale $tab time]
    set vout [meas::col $tab vout]
    set pgc [meas::col $tab pgc]
    lassign [meas::logic $t $pgc [meas::vddl $tab] pgc] rises falls
    if {[llength $rises] == 0} { error "pgcmp.dat: pgc never rises" }
    set tr [lindex $rises 0]
    set tf ""
    foreach x $falls { if {$x > $tr} { set tf $x; break } }
    if {$tf eq ""} { error "pgcmp.dat: pgc never falls after its rise" }
    if {[llength $rises] != 1 || [llength $falls] != 1} {
        error "pgcmp.dat: pgc rises [llength $rises] and falls [llength $falls] times,\
               once each expected"
    }
    set rise [meas::value_at $t $vout $tr]
    set fall [meas::value_at $t $vout $tf]
    return [list rise_v $rise fall_v $fall hyst_mv [expr {1e3 * ($rise - $fall)}]]
}

# boost_bias.dat, one operating point: gate1 rep1 gate2 rep2 idc_vg (the
# class-AB stage's two gates, n then p, each with its replica; all required).
#  shift_mv = 1000 max_k |gate_k - rep_k| (the largest magnitude, either sign);
#  idc_vg_ua = 1e6 |idc_vg|, idc_vg_signed_ua = 1e6 idc_vg (net DC current the
#  boost puts into vg).
proc meas::boost_bias {dir} {
    set tab [meas::load $dir boost_bias.dat 1]
    if {[dict get $tab rows] != 1} {
        error "boost_bias.dat: [dict get $tab rows] rows, one operating point expected"
    }
    meas::need $tab {gate1 rep1 gate2 rep2 idc_vg}
    set shift 0.0
    foreach k {1 2} {
        set d [expr {[lindex [meas::col $tab gate$k] 0] - [lindex [meas::col $tab rep$k] 0]}]
        set shift [expr {max($shift, abs($d))}]
    }
    set idc [lindex [meas::col $tab idc_vg] 0]
    return [list shift_mv [expr {1e3 * $shift}] idc_vg_ua [expr {1e6 * abs($idc)}] \
                idc_vg_signed_ua [expr {1e6 * $idc}]]
}

# Model agreement in percent: 100 |model - tran| / |tran| (a magnitude).
proc meas::err_pct {model tran} {
    if {$tran == 0} { error "err_pct: transistor-level value is 0" }
    return [expr {100.0 * abs($model - $tran) / abs($tran)}]
}

# review runs

# run_vmax.dat (time, vout): vout_max_v = max vout over the record.
proc meas::run_vmax {dir} {
    set tab [meas::load $dir run_vmax.dat]
    meas::check_scale $tab time
    return [list vout_max_v [tcl::mathfunc::max {*}[meas::col $tab vout]]]
}

# recover.dat (time, vout, pg, iload, pgc, boost_en, vddl): an overload (past
# the current limit at every corner) ends, load 0.5 mA. Overload end = start of
# iload's one falling edge (iload 10% of its swing below its high level); pg is
# judged against vddl (meas::logic). The overload must take pg down: a pg that
# never falls, or never comes back, fails.
#  t_pg_back_us      = pg's last rise - overload end (0 if that rise comes
#                      before the end, pg having dropped and come back within
#                      the overload);
#  vout_end_v        = mean vout over the last 2 us;
#  vout_peak_after_v = max vout from the overload end to the end.
proc meas::recover {dir} {
    set tab [meas::load $dir recover.dat]
    meas::need $tab {vout pg iload pgc boost_en vddl}
    set t [meas::check_scale $tab time]
    set vout [meas::col $tab vout]
    set pg [meas::col $tab pg]
    set iload [meas::col $tab iload]
    set vddl [meas::vddl $tab]
    set lo [tcl::mathfunc::min {*}$iload]
    set hi [tcl::mathfunc::max {*}$iload]
    if {$hi <= $lo} { error "recover.dat: iload has no step" }
    set falls [meas::crossings $t $iload [expr {$hi - 0.1 * ($hi - $lo)}] fall]
    if {[llength $falls] != 1} {
        error "recover.dat: iload has [llength $falls] falling edges, one expected"
    }
    set tend [lindex $t end]
    set tf [lindex $falls 0]
    lassign [meas::logic $t $pg $vddl pg] prises pfalls
    if {[lindex $pg end] < 0.5 * $vddl} {
        error "recover.dat: pg does not rise after the overload (low at the end of the record)"
    }
    if {[llength $pfalls] == 0} {
        error "recover.dat: pg never falls: the overload did not take it down"
    }
    set tback 0.0
    foreach x $prises { if {$x > $tf} { set tback [expr {$x - $tf}] } }
    return [list t_pg_back_us [expr {1e6 * $tback}] \
                vout_end_v [meas::window_mean $t $vout [expr {$tend - 2e-6}] $tend] \
                vout_peak_after_v [meas::window_max $t $vout $tf $tend]]
}

# Time after t0 at which v last enters [lo, hi] and stays there to the end:
# the re-entry is interpolated on the band edge it crosses; 0 if v never leaves
# the band after t0. Fails if v is outside the band at the end of the record.
proc meas::back_in_band {t v t0 lo hi} {
    lassign [meas::segment $t $v $t0 [lindex $t end]] ts vs
    set k [expr {[llength $ts] - 1}]
    set vk [lindex $vs $k]
    if {$vk < $lo || $vk > $hi} {
        error "not back within $lo .. $hi at the end of the record ([format %.4g $vk])"
    }
    while {$k >= 0 && [lindex $vs $k] >= $lo && [lindex $vs $k] <= $hi} { incr k -1 }
    if {$k < 0} { return 0.0 }
    set t0k [lindex $ts $k]
    set t1k [lindex $ts [expr {$k + 1}]]
    set v0k [lindex $vs $k]
    set v1k [lindex $vs [expr {$k + 1}]]
    set edge [expr {$v0k > $hi ? $hi : $lo}]
    return [expr {$t0k + ($t1k - $t0k) * ($edge - $v0k) / ($v1k - $v0k) - $t0}]
}

# Time in [t0, t1] during which the logic signal v is above half of vddl while
# vout is outside [lo, hi], taken at each sample interval's midpoint.
proc meas::high_out_of_band {t vout v vddl t0 lo hi {t1 Inf}} {
    set out 0.0
    for {set i 1} {$i < [llength $t]} {incr i} {
        set ta [lindex $t [expr {$i - 1}]]
        set tb [lindex $t $i]
        if {$tb <= $t0 || $ta >= $t1} continue
        set ta [expr {max($ta, $t0)}]
        set tb [expr {min($tb, $t1)}]
        set tm [expr {0.5 * ($ta + $tb)}]
        set vm [meas::value_at $t $vout $tm]
        if {[meas::value_at $t $v $tm] > 0.5 * $vddl && ($vm < $lo || $vm > $hi)} {
            set out [expr {$out + $tb - $ta}]
        }
    }
    return $out
}

# short.dat (time, vout, pg, boost_en, sw, vddl): vout shorted to ground while
# sw is high (one pulse from the bench's switch, half of its top), the release
# is sw's fall; pg and boost_en judged against vddl. Window 1.746-1.854 V.
# pg must be high before the short (the short is applied to a regulating macro).
#  t_back_us         = time from the release until vout is within the window for
#                      the rest of the record (fails if it is not back at the end);
#  pg_out_us         = time after the release with pg high while vout is outside
#                      the window;
#  boost_out_us      = the same for boost_en;
#  vout_peak_after_v = max vout from the release to the end;
#  pg_in_short_us, boost_in_short_us = time during the short with pg, boost_en
#                      high while vout is outside the window (the drop filter's
#                      delay included).
proc meas::short {dir {lo 1.746} {hi 1.854}} {
    set tab [meas::load $dir short.dat]
    meas::need $tab {vout pg boost_en sw vddl}
    set t [meas::check_scale $tab time]
    set vout [meas::col $tab vout]
    set pg [meas::col $tab pg]
    set ben [meas::col $tab boost_en]
    set sw [meas::col $tab sw]
    set vddl [meas::vddl $tab]
    set top [tcl::mathfunc::max {*}$sw]
    if {!($top > 0)} { error "short.dat: sw never goes high" }
    set rises [meas::crossings $t $sw [expr {0.5 * $top}] rise]
    set falls [meas::crossings $t $sw [expr {0.5 * $top}] fall]
    if {[llength $rises] != 1 || [llength $falls] != 1 || [lindex $falls 0] <= [lindex $rises 0]} {
        error "short.dat: sw has [llength $rises] rise(s) and [llength $falls] fall(s),\
               need one pulse"
    }
    set tsh [lindex $rises 0]
    set trel [lindex $falls 0]
    lassign [meas::logic $t $pg $vddl pg] pgr
    meas::logic $t $ben $vddl boost_en
    if {[meas::value_at $t $pg $tsh] < 0.5 * $vddl} {
        error "short.dat: pg is low when the short is applied (the macro is not yet regulating)"
    }
    return [list t_back_us [expr {1e6 * [meas::back_in_band $t $vout $trel $lo $hi]}] \
                pg_out_us [expr {1e6 * [meas::high_out_of_band $t $vout $pg $vddl $trel $lo $hi]}] \
                boost_out_us [expr {1e6 * [meas::high_out_of_band $t $vout $ben $vddl $trel $lo $hi]}] \
                vout_peak_after_v [meas::window_max $t $vout $trel [lindex $t end]] \
                pg_in_short_us [expr {1e6 * [meas::high_out_of_band $t $vout $pg $vddl $tsh $lo $hi $trel]}] \
                boost_in_short_us [expr {1e6 * [meas::high_out_of_band $t $vout $ben $vddl $tsh $lo $hi $trel]}]]
}

# pgstay.dat (time, pg, vddl): pg_max_v = max pg over the record.
proc meas::pgstay {dir} {
    set tab [meas::load $dir pgstay.dat]
    meas::check_scale $tab time
    return [list pg_max_v [tcl::mathfunc::max {*}[meas::col $tab pg]]]
}

# holdhigh.dat (time, vout, pg, boost_en, iload, vddl): legal load steps after
# power-good; pg and boost_en judged against vddl. Both must be high at the
# first load step (iload's first rise through the middle of its range: the
# load's own rise from 0 with vout at start-up stays below it), so that every
# step is judged. From that step to the end of the record:
#  pg_drops, boost_drops = how many times pg, boost_en fall through half of vddl;
#  vout_max_after_v      = largest vout.
proc meas::holdhigh {dir} {
    set tab [meas::load $dir holdhigh.dat]
    meas::need $tab {vout pg boost_en iload vddl}
    set t [meas::check_scale $tab time]
    set pg [meas::col $tab pg]
    set ben [meas::col $tab boost_en]
    set vout [meas::col $tab vout]
    set iload [meas::col $tab iload]
    set vddl [meas::vddl $tab]
    set lo [tcl::mathfunc::min {*}$iload]
    set hi [tcl::mathfunc::max {*}$iload]
    if {$hi <= $lo} { error "holdhigh.dat: iload has no step" }
    set tstep [meas::first_crossing $t $iload [expr {0.5 * ($lo + $hi)}] rise]
    if {$tstep eq ""} { error "holdhigh.dat: iload never steps up" }
    set n {}
    foreach name {pg boost_en} v [list $pg $ben] {
        lassign [meas::logic $t $v $vddl $name] rises falls
        if {[meas::value_at $t $v $tstep] < 0.5 * $vddl} {
            error "holdhigh.dat: $name is not high before the first load step"
        }
        set k 0
        foreach x $falls { if {$x > $tstep} { incr k } }
        lappend n $k
    }
    return [list pg_drops [lindex $n 0] boost_drops [lindex $n 1] \
                vout_max_after_v [meas::window_max $t $vout $tstep [lindex $t end]]]
}

# noise

# Each device's share of a .noise run's integrated output noise, as ngspice's
# "print all" writes the noise2 plot with sqrnoise set (V^2): lines
# "name = value". Returns a dict: total (onoise_total) and shares (device ->
# V^2). A device's share is an onoise_total entry that is not one of its
# components (a MOS's .id, .1overf, .rbpb ...; a resistor's _thermal, _1overf).
# Fails on a missing file, a line that is not "name = number", no onoise_total,
# no share, or shares that do not add up to the total (to 1e-6 of it).
proc meas::noise_shares {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set total ""
    set shares [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name val] || ![meas::number $val]} {
            error "$path: line $n is not 'name = number': '$line'"
        }
        if {![string match onoise_total* $name]} continue
        if {$name eq "onoise_total"} {
            set total [expr {double($val)}]
            continue
        }
        if {[regexp {(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(1overf|thermal))$} $name]} continue
        if {[dict exists $shares $name]} { error "$path: share '$name' appears twice" }
        dict set shares $name [expr {double($val)}]
    }
    if {$total eq ""} { error "$path: no onoise_total" }
    if {!($total > 0)} { error "$path: onoise_total is $total, not positive (set sqrnoise)" }
    if {[dict size $shares] == 0} { error "$path: no device's share" }
    set sum 0.0
    dict for {name v} $shares { set sum [expr {$sum + $v}] }
    if {abs($sum - $total) > 1e-6 * $total} {
        error "$path: the shares add up to $sum V^2, onoise_total is $total V^2"
    }
    return [dict create total $total shares $shares]
}

# noise_shares.txt of benches/noise.spice (10 Hz to 100 kHz at vout, V^2):
# (the total itself is the deck's noise_uv)
#  noise_neg_uv     = sqrt of the magnitude of the negative shares (the kit's
#                     fully-on switches), uV; noise_neg_devices = how many;
#  noise_nonneg_uv  = the total with those shares taken as zero, uV;
#  noise_poly_uv    = the share of the resistors inside the circuit (r. in a
#                     subcircuit: the res_high_po divider, Rz, the bleeder), uV;
#                     fails if they make none;
#  noise_bench_r_uv = the share of the bench's own resistors (vref and ibias
#                     behind 10 kOhm), uV.
proc meas::noise {dir} {
    set path [file join $dir noise_shares.txt]
    set d [meas::noise_shares $path]
    set neg 0.0
    set pos 0.0
    set nneg 0
    set poly 0.0
    set bench 0.0
    dict for {name v} [dict get $d shares] {
        if {$v < 0} {
            set neg [expr {$neg - $v}]
            incr nneg
        } else {
            set pos [expr {$pos + $v}]
        }
        if {[string match onoise_total_r.* $name]} {
            set poly [expr {$poly + $v}]
        } elseif {[string match onoise_total_r* $name]} {
            set bench [expr {$bench + $v}]
        }
    }
    if {!($poly > 0)} {
        error "$path: the circuit's resistors make no noise (a silent resistor model reads low)"
    }
    return [list noise_neg_uv [expr {1e6 * sqrt($neg)}] noise_neg_devices $nneg \
                noise_nonneg_uv [expr {1e6 * sqrt($pos)}] \
                noise_poly_uv [expr {1e6 * sqrt($poly)}] \
                noise_bench_r_uv [expr {1e6 * sqrt(max($bench, 0.0))}]]
}

# curves for the plots

# A list of phases in degrees, unwrapped: each step to the next is taken as the
# one of size at most 180 deg. The first value stays as it is.
proc meas::unwrap_deg {ph} {
    set out {}
    set prev ""
    foreach p $ph {
        if {![string is double -strict $p]} { error "phase '$p' is not a number" }
        if {$prev ne ""} {
            while {$p - $prev > 180} { set p [expr {$p - 360}] }
            while {$p - $prev <= -180} { set p [expr {$p + 360}] }
        }
        lappend out $p
        set prev $p
    }
    return $out
}

# Bode rows of a complex response H over the sweep f: {f |H| in dB, arg H in
# deg unwrapped}. Fails where |H| = 0.
proc meas::bode {f H} {
    if {[llength $f] != [llength $H] || [llength $f] == 0} {
        error "bode: [llength $f] frequencies for [llength $H] values"
    }
    set db [lmap z $H {
        if {[meas::cabs $z] == 0} { error "bode: zero response" }
        expr {20 * log10([meas::cabs $z])}
    }]
    set ph [meas::unwrap_deg [lmap z $H {meas::cdeg $z}]]
    return [lmap x $f d $db p $ph {list $x $d $p}]
}

# Bench names post.tcl accepts.
proc meas::benches {} {
    return {loadstep loop psrr system lvstress shdn pgcmp boost_bias run_vmax recover pgstay holdhigh short noise}
}
