# model bench: fits and the load step's undershoot

source [file join [file dirname [file normalize [info script]]] meas.tcl]

namespace eval mfit {}

# load step

# A record with time, vout and iload (one rise, then one fall of iload):
# mean vout over the 1 us before the rise - min vout from the rise to the fall,
# in mV, as meas::loadstep.
proc mfit::undershoot {path} {
    set tab [meas::read_table $path]
    set t [meas::check_scale $tab time]
    set v [meas::col $tab vout]
    lassign [meas::load_edges $t [meas::col $tab iload]] trise tfall
    if {$trise - [lindex $t 0] < 1e-6} {
        error "$path: less than 1 us before the load's rise"
    }
    set before [meas::window_mean $t $v [expr {$trise - 1e-6}] $trise]
    return [expr {1e3 * ($before - [meas::window_min $t $v $trise $tfall])}]
}

# pass

# pass_dc.dat: nested DC sweep, vg inner (first column), vpd outer (vpds), with
# ipass (into vpd) and ivg (into vg). Returns a dict: vsg (rising), vsd (rising),
# i (list of rows, one a vsg, one value a vsd), lim (clamp current a vsg).
proc mfit::pass_table {path vin} {
    set tab [meas::read_table $path 4]
    set vg [lindex [dict get $tab cols] 1]
    set vpd [meas::col $tab vpds]
    set ip [meas::col $tab ipass]
    set ivg [meas::col $tab ivg]
    set groups {}
    set cur {}
    set last {}
    foreach g $vg p $vpd i $ip c $ivg {
        if {$last ne "" && abs($p - $last) > 1e-6} {
            lappend groups $cur
            set cur {}
        }
        lappend cur [list $g $p $i $c]
        set last $p
    }
    lappend groups $cur
    set n [llength [lindex $groups 0]]
    if {[llength $groups] < 3 || $n < 3} {
        error "$path: [llength $groups] vpd steps of $n vg points, need 3 of 3"
    }
    foreach grp $groups {
        if {[llength $grp] != $n} { error "$path: ragged sweep ([llength $grp] points, not $n)" }
    }
    # vsg rises as vg falls; vsd rises as vpd falls
    set vsg {}
    foreach pt [lreverse [lindex $groups 0]] { lappend vsg [expr {$vin - [lindex $pt 0]}] }
    set vsd {}
    foreach grp [lreverse $groups] { lappend vsd [expr {$vin - [lindex $grp 0 1]}] }
    set rows {}
    for {set a 0} {$a < $n} {incr a} {
        set row {}
        foreach grp [lreverse $groups] {
            lappend row [lindex $grp [expr {$n - 1 - $a}] 2]
        }
        lappend rows $row
    }
    set lim {}
    foreach pt [lreverse [lindex $groups end]] { lappend lim [lindex $pt 3] }
    mfit::rising $vsg "$path: vsg"
    mfit::rising $vsd "$path: vsd"
    return [dict create vsg $vsg vsd $vsd i $rows lim $lim]
}

# Fail unless the list strictly rises.
proc mfit::rising {xs what} {
    for {set k 1} {$k < [llength $xs]} {incr k} {
        if {!([lindex $xs $k] > [lindex $xs [expr {$k - 1}]])} {
            error "$what does not rise at point $k"
        }
    }
}

