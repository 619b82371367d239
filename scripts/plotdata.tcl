# Writes the data of a datasheet plot from a run folder that signoff sim left:
#     tclsh scripts/plotdata.tcl loop RUN OUT    loop gain T by Tian's method,
#         boost active and held: freq, t_act_db, t_act_deg, t_held_db, t_held_deg
#     tclsh scripts/plotdata.tcl psrr RUN OUT    freq, psrr_db (-20 log10 |vout/vin|)
# A missing or broken record fails, and nothing is written.
source [file join [file dirname [file normalize [info script]]] .. benches meas meas.tcl]

proc fail {msg} {
    puts stderr "plotdata.tcl: $msg"
    exit 1
}

if {[llength $argv] != 3 || [lindex $argv 0] ni {loop psrr}} {
    fail "usage: tclsh scripts/plotdata.tcl loop|psrr RUN OUT"
}
lassign $argv kind run out
if {[catch {
    if {$kind eq "loop"} {
        lassign [meas::tian [meas::load $run loop_act.dat]] f T
        set act [meas::bode $f $T]
        lassign [meas::tian [meas::load $run loop_held.dat]] f2 T2
        if {$f2 ne $f} { error "loop_act.dat and loop_held.dat have different sweeps" }
        set held [meas::bode $f2 $T2]
        set head "freq t_act_db t_act_deg t_held_db t_held_deg"
        set rows [lmap a $act h $held {list {*}$a {*}[lrange $h 1 2]}]
    } else {
        set tab [meas::load $run psrr.dat]
        set f [meas::freq_col $tab]
        set H [lmap vo [meas::ccol $tab vout] vi [meas::ccol $tab vin] {meas::cdiv $vo $vi}]
        set head "freq psrr_db"
        set rows [lmap r [meas::bode $f $H] {list [lindex $r 0] [expr {-[lindex $r 1]}]}]
    }
} msg]} {
    fail "$kind: $msg"
}
set fh [open $out w]
puts $fh "# $head"
foreach r $rows { puts $fh [join [lmap v $r {format %.6g $v}] " "] }
close $fh
