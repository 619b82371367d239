# nepra_core layout from the kit's device generators
# Sizes come from the block netlists; units below are Magic's internal 5 nm.

proc u {x} {expr {int(round($x * 200))}}
set GAP [u 2.2]   ;# between guard rings (hv nwell spacing)
# tracks on met3 (pitch 0.63) and met1 (pitch 0.44) share a channel's height
set slots [lsort -integer -index 1 [concat [lmap j [lrepeat 80 0] {list 3 [expr {[incr j3] * [u 0.63] - [u 0.3]}]}] [lmap j [lrepeat 110 0] {list 1 [expr {[incr j1] * [u 0.44] - [u 0.2]}]}]]]
set SP [u 0.52]   ;# met2 spine pitch
set ROWW [u 140]   ;# narrow rows: the spines' width counts once a row
set WMAX 10.0     ;# finger width cap, wider devices folded

# netlist: subcircuits, their devices and instances
proc rdnet {f} {
    global sub
    set fh [open $f]; set txt [string map {"\n+" " "} [read $fh]]; close $fh
    foreach ln [split $txt \n] {
        set t [regexp -all -inline {\S+} [string tolower $ln]]
        if {[lindex $t 0] eq ".subckt"} {set cur [lindex $t 1]; set sub($cur) [list [lrange $t 2 end] {}]}
        if {[string match x* [lindex $t 0]] && [info exists cur]} {lset sub($cur) 1 end+1 $t}
        if {[lindex $t 0] eq ".ends"} {unset cur}
    }
}
foreach b {ea boost pgcmp core} {rdnet cells/nepra_$b.spice}
set devs {}
foreach inst [lindex $sub(nepra_core) 1] {
    set cell [lindex $inst end]; set map {}
    foreach p [lindex $sub($cell) 0] n [lrange $inst 1 end-1] {dict set map $p $n}
    foreach d [lindex $sub($cell) 1] {
        set i [lsearch -glob $d sky130_fd_pr__*]
        set nodes {}
        foreach n [lrange $d 1 [expr {$i - 1}]] {
            lappend nodes [expr {[dict exists $map $n] ? [dict get $map $n] : "[lindex $inst 0]_$n"}]
        }
        set pr {nf 1 m 1}
        foreach kv [lrange $d [expr {$i + 1}] end] {lassign [split $kv =] k v; dict set pr $k $v}
        lappend devs [list [lindex $inst 0]_[lindex $d 0] [lindex $d $i] $nodes $pr]
    }
}

# matching groups: pairs ABBA with dummies at the ends, replicas between their twins;
# the pseudo-resistors kept together, short boost gate nets
set groups {
    {dum xea_xm1a xea_xm2a xea_xm2b xea_xm1b dum}
    {dum xpg_xm1a xpg_xm2a xpg_xm2b xpg_xm1b xpg_xm1ha xpg_xm2ha xpg_xm2hb xpg_xm1hb dum}
    {dum xpg_xm1oa xpg_xm2oa xpg_xm2ob xpg_xm1ob xpg_xm1oha xpg_xm2oha xpg_xm2ohb xpg_xm1ohb dum}
    {xpg_xp3 xpg_xp4}
    {xpg_xp3o xpg_xp4o}
    {xboost_xmbp1 xboost_xmbp2 xboost_xmrp xboost_xmbp3 xboost_xmbp4}
    {xboost_xmbn1 xboost_xmbn2 xboost_xmrn xboost_xmbn3 xboost_xmbn4}
    {xboost_xqp1 xboost_xqp2 xboost_xqp3 xboost_xqp4 xboost_xsp xboost_xcl}
    {xboost_xqn1 xboost_xqn2 xboost_xqn3 xboost_xqn4 xboost_xsn}
}
set names [lmap d $devs {lindex $d 0}]
set groups [lmap g $groups {
    set g [lmap m $g {if {$m eq "dum" || $m in $names} {set m} else continue}]
    if {[llength [lsearch -all -not $g dum]] > 1} {set g} else continue
}]