# Linear interpolation in a rising list (no extrapolation).
proc mfit::interp {xs ys x} {
    set n [llength $xs]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "interp: $x outside [lindex $xs 0] .. [lindex $xs end]"
    }
    for {set k 0} {$k < $n - 2 && $x > [lindex $xs [expr {$k + 1}]]} {incr k} {}
    set x0 [lindex $xs $k]
    set x1 [lindex $xs [expr {$k + 1}]]
    set y0 [lindex $ys $k]
    set y1 [lindex $ys [expr {$k + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Pass current at (vsg, vsd), bilinear in the table.
proc mfit::pass_i {pt vsg vsd} {
    set col {}
    foreach row [dict get $pt i] {
        lappend col [mfit::interp [dict get $pt vsd] $row $vsd]
    }
    return [mfit::interp [dict get $pt vsg] $col $vsg]
}

# vsg that carries current i at vsd (bisection; the current rises with vsg).
proc mfit::vsg_for {pt vsd i} {
    set lo [lindex [dict get $pt vsg] 0]
    set hi [lindex [dict get $pt vsg] end]
    if {[mfit::pass_i $pt $hi $vsd] < $i} {
        error "pass: [format %.3g $i] A not reached at vsd $vsd V"
    }
    if {[mfit::pass_i $pt $lo $vsd] > $i} {
        error "pass: [format %.3g $i] A below the table at vsd $vsd V"
    }
    for {set k 0} {$k < 60} {incr k} {
        set m [expr {0.5 * ($lo + $hi)}]
        if {[mfit::pass_i $pt $m $vsd] < $i} { set lo $m } else { set hi $m }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# EA

# blocks_tran.dat (time, fb, iea): fb ramped slowly up from tfrom to tto with vg
# held; the EA's current into vg against fb - vref, binned to npts, and gm at 0.
proc mfit::ea {path vref tfrom tto {npts 81}} {
    set tab [meas::read_table $path 10]
    set t [meas::check_scale $tab time]
    set pts {}
    foreach x $t f [meas::col $tab fb] i [meas::col $tab iea] {
        if {$x >= $tfrom && $x <= $tto} { lappend pts [list [expr {$f - $vref}] $i] }
    }
    lassign [mfit::bin $pts $npts] dv cur
    if {[llength $dv] < 5} { error "$path: [llength $dv] EA points from $tfrom to $tto s" }
    mfit::rising $dv "$path: fb - vref"
    if {!([lindex $dv 0] < -0.05 && [lindex $dv end] > 0.05)} {
        error "$path: fb - vref spans [lindex $dv 0] .. [lindex $dv end] V, not +-50 mV"
    }
    # the EA must raise vg as fb rises (it turns the pass down)
    if {!([lindex $cur end] > [lindex $cur 0])} {
        error "$path: the current into vg does not rise with fb"
    }
    set gm [mfit::slope_at $dv $cur 0.0]
    if {!($gm > 0)} { error "$path: gm not positive" }
    return [dict create dv $dv i $cur gm $gm]
}

# Points {x y} binned on an even grid of npts from the least to the largest x:
# two lists, the bins' mean x and mean y (empty bins left out).
proc mfit::bin {pts npts} {
    set pts [lsort -real -index 0 $pts]
    if {[llength $pts] < 2} { error "bin: fewer than 2 points" }
    set lo [lindex $pts 0 0]
    set hi [lindex $pts end 0]
    if {!($hi > $lo)} { error "bin: no spread in x" }
    set step [expr {($hi - $lo) / ($npts - 1)}]
    set sx [lrepeat $npts 0.0]
    set sy [lrepeat $npts 0.0]
    set n [lrepeat $npts 0]
    foreach p $pts {
        set j [expr {int(round(([lindex $p 0] - $lo) / $step))}]
        lset sx $j [expr {[lindex $sx $j] + [lindex $p 0]}]
        lset sy $j [expr {[lindex $sy $j] + [lindex $p 1]}]
        lset n $j [expr {[lindex $n $j] + 1}]
    }
    set xs {}
    set ys {}
    foreach a $sx b $sy c $n {
        if {$c > 0} {
            lappend xs [expr {$a / $c}]
            lappend ys [expr {$b / $c}]
        }
    }
    return [list $xs $ys]
}

# Slope of y against x at x0 (the two points around it).
proc mfit::slope_at {xs ys x0} {
    set n [llength $xs]
    for {set k 0} {$k < $n - 2 && $x0 > [lindex $xs [expr {$k + 1}]]} {incr k} {}
    set k1 [expr {$k + 1}]
    return [expr {([lindex $ys $k1] - [lindex $ys $k]) / ([lindex $xs $k1] - [lindex $xs $k])}]
}

# boost

# blocks_tran.dat (time, vo, gp, ib): vout held, ramped down to its minimum, then
# up until tmax. The current into vg against the p gate's swing: the falling ramp
# for negative swings, the rising ramp for positive ones, binned to npts.
proc mfit::boost {path tmax {npts 61}} {
    set tab [meas::read_table $path 10]
    set t [meas::check_scale $tab time]
    set vo [meas::col $tab vo]
    set gp [meas::col $tab gp]
    set ib [meas::col $tab ib]
    set g0 [lindex $gp 0]
    set i0 [lindex $ib 0]
    set v0 [lindex $vo 0]
    set kmin 0
    set vmin $v0
    for {set k 0} {$k < [llength $vo] && [lindex $t $k] <= $tmax} {incr k} {
        if {[lindex $vo $k] < $vmin} { set vmin [lindex $vo $k]; set kmin $k }
    }
    if {$v0 - $vmin < 0.1} { error "$path: vout falls [format %.3f [expr {$v0 - $vmin}]] V, not a ramp" }
    set pts {}
    for {set k 0} {$k < [llength $t] && [lindex $t $k] <= $tmax} {incr k} {
        set d [expr {[lindex $gp $k] - $g0}]
        set i [expr {[lindex $ib $k] - $i0}]
        if {($k <= $kmin && $d <= 0) || ($k > $kmin && $d > 0)} { lappend pts [list $d $i] }
    }
    lassign [mfit::bin $pts $npts] dv cur
    if {[llength $dv] < 5 || !([lindex $dv 0] < -0.05 && [lindex $dv end] > 0.05)} {
        error "$path: gate swing [lindex $dv 0] .. [lindex $dv end] V, not +-50 mV"
    }
    mfit::rising $dv "$path: binned swing"
    # the boost pulls vg down as vout (and the gate) falls
    if {!([lindex $cur 0] < 0)} { error "$path: no current out of vg for a falling gate" }
    return [dict create dv $dv i $cur]
}

# small signal

# One row of blocks_ac.dat nearest to f (a dict of column -> value).
proc mfit::ac_row {tab f} {
    set fs [lindex [dict get $tab cols] 1]
    set best 0
    for {set k 0} {$k < [llength $fs]} {incr k} {
        if {abs(log([lindex $fs $k] / $f)) < abs(log([lindex $fs $best] / $f))} { set best $k }
    }
    if {abs(log([lindex $fs $best] / $f)) > 0.2} { error "no AC point near $f Hz" }
    set row [dict create f [lindex $fs $best]]
    foreach name [dict get $tab names] {
        dict set row $name [lindex [meas::col $tab $name] $best]
    }
    return $row
}

# Capacitance from an admittance's imaginary part at a row.
proc mfit::cap {row name} {
    return [expr {[dict get $row ${name}_im] / (2 * acos(-1) * [dict get $row f])}]
}

# The gate node of the pass (ya: ac on vg, vpd held): Cg, and Rz-Cz from its branch,
# from the points at flo (branch comparable to Rz) and fhi (Cz a short).
proc mfit::gate_node {tab {flo 1e6} {fhi 1e8}} {
    set lo [mfit::ac_row $tab $flo]
    set hi [mfit::ac_row $tab $fhi]
    set wlo [expr {2 * acos(-1) * [dict get $lo f]}]
    set whi [expr {2 * acos(-1) * [dict get $hi f]}]
    set cg [expr {[dict get $hi yga_im] / $whi}]
    for {set it 0} {$it < 3} {incr it} {
        set y [list [dict get $lo yga_re] [expr {[dict get $lo yga_im] - $wlo * $cg}]]
        set z [meas::cdiv {1 0} $y]
        set rz [lindex $z 0]
        set cz [expr {-1.0 / ($wlo * [lindex $z 1])}]
        set zb [list $rz [expr {-1.0 / ($whi * $cz)}]]
        set yb [meas::cdiv {1 0} $zb]
        set cg [expr {([dict get $hi yga_im] - [lindex $yb 1]) / $whi}]
    }
    if {!($cg > 0 && $rz > 0 && $cz > 0)} {
        error "gate node fit: Cg $cg, Rz $rz, Cz $cz (not all positive)"
    }
    return [dict create cg $cg rz $rz cz $cz]
}

# The boost's p gate against vout (ac 1 on vout): the coupling ratio at its
# plateau (the largest magnitude up to fmax) and the pseudo-resistors' decay,
# tau = 1 / (2 pi fc), fc where the ratio falls to 1/sqrt(2) of it below.
proc mfit::coupling {tab {fmax 1e6}} {
    set fs [lindex [dict get $tab cols] 1]
    set re [meas::col $tab gp_re]
    set im [meas::col $tab gp_im]
    set mags {}
    set best 0
    set alpha 0.0
    for {set k 0} {$k < [llength $fs]} {incr k} {
        set m [expr {hypot([lindex $re $k], [lindex $im $k])}]
        lappend mags $m
        if {[lindex $fs $k] <= $fmax && $m > $alpha} { set alpha $m; set best $k }
    }
    if {!($alpha > 0.05 && $alpha < 1.0)} { error "coupling ratio $alpha out of 0.05 .. 1" }
    set level [expr {$alpha / sqrt(2)}]
    for {set k $best} {$k > 0} {incr k -1} {
        set m1 [lindex $mags [expr {$k - 1}]]
        if {$m1 < $level} {
            set m0 [lindex $mags $k]
            set f0 [lindex $fs $k]
            set f1 [lindex $fs [expr {$k - 1}]]
            set fc [expr {exp(log($f1) + (log($f0) - log($f1)) * ($level - $m1) / ($m0 - $m1))}]
            return [dict create alpha $alpha tau [expr {1.0 / (2 * acos(-1) * $fc)}]]
        }
    }
    error "coupling: the ratio does not fall to 1/sqrt(2) of $alpha within the sweep"
}

# parameter file

# Write "name value" lines; every value must be a finite number.
proc mfit::write_params {path pairs} {
    set fh [open $path w]
    foreach {name value} $pairs {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} { close $fh; error "bad parameter name '$name'" }
        if {[catch {expr {abs(double($value)) < Inf}} ok] || !$ok} {
            close $fh
            error "parameter $name is not a finite number ($value)"
        }
        puts $fh [format "%s %.9g" $name $value]
    }
    close $fh
}