# device generation, terminals from the generated geometry
cellname rename (UNNAMED) nepra_core
load nepra_core
snap internal
file mkdir build/layout
cd build/layout
proc rects {def} {
    set fh [open $def.mag]; set r {}; set lay ""
    foreach ln [split [read $fh] \n] {
        if {[regexp {^<< (\S+) >>} $ln -> lay]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $ln -> a b c d]} {dict lappend r $lay [list $a $b $c $d]}
        if {[regexp {^string FIXED_BBOX (\S+) (\S+)} $ln -> a b]} {dict set r fixed [list $a $b]}
    }
    close $fh; return $r
}
proc lay {r pat} {set o {}; dict for {k v} $r {if {[regexp "^($pat)\$" $k]} {lappend o {*}$v}}; lsort -integer -index 0 $o}
proc ctr {q} {lassign $q a b c d; list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]}
set k 0
proc gen {name model nodes pr} {
    global cells WMAX k
    set g [string map {res_high_po res_high_po_0p35} $model]
    set p [sky130::${g}_defaults]
    set w [expr {double([dict get $pr w])}]; set l [expr {double([dict get $pr l])}]; set nf [dict get $pr nf]
    if {[string match *cap_mim* $model]} {
        # units at most 30 x 30 um, in parallel
        set nw [expr {int(ceil($w / 30.0))}]; set nl [expr {int(ceil($l / 30.0))}]
        dict set p w [expr {$w / $nw}]; dict set p l [expr {$l / $nl}]
        set units [expr {$nw * $nl * [dict get $pr m]}]
    } elseif {[string match *res* $model]} {
        # segments of at most 12.5 um in series
        set n [expr {int(ceil($l / 12.5))}]
        dict set p l [expr {$l / $n}]; dict set p nx $n; set units 1
    } else {
        set nf [expr {$nf * int(ceil($w / $nf / $WMAX))}]
        set units [dict get $pr m]
        # below L 0.26 the generator staggers the gate contacts top and bottom: a gate
        # on its body net ties them to the ring, any other is drawn a finger a unit
        if {$nf > 1 && $l < 0.26 && [lindex $nodes 1] ne [lindex $nodes end]} {
            set units [expr {$units * $nf}]; set w [expr {$w / $nf}]; set nf 1
        }
        dict set p w [expr {$w / $nf}]; dict set p l $l; dict set p nf $nf; dict set p botc 0
    }
    for {set i 0} {$i < $units} {incr i} {
        set inst ${name}_[incr k]
        # drawn apart, as Magic won't place a cell on an exact copy of itself
        set gx [expr {$k * 1000}]; set gy -200000
        box values $gx $gy $gx $gy
        # the generator names cells by a weak hash of the values: a tag keeps each apart
        dict set p tag $inst
        select clear
        magic::gencell sky130::$g $inst {*}$p
        set def [instance list celldef $inst]
        writeall force $def
        select clear; select cell $inst
        set r [rects $def]
        lassign [dict get $r fixed] fx fy
        lassign [box values] x1 y1 x2 y2
        lappend cells [list $inst $model $nodes $r [expr {$x1 - $gx + $fx}] [expr {$y1 - $gy + $fy}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
}
foreach d $devs {if {![string match *cap_mim* [lindex $d 1]]} {gen {*}$d}}
foreach g $groups {
    if {"dum" ni $g} continue
    set ref [lsearch -inline -index 0 $devs [lindex $g 1]]
    gen [lindex $g 1]_dum [lindex $ref 1] {vss vss vss vss} [lindex $ref 3]
    gen [lindex $g 1]_dum [lindex $ref 1] {vss vss vss vss} [lindex $ref 3]
}

# rows: groups kept whole
set items {}; set seen {}; set pas {}
set ci 0
foreach c $cells {dict lappend byname [regsub {_\d+$} [lindex $c 0] ""] $ci; incr ci}
foreach d $devs {
    set n [lindex $d 0]
    if {$n in $seen || [string match *cap_mim* [lindex $d 1]]} continue
    set g [list $n]
    foreach gg $groups {if {$n in $gg} {set g $gg}}
    set it {}; set nd 0
    foreach m $g {
        if {$m eq "dum"} {lappend it [lindex [dict get $byname [lindex $g 1]_dum] $nd]; incr nd; continue}
        lappend seen $m; lappend it {*}[dict get $byname $m]
    }
    if {[regexp {cap_mim|res_} [lindex $d 1]] && [llength $g] == 1} {lappend pas $it} {lappend items $it}
}
proc kind {c} {expr {[regexp {cap|res|01v8} [lindex $c 1]] ? "x" : [dict exists [lindex $c 3] nwell] ? "p" : "n"}}
proc gap {a b} {
    global cells GAP
    expr {[kind [lindex $cells $a]] eq "n" && [kind [lindex $cells $b]] eq "n" ? [u 0.6] : $GAP}
}
proc ht {it} {tcl::mathfunc::max {*}[lmap i $it {lindex $::cells $i 7}]}
proc blk {it} {lsearch {xea xboost xpg} [lindex [split [lindex $::cells [lindex $it 0] 0] _] 0]}
# block by block: groups, then the rest tallest first; the boost's capacitors lead the passives
set items [lsort -command {apply {{a b} {expr {[ht $b] - [ht $a]}}}} $items]
set items [lsort -command {apply {{a b} {expr {[blk $a] - [blk $b]}}}} [concat [lmap it $items {if {[llength $it] > 2} {set it} else continue}] [lmap it $items {if {[llength $it] <= 2} {set it} else continue}]]]
set pas [concat [lmap it $pas {if {[blk $it] == 1} {set it} else continue}] [lmap it $pas {if {[blk $it] != 1} {set it} else continue}]]
# passives between the boost and the comparator; first fit into the rows of a block
set rows {}; set rw {}; set rc {}
set seq [concat [lmap it $items {if {[blk $it] < 2} {set it} else continue}] $pas [lmap it $items {if {[blk $it] == 2} {set it} else continue}]]
foreach it $seq {
    set c [expr {$it in $pas ? "pas" : [blk $it]}]
    set w [lindex $cells [lindex $it 0] 6]
    foreach i [lrange $it 1 end] p [lrange $it 0 end-1] {incr w [expr {[gap $p $i] + [lindex $cells $i 6]}]}
    set k -1
    foreach row $rows x $rw cc $rc {
        incr k
        if {$cc eq $c && $x + [gap [lindex $row end] [lindex $it 0]] + $w <= $ROWW} {
            lset rows $k [concat $row $it]; lset rw $k [expr {$x + [gap [lindex $row end] [lindex $it 0]] + $w}]
            set w ""; break
        }
    }
    if {$w ne ""} {lappend rows $it; lappend rw $w; lappend rc $c}
}

# terminals: {net x y dir kind}, x y in the cell's own coordinates
proc terms {c} {
    lassign $c inst model nodes r
    set t {}
    set ring [lindex [lay $r {(mv)?[np]subdiffcont}] 0]
    if {$ring ne ""} {
        lassign $ring a b cc d
        lappend t [list [lindex $nodes end] [expr {($a + $cc) / 2}] [expr {$d - 26}] up li]
    }
    if {[string match *cap_mim* $model]} {
        lassign [lindex [lay $r mimcapcontact] 0] a b cc d
        set m3 [lay $r metal3]
        set y1 [tcl::mathfunc::min {*}[lmap q $m3 {lindex $q 1}]]
        set y2 [tcl::mathfunc::max {*}[lmap q $m3 {lindex $q 3}]]
        lappend t [list [lindex $nodes 0] [expr {($a + $cc) / 2}] $d up m4tab $y2]
        lappend t [list [lindex $nodes 1] [expr {($a + $cc) / 2}] $y1 down m3tab]
    } elseif {[string match *res* $model]} {
        set hd [lay $r viali]
        set top [lmap q $hd {if {[lindex $q 1] > 0} {set q} else continue}]
        set bot [lmap q $hd {if {[lindex $q 1] < 0} {set q} else continue}]
        for {set i 0} {$i < [llength $top] - 1} {incr i} {
            set s [expr {$i % 2 ? $bot : $top}]
            lassign [ctr [lindex $s $i]] x0 y0; lassign [ctr [lindex $s $i+1]] x1
            lappend t [list "" $x0 [expr {$y0 - 30}] jump m1 $x1 [expr {$y0 + 30}]]
        }
        lappend t [list [lindex $nodes 0] {*}[ctr [lindex $bot 0]] down m1]
        if {[llength $top] % 2} {
            lappend t [list [lindex $nodes 1] {*}[ctr [lindex $top end]] up m1]
        } else {
            lappend t [list [lindex $nodes 1] {*}[ctr [lindex $bot end]] down m1]
        }
    } else {
        set j 0
        foreach q [lay $r {(mv)?[np]diffc}] {
            lassign [ctr $q] x y
            lappend t [list [lindex $nodes [expr {$j % 2 ? 2 : 0}]] $x [expr {min($y, [lindex $q 1] + 26)}] down m1]
            incr j
        }
        set pc [lay $r polycont]
        if {[llength [lmap q $pc {if {[lindex $q 1] < 0} {set q} else continue}]]} {
            set rg [lay $r {(mv)?[np]subdiffcont}]
            set ybot [tcl::mathfunc::min {*}[lmap q $rg {lindex $q 1}]]
            set ytop [tcl::mathfunc::max {*}[lmap q $rg {lindex $q 3}]]
            foreach q $pc {
                lassign [ctr $q] x y
                lappend t [list "" $x $y tie li [expr {$y < 0 ? $ybot : $ytop}]]
            }
        } else {
            foreach q $pc {lappend t [list [lindex $nodes 1] {*}[ctr $q] up m1]}
        }
    }
    return $t
}

proc sq {layer x y s} {set h [expr {$s / 2}]; box values [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $s - $h}] [expr {$y + $s - $h}]; paint $layer}
proc rc {layer x1 y1 x2 y2} {box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]; paint $layer}
proc v1 {x y} {sq metal1 $x $y 64; sq metal2 $x $y 64; sq via1 $x $y 52}
proc v2 {x y} {sq metal2 $x $y 74; sq metal3 $x $y 70; sq via2 $x $y 56}
proc v3 {x y} {sq metal3 $x $y 76; sq metal4 $x $y 76; sq via3 $x $y 64}

# x placement; down-stubs (drains, sources, bottom plates) run to a channel below the row, up-stubs above
proc dg {d k} {if {[dict exists $d $k]} {dict get $d $k} {return 0}}
set ports [lindex $sub(nepra_core) 0]
proc xplace {ri row} {
    global cells px rowof xs xmax
    set x 0; set prev ""
    foreach i $row {
        lassign [lindex $cells $i] inst model nodes r dx dy w
        if {$prev ne ""} {incr x [gap $prev $i]}; set prev $i
        dict set px $i $x; dict set rowof $i $ri
        foreach t [terms [lindex $cells $i]] {
            lassign $t net tx ty d
            if {$d ni {jump tie}} {dict lappend xs [list $ri.$d $net] [expr {$tx - $dx + $x}]}
        }
        incr x $w
    }
    set xmax [expr {max($xmax, $x)}]
}
set xmax 0
set ri 0; foreach row $rows {xplace $ri $row; incr ri}

# capacitors over the rows (metal 3 and 4 above the devices' metal 2), a row's units as
# tall as it allows, their plates' tabs between its stubs; none over the matched pairs,
# and the boost's coupling capacitors (plates on vout, the quiet gates) never. What is
# left gets a row of its own on top
set pairs [concat {*}[lmap g $groups {if {"dum" in $g} {set g} else continue}]]
set orows {}; set ovl {}; set occ {}; set ri 0
foreach row $rows {
    set lu [expr {[tcl::mathfunc::max {*}[lmap i $row {lindex $cells $i 7}]] - [u 3.0]}]
    foreach i $row {
        if {[regsub {_\d+$} [lindex $cells $i 0] ""] in $pairs || [string match *_dum_* [lindex $cells $i 0]]} {
            dict lappend pxs $ri [expr {[dict get $px $i] - [u 2]}] [expr {[dict get $px $i] + [lindex $cells $i 6] + [u 2]}]
        }
    }
    if {$lu >= [u 4]} {lappend orows [list $ri $lu [blk $row]]}
    incr ri
}
# a plate on vout or vin stays off the high-impedance nodes and the bias lines: the
# pseudo-resistors and their bias, the guard, the timers, the amplifier's and the
# comparator's inputs and first stages, vg
set hot {vg vref fb pgtap pgtap_h ovtap ovtap_h dptap ibias ib_boost ib_cmp xea_ss xea_f1 xea_f2 xea_e2 xea_s1
    xea_s2 xea_tl xea_pb xea_nb xea_vcp xea_vcn xboost_gp xboost_gn xboost_mn xboost_mp xboost_bnn xboost_bpn
    xboost_bnp xboost_bpp xboost_kq xboost_kn xboost_kf xboost_kp xboost_gy xboost_gz xboost_o2 xboost_o3
    xboost_cf xboost_rst xboost_rn xboost_rp xpg_x xpg_y xpg_xo xpg_yo xpg_ta xpg_tb xpg_toa xpg_tob}
dict for {key v} $xs {
    set r [lindex [split [lindex $key 0] .] 0]
    dict lappend sxs $r {*}$v
    if {[lindex $key 1] in $hot} {dict lappend hxs $r {*}$v}
}
proc offpairs {ri lo hi {d pxs}} {
    if {![dict exists [set ::$d] $ri]} {return 1}
    foreach {a b} [dict get [set ::$d] $ri] {if {$a < $hi && $lo < $b} {return 0}}
    return 1
}
proc cool {ri lo hi} {
    if {![dict exists $::hxs $ri]} {return 1}
    foreach q [dict get $::hxs $ri] {if {$q > $lo - [u 1] && $q < $hi + [u 1]} {return 0}}
    return 1
}
proc tab {ri lo hi} {
    for {set t $lo} {$t <= $hi} {incr t 20} {
        if {[tcl::mathfunc::min [u 9] {*}[lmap q [dict get $::sxs $ri] {expr {abs($q - $t)}}]] >= [u 0.6]} {return $t}
    }
    return ""
}
set mims [lsort -real -decreasing -index end [lmap d $devs {
    if {![string match *cap_mim* [lindex $d 1]]} continue
    set pr [lindex $d 3]; list {*}$d [expr {[dict get $pr w] * [dict get $pr l] * [dict get $pr m]}]
}]]
set spill {}; set left {}; set nr0 [llength $rows]
foreach d $mims {
    lassign $d name model nodes pr a
    set b [lsearch {xea xboost xpg} [lindex [split $name _] 0]]
    if {[lindex $nodes 1] eq "vout"} {lappend left [list $name $model $nodes $a]; continue}
    foreach o [concat [lmap o $orows {if {[lindex $o 2] == $b} {set o} else continue}] [lmap o $orows {if {[lindex $o 2] != $b} {set o} else continue}]] {
        lassign $o ri lu
        set l [expr {$lu / 200.0}]
        while {$a > 0.01} {
            set w [expr {$a / $l <= 30 ? $a / $l : $a / $l < 32 ? $a / $l - 2 : 30.0}]
            set ll $l
            if {$w < 2} {set w 2.0; set ll [expr {$a / 2.0}]}
            gen $name $model $nodes [list w $w l $ll m 1 nf 1]
            set i [expr {[llength $cells] - 1}]
            lassign [lindex $cells $i] inst - - r dx dy cw
            lassign [lindex [lay $r mimcapcontact] 0] ca - cc
            set m3 [lay $r metal3]
            set m1 [tcl::mathfunc::min {*}[lmap q $m3 {lindex $q 0}]]; set m2 [tcl::mathfunc::max {*}[lmap q $m3 {lindex $q 2}]]
            for {set x 0} {$x + $cw <= $xmax} {incr x [u 0.5]} {
                if {![offpairs $ri $x [expr {$x + $cw}] occ]} continue
                set tt [tab $ri [expr {$ca - $dx + $x + [u 0.6]}] [expr {$cc - $dx + $x - [u 0.6]}]]
                set tb [tab $ri [expr {$m1 - $dx + $x + [u 0.6]}] [expr {$m2 - $dx + $x - [u 0.6]}]]
                if {$tt ne "" && $tb ne "" && [offpairs $ri $x [expr {$x + $cw}]] && ([lindex $nodes 1] eq "vss" || [cool $ri $x [expr {$x + $cw}]])} break
            }
            if {$x + $cw > $xmax} {
                select clear; select cell $inst; delete
                set cells [lrange $cells 0 end-1]
                break
            }
            dict lappend occ $ri [expr {$x - [u 1.45]}] [expr {$x + $cw + [u 1.45]}]
            dict lappend ovl $ri [list $i $x $tt $tb]
            dict set px $i $x; dict set rowof $i $ri
            dict lappend sxs $ri $tt $tb
            dict lappend xs [list $ri.up [lindex $nodes 0]] $tt
            dict lappend xs [list $ri.down [lindex $nodes 1]] $tb
            set a [expr {$a - $w * $ll}]
        }
        if {$a <= 0.01} break
    }
    if {$a > 0.01} {lappend left [list $name $model $nodes $a]}
}
# the rest in one row as wide as the others if it can, at least 10 um tall
for {set l 10.0} {$l < 30.0} {set l [expr {$l + 0.5}]} {
    set wt [tcl::mathop::+ 0 {*}[lmap d $left {expr {[lindex $d 3] / $l + 4.2 * ceil([lindex $d 3] / $l / 30.0)}}]]
    if {$wt <= $xmax / 200.0} break
}
foreach d $left {
    lassign $d name model nodes a
    set k0 [llength $cells]
    gen $name $model $nodes [expr {$a >= 2 * $l ? [list w [expr {$a / $l}] l $l m 1 nf 1] : [list w [expr {$a / 2.0}] l 2.0 m 1 nf 1]}]
    set it {}; for {set j $k0} {$j < [llength $cells]} {incr j} {lappend it $j}
    lappend spill $it
}
foreach it $spill {
    set w [tcl::mathop::+ {*}[lmap i $it {expr {[lindex $cells $i 6] + $GAP}}]]
    if {[lindex $rc end] eq "pas" && [lindex $rw end] + $w <= $xmax + $GAP} {
        lset rows end [concat [lindex $rows end] $it]; lset rw end [expr {[lindex $rw end] + $w}]
    } else {lappend rows $it; lappend rw $w; lappend rc pas}
}
for {set ri $nr0} {$ri < [llength $rows]} {incr ri} {xplace $ri [lindex $rows $ri]}

# spines: nets in several channels, and ports, on the side with the shorter tracks;
# the boost's gate nets keep a free spine and track on either side
set quiet {xboost_gp xboost_gn}
# The comparator's output inverters' inputs, held at vddl by nanoamps: an edge beside one
# lifts the gates past their 1.8 V rating, so each runs between vddl tracks, its spine
# between vddl columns.
set shielded {xpg_dpn xpg_pgn}
set lone [concat $quiet $shielded]
dict for {key v} $xs {dict incr nch [lindex $key 1]; dict lappend all [lindex $key 1] {*}$v}
set left {}; set right {}
foreach n [lsort [dict keys $nch]] {
    if {[dict get $nch $n] < 2 && $n ni $ports} continue
    set l 0; set r 0
    dict for {key v} $xs {
        if {[lindex $key 1] ne $n} continue
        incr l [tcl::mathfunc::max {*}$v]; incr r [expr {$xmax - [tcl::mathfunc::min {*}$v]}]
    }
    if {$l < $r} {lappend left $n} {lappend right $n}
}
# spine columns shared by nets whose channels lie a row apart; the quiet and shielded
# nets alone with a column either side, empty or vddl
proc chn {key} {lassign [split [lindex $key 0] .] ri d; expr {2 * $ri + ($d eq "up")}}
dict for {key v} $xs {dict lappend chs [lindex $key 1] [chn $key]}
foreach n $shielded {dict lappend chs vddl {*}[dict get $chs $n]}
proc cols {nets} {
    global chs lone
    set col {}; set c {}
    foreach n [lsort -command {apply {{p q} {
        set rp [expr {$p in $::quiet ? 0 : $p in $::shielded ? 2 : 1}]; set rq [expr {$q in $::quiet ? 0 : $q in $::shielded ? 2 : 1}]
        expr {$rp != $rq ? $rp - $rq : [tcl::mathfunc::min {*}[dict get $::chs $p]] - [tcl::mathfunc::min {*}[dict get $::chs $q]]}
    }}} $nets] {
        set a [tcl::mathfunc::min {*}[dict get $chs $n]]; set b [tcl::mathfunc::max {*}[dict get $chs $n]]
        if {$n in $lone} {
            lappend c {q 1000} [list $n $b] {q 1000}; dict set col $n [expr {[llength $c] - 2}]; continue
        }
        set k 0
        foreach e $c {if {[lindex $e 1] + 2 <= $a} break; incr k}
        if {$k == [llength $c]} {lappend c {}}
        lset c $k [list $n $b]; dict set col $n $k
    }
    list $col [llength $c]
}
lassign [cols $left] lc nl
lassign [cols $right] rc nr
set X0 [expr {($nl + 2) * $SP}]
dict for {n k} $lc {dict set spx $n [expr {($k + 1) * $SP}]}
dict for {n k} $rc {dict set spx $n [expr {$X0 + $xmax + ($k + 2) * $SP}]}
set spines [concat $left $right]

# tracks by left edge; a net in several channels runs to its spine
set ivs {}
dict for {key v} $xs {
    set lo [tcl::mathfunc::min {*}$v]; set hi [tcl::mathfunc::max {*}$v]
    if {[dict exists $spx [lindex $key 1]]} {
        set sx [expr {[dict get $spx [lindex $key 1]] - $X0}]
        set lo [expr {min($lo, $sx)}]; set hi [expr {max($hi, $sx)}]
    }
    lappend ivs [list $key $lo $hi]
}
set last {}; set ntr {}
proc free {s lo hi} {
    if {![dict exists $::last $s]} {return 1}
    foreach q [dict get $::last $s] {
        if {[lindex $q 0] < $hi + [u 0.8] && $lo < [lindex $q 1] + [u 0.8]} {return 0}
    }
    return 1
}
set ivs [concat [lmap iv $ivs {if {[lindex $iv 0 1] in $quiet} {set iv} else continue}] [lmap iv $ivs {if {[lindex $iv 0 1] in $shielded} {set iv} else continue}] [lsort -integer -index 1 [lmap iv $ivs {if {[lindex $iv 0 1] ni $lone} {set iv} else continue}]]]
set m3 [lsearch -all -index 0 $slots 3]
set vx [expr {[dict get $spx vddl] - $X0}]
set shs {}
# a slot for a shield: free, or a shield already; a new one never beside another
proc shok {ch i a b} {
    set j [lindex $::m3 $i]
    if {[dict exists $::shs $ch.$j]} {return 1}
    if {![free $ch.$j $a $b]} {return 0}
    foreach d {-1 1} {if {[dict exists $::shs $ch.[lindex $::m3 [expr {$i + $d}]]]} {return 0}}
    return 1
}
foreach iv $ivs {
    lassign $iv key lo hi
    set ch [lindex $key 0]
    set k 0
    if {[lindex $key 1] in $shielded} {
        # a met3 slot between two met3 slots for vddl shields, which run on to the vddl
        # spine, every slot between them free; a shield may serve two nets
        set a [expr {min($lo, $vx) - [u 0.9]}]; set b [expr {max($hi, $vx) + [u 0.9]}]
        for {set i 1} {1} {incr i} {
            lassign [lrange $m3 [expr {$i - 1}] [expr {$i + 1}]] ka k kb
            if {![shok $ch [expr {$i - 1}] $a $b] || ![shok $ch [expr {$i + 1}] $a $b]} continue
            set j [expr {$ka + 1}]
            while {$j < $kb && [free $ch.$j $a $b]} {incr j}
            if {$j == $kb} break
        }
        for {set j [expr {$ka + 1}]} {$j < $kb} {incr j} {
            if {$j != $k} {dict lappend last $ch.$j [list $a $b]}
        }
        foreach j [list $ka $kb] {
            dict lappend last $ch.$j [list $a $b]
            dict lappend shs $ch.$j [list [expr {$a + [u 0.9]}] [expr {$b - [u 0.9]}] [lindex $key 1]]
        }
        dict set ntr $ch [expr {max([dg $ntr $ch], $kb + 1)}]
    }
    if {[lindex $key 1] in $quiet} {
        # a met3 slot with its neighbours within 0.9 um left empty along the track
        while {[lindex $slots $k 0] != 3 || [llength [lmap j [dict keys $last $ch.*] {if {abs([lindex $slots [lindex [split $j .] end] 1] - [lindex $slots $k 1]) < [u 0.9] && ![free $ch.[lindex [split $j .] end] $lo $hi]} {set j} else continue}]]} {incr k}
        for {set j 0} {$j < [llength $slots]} {incr j} {
            if {$j != $k && abs([lindex $slots $j 1] - [lindex $slots $k 1]) < [u 0.9]} {dict lappend last $ch.$j [list [expr {$lo - [u 0.9]}] [expr {$hi + [u 0.9]}]]}
        }
    }
    # vddl's own met3 tracks keep their vias a slot away from the shields' on its spine
    while {![free $ch.$k $lo $hi] || ([lindex $key 1] eq "vddl" && [lindex $slots $k 0] == 3 && [llength [lmap j [dict keys $shs $ch.*] {if {abs([lindex $slots [lindex [split $j .] end] 1] - [lindex $slots $k 1]) < [u 0.7]} {set j} else continue}]])} {incr k}
    dict lappend last $ch.$k [list $lo $hi]
    dict set trk $key $k
    dict set ntr $ch [expr {max([dg $ntr $ch], $k + 1)}]
}

proc chh {n} {expr {$n ? [lindex $::slots $n-1 1] + [u 1.2] : [u 1]}}

# rows upward: channel, devices, channel
set y [u 1]
set ri 0
foreach row $rows {
    dict set cb $ri.down $y
    set y [expr {$y + [chh [dg $ntr $ri.down]]}]
    set hmax 0
    foreach i $row {
        lassign [lindex $cells $i] inst model nodes r dx dy w hh
        set x [expr {$X0 + [dict get $px $i]}]
        set ext [expr {[string match *cap_mim* $model] ? [u 2.2] : 0}]
        select clear; select cell $inst
        move to $x [expr {$y + $ext}]
        set ox [expr {$x - $dx}]; set oy [expr {$y + $ext - $dy}]
        foreach t [terms [lindex $cells $i]] {
            lassign $t net tx ty0 d kind a b
            set tx [expr {$tx + $ox}]; set ty0 [expr {$ty0 + $oy}]
            if {$d eq "jump"} {rc metal1 $tx $ty0 [expr {$a + $ox}] [expr {$b + $oy}]; continue}
            if {$d eq "tie"} {
                # the contact's own metal 1 is under the minimum area
                rc locali [expr {$tx - 17}] $ty0 [expr {$tx + 17}] [expr {$a + $oy}]
                rc metal1 [expr {$tx - 40}] [expr {$ty0 - 23}] [expr {$tx + 40}] [expr {$ty0 + 23}]; continue
            }
            switch $kind {
                li {sq viali $tx $ty0 34; v1 $tx $ty0}
                m1 {v1 $tx $ty0}
                m4tab {set ty1 [expr {$a + $oy + [u 1.6]}]; sq metal3 $tx $ty1 100
                       rc metal4 [expr {$tx - 100}] [expr {$ty0 - 40}] [expr {$tx + 100}] $ty1; v3 $tx $ty1; v2 $tx $ty1; set ty0 $ty1}
                m3tab {set ty1 [expr {$ty0 - [u 0.8]}]
                       rc metal3 [expr {$tx - 100}] [expr {$ty1 - 35}] [expr {$tx + 100}] [expr {$ty0 + 10}]; v2 $tx $ty1; set ty0 $ty1}
            }
            dict lappend stubs [list $ri.$d $net] [list $tx $ty0]
        }
        set hmax [expr {max($hmax, $hh + 2 * $ext)}]
    }
    foreach o [expr {[dict exists $ovl $ri] ? [dict get $ovl $ri] : {}}] {
        lassign $o i x tt tb
        lassign [lindex $cells $i] inst model nodes r dx dy
        select clear; select cell $inst
        move to [expr {$X0 + $x}] [expr {$y + [u 1.05]}]
        set ox [expr {$X0 + $x - $dx}]; set oy [expr {$y + [u 1.05] - $dy}]
        set m3 [lay $r metal3]
        set y1 [expr {[tcl::mathfunc::min {*}[lmap q $m3 {lindex $q 1}]] + $oy}]
        set y2 [expr {[tcl::mathfunc::max {*}[lmap q $m3 {lindex $q 3}]] + $oy}]
        set tx [expr {$X0 + $tt}]; set ty [expr {$y2 + [u 1.6]}]
        rc metal4 [expr {$tx - 100}] [expr {$y2 - 200}] [expr {$tx + 100}] $ty; sq metal3 $tx $ty 100; v3 $tx $ty; v2 $tx $ty
        dict lappend stubs [list $ri.up [lindex $nodes 0]] [list $tx $ty]
        set tx [expr {$X0 + $tb}]; set ty [expr {$y1 - [u 0.8]}]
        rc metal3 [expr {$tx - 100}] [expr {$ty - 35}] [expr {$tx + 100}] [expr {$y1 + 10}]; v2 $tx $ty
        dict lappend stubs [list $ri.down [lindex $nodes 1]] [list $tx $ty]
    }
    set y [expr {$y + $hmax + [u 0.4]}]
    dict set cb $ri.up $y
    set y [expr {$y + [chh [dg $ntr $ri.up]]}]
    incr ri
}
dict for {key pts} $stubs {
    lassign $key ch n
    if {1} {
        lassign [lindex $slots [dict get $trk $key]] ly yt
        set yt [expr {[dict get $cb $ch] + [u 0.5] + $yt}]
        set xs {}
        foreach p $pts {
            lassign $p px py
            rc metal2 [expr {$px - 20}] $py [expr {$px + 20}] $yt
            v[expr {$ly == 3 ? 2 : 1}] $px $yt; lappend xs $px
        }
        if {[dict exists $spx $n]} {
            set sx [dict get $spx $n]
            lappend xs $sx; v[expr {$ly == 3 ? 2 : 1}] $sx $yt
            dict lappend sy $n $yt
        }
        set hw [expr {$ly == 3 ? 30 : 20}]
        rc metal$ly [tcl::mathfunc::min {*}$xs] [expr {$yt - $hw}] [tcl::mathfunc::max {*}$xs] [expr {$yt + $hw}]
    }
}
# the shields, tied to the vddl spine and to the columns they cross; the spine widened
# to the vias' pads where they stack
dict for {key uses} $shs {
    lassign [split $key .] ri d j
    set yt [expr {[dict get $cb $ri.$d] + [u 0.5] + [lindex $slots $j 1]}]
    set a [tcl::mathfunc::min {*}[lmap q $uses {lindex $q 0}]]; set b [tcl::mathfunc::max {*}[lmap q $uses {lindex $q 1}]]
    set a [expr {$X0 + $a - ($a < $vx ? [u 0.5] : 35)}]; set b [expr {$X0 + $b + ($b > $vx ? [u 0.5] : 35)}]
    rc metal3 $a [expr {$yt - 30}] $b [expr {$yt + 30}]
    set vxs [list [dict get $spx vddl]]
    foreach q $uses {
        set n [lindex $q 2]
        if {[dict exists $spx $n]} {foreach e {-1 1} {lappend vxs [expr {[dict get $spx $n] + $e * $SP}]}}
        dict lappend shy $n $yt
    }
    # pads a column apart are joined, as the notch between them is under met3's spacing
    set vxs [lsort -integer -unique $vxs]
    foreach x $vxs {v2 $x $yt}
    foreach x0 [lrange $vxs 0 end-1] x1 [lrange $vxs 1 end] {if {$x1 - $x0 < [u 0.7]} {rc metal3 $x0 [expr {$yt - 35}] $x1 [expr {$yt + 35}]}}
    dict lappend sy vddl $yt
    lappend vys $yt
}
if {[info exists vys]} {
    set sx [dict get $spx vddl]
    rc metal2 [expr {$sx - 37}] [expr {[tcl::mathfunc::min {*}$vys] - 100}] [expr {$sx + 37}] [expr {[tcl::mathfunc::max {*}$vys] + 100}]
}
foreach n $spines {
    set sx [dict get $spx $n]
    set ys [dict get $sy $n]
    set ytop [expr {[tcl::mathfunc::max {*}$ys] + 100}]
    rc metal2 [expr {$sx - 20}] [expr {[tcl::mathfunc::min {*}$ys] - 100}] [expr {$sx + 20}] $ytop
    if {$n in $ports} {box values [expr {$sx - 20}] [expr {$ytop - 40}] [expr {$sx + 20}] $ytop; label $n c metal2; port make}
}
foreach n $shielded {
    if {![dict exists $spx $n]} continue
    set ys [concat [dict get $sy $n] [dict get $shy $n]]
    foreach d {-1 1} {
        set x [expr {[dict get $spx $n] + $d * $SP}]
        rc metal2 [expr {$x - 20}] [expr {[tcl::mathfunc::min {*}$ys] - 100}] [expr {$x + 20}] [expr {[tcl::mathfunc::max {*}$ys] + 100}]
    }
}
select top cell
lassign [box values] x1 y1 x2 y2
puts "nepra_core: [llength $cells] devices, [llength $rows] rows, [llength $spines] spines, [expr {($x2 - $x1) / 200.0}] x [expr {($y2 - $y1) / 200.0}] um"
writeall force
save nepra_core
gds write nepra_core
quit -noprompt
