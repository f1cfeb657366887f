file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag] { file delete $old }
drc off

# sizes retuned after each extraction
set pair_bulk psrc
set nmos_fingers 12
set coupling_side 16
set shift_length 10
set tail_units 20
set varactor_fingers {15 6 4}
set mode_side 6.2
set dump_width 4
# XMT and each NMOS device are drawn as two equal cells
if {$tail_units % 2} { error "tail_units must be even" }

# paint helpers, all coordinates in um

proc g {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

set metal {locali metal1 metal2 metal3 metal4 metal5}
set cut {mcon via1 via2 via3 via4}
set cutsize {0.17 0.26 0.32 0.36 1.2}
set wirewidth {0.17 0.23 0.3 0.4 0.4 1.6}

# via stack between two levels (0 = local interconnect, 1 = met1 ... 5 = met5)
proc stack {x y lo hi {wx 0} {wy 0}} {
    global metal cut cutsize
    for {set k $lo} {$k < $hi} {incr k} {
        set s [lindex $cutsize [expr {$k}]]
        set hx [expr {max($s, $wx) / 2.0}]
        set hy [expr {max($s, $wy) / 2.0}]
        set m [expr {$k == 4 ? 0.0 : 0.06}]
        rect [lindex $metal $k] [expr {$x-$hx-$m}] [expr {$y-$hy-$m}] [expr {$x+$hx+$m}] [expr {$y+$hy+$m}]
        rect [lindex $metal [expr {$k+1}]] [expr {$x-$hx-$m}] [expr {$y-$hy-$m}] [expr {$x+$hx+$m}] [expr {$y+$hy+$m}]
        rect [lindex $cut $k] [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    }
}

proc hwire {level y x1 x2 {w 0}} {
    global metal wirewidth
    if {$w == 0} { set w [lindex $wirewidth $level] }
    rect [lindex $metal $level] $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]
}

proc vwire {level x y1 y2 {w 0}} {
    global metal wirewidth
    if {$w == 0} { set w [lindex $wirewidth $level] }
    rect [lindex $metal $level] [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2
}

proc pin {name level x1 y1 x2 y2} {
    global metal ports
    rect [lindex $metal $level] $x1 $y1 $x2 $y2
    label $name c [lindex $metal $level]
    set index [lsearch $ports $name]
    if {$index >= 0} { port make [expr {$index + 1}] }
}

# device cells from the kit generators

proc magrects {file} {
    set rects [dict create]
    set layer ""
    set in [open $file]
    while {[gets $in line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] eq "rect"} {
            dict lappend rects $layer [lmap v [lrange $line 1 4] {expr {$v * 0.005}}]
        }
    }
    close $in
    return $rects
}

proc dget {d key} { if {[dict exists $d $key]} { return [dict get $d $key] } ; return {} }

proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc centres {rects axis} {
    set values {}
    foreach r $rects {
        if {$axis eq "x"} {
            lappend values [expr {round(([lindex $r 0] + [lindex $r 2]) * 100.0) / 200.0}]
        } else {
            lappend values [expr {round(([lindex $r 1] + [lindex $r 3]) * 100.0) / 200.0}]
        }
    }
    return [lsort -real -unique $values]
}

proc device {cell kind params} {
    global geo
    load $cell -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    save $cell
    select top cell
    set bbox [lmap v [box values] {expr {$v * 0.005}}]
    set r [magrects $cell.mag]
    set info [dict create kind $kind bbox $bbox]
    if {[string match *fet* $kind]} {
        set sd [concat [dget $r ndiffc] [dget $r pdiffc]]
        dict set info cols [centres $sd x]
        lassign [extent $sd] -> y1 -> y2
        dict set info sd [list $y1 $y2]
        set gates [dict get $r polycont]
        dict set info gx [centres $gates x]
        dict set info gy [lindex [centres $gates y] end]
        set taps [concat [dget $r psubdiffcont] [dget $r nsubdiffcont]]
        dict set info ring [extent $taps]
    } elseif {[string match *res* $kind]} {
        set ends [dict get $r xpolycontact]
        dict set info cols [centres $ends x]
        dict set info ends [centres $ends y]
        dict set info ring [extent [dict get $r psubdiffcont]]
    } else {
        dict set info cap [extent [dict get $r mimcap]]
        dict set info plate [extent [dict get $r mimcapcontact]]
        dict set info bottom [extent [dict get $r metal3]]
    }
    dict set geo $cell $info
}

# instances: orientation N, v (upside down), h (mirrored), 180

proc put {name cell x y {orient N}} {
    global geo inst
    load vco_core
    box values 0 0 0 0
    if {$orient eq "N"} {
        getcell $cell child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $cell $orient child 0 0 parent [g $x]um [g $y]um
    }
    dict set inst $name [dict merge [dict get $geo $cell] [dict create x $x y $y orient $orient cell $cell]]
}

proc at {name lx ly} {
    global inst
    set i [dict get $inst $name]
    set sx [expr {[dict get $i orient] in {h 180} ? -1 : 1}]
    set sy [expr {[dict get $i orient] in {v 180} ? -1 : 1}]
    return [list [expr {[dict get $i x] + $sx * $lx}] [expr {[dict get $i y] + $sy * $ly}]]
}

proc lrect {name layer x1 y1 x2 y2} {
    lassign [at $name $x1 $y1] a b
    lassign [at $name $x2 $y2] c d
    rect $layer $a $b $c $d
}

proc get {name key} { dict get [dict get $::inst $name] $key }

# MOS straps in the cell's own frame, gate side up. With nf > 1 the drain strap takes
# the half next to the gate bar and the source strap the far half. A bar height keeps
# both straps to narrow bars at the two ends of the fingers, and the gate on met1 alone,
# so that little metal of one net lies over the gates and columns of another.
proc straps {name {extend {0.8 0 0 0.8}} {tie 0} {bar 0}} {
    global inst
    set cols [get $name cols]
    lassign [get $name sd] y1 y2
    set gy [get $name gy]
    set gx [get $name gx]
    lassign [get $name ring] rx1 -> rx2
    set ringx [list [expr {$rx1 + 0.085}] [expr {$rx2 - 0.085}]]
    lassign $extend dleft dright sleft sright
    set nf [expr {[llength $cols] - 1}]
    set y2 [expr {$y2 - 0.08}]
    if {$nf == 1} {
        set span(D) [list $y1 $y2]
        set span(S) [list $y1 $y2]
    } elseif {$bar > 0} {
        set span(D) [list [expr {$y2 - $bar}] $y2]
        set span(S) [list $y1 [expr {$y1 + $bar}]]
    } else {
        set mid [expr {($y1 + $y2) / 2.0}]
        set span(D) [list [expr {$mid + 0.2}] $y2]
        set span(S) [list $y1 [expr {$mid - 0.2}]]
    }
    foreach role {D S} parity {0 1} ext [list [list $dleft $dright] [list $sleft $sright]] {
        set xs {}
        for {set k $parity} {$k < [llength $cols]} {incr k 2} { lappend xs [lindex $cols $k] }
        lassign $span($role) a b
        foreach c $xs {
            lrect $name metal1 [expr {$c-0.13}] $a [expr {$c+0.13}] $b
            lrect $name via1 [expr {$c-0.13}] [expr {$a+0.05}] [expr {$c+0.13}] [expr {$b-0.05}]
        }
        set left [expr {[lindex $xs 0] - 0.13 - [lindex $ext 0]}]
        set right [expr {[lindex $xs end] + 0.13 + [lindex $ext 1]}]
        if {$role eq "S" && [lindex $ext 1] > 0} { set right [expr {max($right, [lindex $cols end] + 0.85)}] }
        if {$role eq "S" && $tie} {
            if {$nf > 1} { set left [expr {min($left, [lindex $ringx 0] - 0.2)}] }
            set right [expr {max($right, [lindex $ringx 1] + 0.2)}]
        }
        lrect $name metal2 $left $a $right $b
        dict set inst $name strap$role [list $left $a $right $b]
        dict set inst $name $role $xs
    }
    if {$tie} {
        lassign $span(S) a b
        if {$nf == 1} { set ringx [lrange $ringx 1 1] }
        foreach c $ringx {
            lrect $name metal1 [expr {$c-0.13}] $a [expr {$c+0.13}] $b
            lrect $name mcon [expr {$c-0.085}] [expr {$a+0.08}] [expr {$c+0.085}] [expr {$b-0.08}]
            lrect $name via1 [expr {$c-0.13}] [expr {$a+0.05}] [expr {$c+0.13}] [expr {$b-0.05}]
        }
    }
    set gl [expr {[lindex $gx 0] - 0.15}]
    set gr [expr {[lindex $gx end] + 0.15}]
    lrect $name metal1 [expr {$gl-0.05}] [expr {$gy-0.13}] [expr {$gr+0.05}] [expr {$gy+0.13}]
    dict set inst $name gatestrap [expr {$bar == 0}]
    if {$bar > 0} return
    lrect $name metal2 [expr {$gl-0.05}] [expr {$gy-0.13}] [expr {$gr+0.05}] [expr {$gy+0.13}]
    lrect $name via1 $gl [expr {$gy-0.13}] $gr [expr {$gy+0.13}]
}

# one stub: met3 from a point of an instance (own frame) to the track of a net in a channel
proc stub {name lx ly lo net chan {w 0}} {
    global track
    lassign [at $name $lx $ly] x y
    lassign [dict get $track $chan $net] ty level tw
    set wy $w
    if {$lo < 3} { stack $x $y $lo 3 $w $wy }
    if {$lo > 3} { stack $x $y 3 $lo $w $wy }
    set half [expr {max(0.2, $w / 2.0)}]
    vwire 3 $x [expr {min($y,$ty) - $half}] [expr {max($y,$ty) + $half}] $w
    set wy [expr {$w > 0 ? $tw - 0.12 : 0}]
    if {$level == 2} { stack $x $ty 2 3 $w $wy } elseif {$level > 3} { stack $x $ty 3 $level $w $wy }
    dict lappend ::reach $chan/$net $x
}

proc mid {a b} { expr {($a + $b) / 2.0} }

# terminal stubs: D and S from their straps, G above the gate bar, B from the ring by a met2 jog,
# resistor ends A (toward the channel) and B (far end, by a jog), cap plates top and bottom
proc term {name role net chan {lx ""} {w 0}} {
    set kind [get $name kind]
    if {[string match *fet* $kind]} {
        set cols [get $name cols]
        lassign [get $name ring] rx1 ry1 rx2 ry2
        switch $role {
            D {
                lassign [get $name strapD] x1 a x2 b
                if {$lx eq ""} { set lx [expr {$x1 + 0.2}] }
                stub $name $lx [mid $a $b] 2 $net $chan $w
            }
            S {
                lassign [get $name strapS] x1 a x2 b
                if {$lx eq ""} { set lx [expr {[lindex $cols end] + 0.6}] }
                stub $name $lx [mid $a $b] 2 $net $chan $w
            }
            G {
                set gy [get $name gy]
                set gx [get $name gx]
                if {$lx eq ""} { set lx [mid [lindex $gx 0] [lindex $gx end]] }
                set gc [lindex $gx [expr {[llength $gx] / 2}]]
                if {![get $name gatestrap]} {
                    set gc $lx
                    lrect $name via1 [expr {$lx-0.13}] [expr {$gy-0.13}] [expr {$lx+0.13}] [expr {$gy+0.13}]
                }
                lrect $name metal2 [expr {min($lx,$gc)-0.16}] [expr {$gy-0.13}] [expr {max($lx,$gc)+0.16}] [expr {$gy+0.13}]
                lrect $name metal2 [expr {$lx-0.16}] [expr {$gy-0.13}] [expr {$lx+0.16}] [expr {$gy+0.46}]
                stub $name $lx [expr {$gy + 0.30}] 2 $net $chan
            }
            B {
                set ry [expr {$ry2 - 0.085}]
                set x0 [expr {$rx2 - 0.085}]
                if {$lx eq ""} { set lx [expr {$rx2 + 0.9}] }
                lassign [at $name $x0 $ry] x y
                stack $x $y 0 2
                lrect $name metal2 $x0 [expr {$ry-0.2}] $lx [expr {$ry+0.2}]
                stub $name $lx $ry 2 $net $chan
            }
        }
    } elseif {[string match *res* $kind]} {
        set cols [get $name cols]
        lassign [get $name ends] yb yt
        lassign [get $name ring] rx1 ry1 rx2 ry2
        if {$role eq "A"} {
            set c [lindex $cols 0]
            lrect $name metal1 [expr {$c-0.13}] [expr {$yt-0.3}] [expr {$c+0.13}] [expr {$yt+0.3}]
            lrect $name via1 [expr {$c-0.13}] [expr {$yt-0.2}] [expr {$c+0.13}] [expr {$yt+0.2}]
            stub $name $c $yt 2 $net $chan
        } else {
            set nx [llength $cols]
            set c [lindex $cols end]
            set y [expr {$nx % 2 ? $yb : $yt}]
            lrect $name metal1 [expr {$c-0.13}] [expr {$y-0.3}] [expr {$c+0.13}] [expr {$y+0.3}]
            lrect $name via1 [expr {$c-0.13}] [expr {$y-0.2}] [expr {$c+0.13}] [expr {$y+0.2}]
            if {$nx % 2} {
                if {$lx eq ""} { set lx [expr {$rx2 + 0.9}] }
                lrect $name metal2 [expr {$c-0.2}] [expr {$y-0.2}] [expr {$lx+0.2}] [expr {$y+0.2}]
                stub $name $lx $y 2 $net $chan
            } else {
                stub $name $c $y 2 $net $chan
            }
        }
    } else {
        lassign [get $name plate] px1 py1 px2 py2
        lassign [get $name bottom] bx1 by1 bx2 by2
        if {$role eq "top"} {
            set y [mid $py1 $py2]
            if {$lx eq ""} { set lx [expr {$bx1 - 1.7}] }
            lrect $name metal4 [expr {$lx-0.3}] [expr {$y-0.4}] [expr {$px1+0.5}] [expr {$y+0.4}]
            stub $name $lx $y 4 $net $chan
        } else {
            stub $name [expr {$bx2 - 0.25}] [expr {$by2 - 0.5}] 3 $net $chan
        }
    }
}

# resistor segments in series: ends of neighbours joined on met1, bottom then top
proc chain {name} {
    set cols [get $name cols]
    lassign [get $name ends] yb yt
    for {set k 0} {$k < [llength $cols] - 1} {incr k} {
        set y [expr {$k % 2 ? $yt : $yb}]
        lrect $name metal1 [expr {[lindex $cols $k]-0.125}] [expr {$y-0.13}] [expr {[lindex $cols $k+1]+0.125}] [expr {$y+0.13}]
    }
}

# a row of instances from x0 to the right, aligned on the edge that faces its channel
proc row {edge orient x0 gap items} {
    global geo
    set x $x0
    foreach item $items {
        lassign $item name cell dx flip
        if {$dx eq ""} { set dx 0 }
        lassign [dict get $geo $cell bbox] bx1 by1 bx2 by2
        set o $orient
        if {$flip eq "h"} {
            set o [dict get {N h h N v 180 180 v} $orient]
            lassign [list [expr {-$bx2}] [expr {-$bx1}]] bx1 bx2
        }
        set x [expr {$x + $dx - $bx1}]
        if {$orient in {N h}} { set y [expr {$edge - $by2}] } else { set y [expr {$edge + $by2}] }
        put $name $cell $x $y $o
        set x [expr {$x + $bx2 + $gap}]
    }
    return $x
}

proc width {cell} { lassign [dict get $::geo $cell bbox] a -> c ; expr {$c - $a} }

# channel tracks: one per net, drawn at the end over the span of its stubs. Nets joined
# by a slash share one track position and must not overlap along it.
proc channel {chan y0 dir nets} {
    global track
    set y $y0
    foreach item $nets {
        lassign $item names level w
        if {$level eq ""} { set level 2 }
        if {$w eq ""} { set w [expr {$level == 4 ? 1.6 : 0.4}] }
        set y [expr {$y + $dir * $w / 2.0}]
        foreach net [split $names /] { dict set track $chan $net [list $y $level $w] }
        set y [expr {$y + $dir * ($w / 2.0 + ($level == 4 ? 0.6 : 0.45))}]
    }
    return $y
}

proc ty {chan net} { lindex [dict get $::track $chan $net] 0 }

# risers on met3 at the right for nets found in several channels
proc risers {x0 skip} {
    global track reach
    set seen [dict create]
    dict for {chan nets} $track {
        dict for {net t} $nets {
            if {$net in $skip || ![dict exists $reach $chan/$net]} continue
            dict lappend seen $net [lindex $t 0]
        }
    }
    set x $x0
    dict for {net ys} $seen {
        if {[llength $ys] < 2 && $net ni $::ports} continue
        set ys [lsort -real $ys]
        set w [expr {[dict exists $::wide $net] ? [dict get $::wide $net] : 0.4}]
        set x [expr {$x + $w / 2.0}]
        vwire 3 $x [expr {[lindex $ys 0] - 1.0}] [expr {[lindex $ys end] + 1.0}] $w
        dict for {chan nets} $track {
            if {[dict exists $nets $net] && [dict exists $reach $chan/$net]} {
                lassign [dict get $nets $net] y -> tw
                stack $x $y 2 3 [expr {$w > 0.4 ? $w - 0.12 : 0}] [expr {$w > 0.4 ? $tw - 0.12 : 0}]
                dict lappend reach $chan/$net $x
            }
        }
        dict set ::riser $net $x
        set x [expr {$x + $w / 2.0 + 0.5}]
    }
    return $x
}

proc tracks {} {
    global track reach metal
    dict for {chan nets} $track {
        dict for {net t} $nets {
            lassign $t y level w
            if {![dict exists $reach $chan/$net]} continue
            set xs [lsort -real [dict get $reach $chan/$net]]
            set x1 [expr {[lindex $xs 0] - 0.3}]
            set x2 [expr {[lindex $xs end] + 0.3}]
            rect [lindex $metal $level] $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}]
        }
    }
}

set ports {tank_p tank_n vctrl vvar band2 band1 band0 mode vco_en itail ishift vdd vss}
set wide [dict create vdd 4.0 vss 4.0 psrc 1.2]
set geo [dict create]
set inst [dict create]
set track [dict create]
set reach [dict create]

# device cells

set lvt sky130_fd_pr__pfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set hvt sky130_fd_pr__pfet_01v8_hvt
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set short {min_allc 0 min_effl 0.27}
set hpo sky130_fd_pr__res_high_po_0p35
set xpo sky130_fd_pr__res_xhigh_po_0p35
set mim sky130_fd_pr__cap_mim_m3_1

# the kit draws met1 over every contact column, so its via coverage is cut to the strap bars
# (4.88 um is the column length at w = 5)
set pair_bar 1.0
set cover [expr {round(100.0 * ($pair_bar - 0.1) / 4.88)}]
device pair_p $lvt [list w 5 l 0.35 nf 14 botc 0 viadrn -$cover viasrc +$cover]
device pair_n $nfet [concat {w 6 l 0.15 botc 0} nf $nmos_fingers $short]
foreach {cell nf} [list tail_half [expr {$tail_units / 2}] tail_4 4 tail_2 2 tail_1 1] {
    device $cell $lvt [list w 32 l 0.5 nf $nf botc 0]
}
foreach nf {8 4 2} { device slice_$nf $pfet [concat {w 10 l 0.15 botc 0} nf $nf $short] }
device pass_2 $lvt {w 10 l 0.35 nf 2 botc 0}
device pass_1 $lvt {w 10 l 0.35 nf 1 botc 0}
device pull $pfet {w 1 l 0.15 nf 1 botc 0}
device inv_p $pfet {w 2 l 0.15 nf 1 botc 0}
device inv_n $nfet {w 1 l 0.15 nf 1 botc 0}
device shift $nfet {w 4 l 4 nf 1 botc 0}
device mode_n $nlvt {w 4 l 0.15 nf 1 botc 0}
device mode_p $lvt {w 8 l 0.35 nf 1 botc 0}
foreach bit {0 1 2} { device bank_$bit $nfet [concat {w 15 l 0.15 botc 0} nf [expr {8 << $bit}] $short] }
device mode_sw $nfet [concat {w 8 l 0.15 nf 4 botc 0} $short]
foreach k {0 1 2} model [list $lvt $pfet $hvt] size {{w 5 l 0.35} {w 5 l 0.5} {w 1 l 2}} {
    device var_$k $model [concat $size nf [lindex $varactor_fingers $k] botc 0]
}
device moscap $lvt {w 20 l 8 nf 6 botc 0}
foreach l {39 19 13 4} { device r$l $hpo [list w 0.35 l $l] }
device rshift_bias $hpo [list w 0.35 l $shift_length]
device rdump $hpo [list w $dump_width l 19]
device r19w2 $hpo {w 2.0 l 19}
device r19w1 $hpo {w 1.0 l 19}
device rfilt $xpo {w 0.35 l 20.375 nx 8}
device rdelay $xpo {w 0.35 l 17 nx 4}
device rshift $xpo {w 0.35 l 17 nx 8}
foreach side {40 37 22 20 16} { device c$side $mim [list w $side l $side] }
device ccouple $mim [list w $coupling_side l $coupling_side]
device cbit $mim {w 8.2 l 8.2}
device cmode $mim [list w $mode_side l $mode_side]

load vco_core

# cross-coupled pairs as a quad, MP1 at lower left and upper right, so that a mirror about x = 0
# swaps the halves. The stubs take every second inner drain column, drain and gate in turn, and
# the upper row swaps the two, so that each stub column carries one tank node across the channel.

lassign [dict get $geo pair_p bbox] -> pby1 -> pby2
set pitch [expr {2 * ([lindex [dict get $geo pair_p ring] 2] - 0.085)}]
set cp_end [channel CP [expr {$pby2 + 0.3}] 1 [list $pair_bulk {tank_n 4} {tank_p 4}]]
set pu_y [expr {$cp_end + 0.3 + $pby2}]
foreach k {0 1} lower {MP1 MP2} upper {MP2 MP1} {
    put PL$k pair_p [expr {($k - 0.5) * $pitch}] 0
    put PU$k pair_p [expr {($k - 0.5) * $pitch}] $pu_y v
    dict set inst PL$k device $lower
    dict set inst PU$k device $upper
    straps PL$k {0 0 0 0} 0 $pair_bar
    straps PU$k {0 0 0 0} 0 $pair_bar
}
set drains [get PL0 D]
set stubs {}
for {set k 1} {$k < [llength $drains] - 1} {incr k 2} { dict lappend stubs [expr {$k % 4 == 1 ? "D" : "G"}] [lindex $drains $k] }
foreach row {PL PU} roles {{D G} {G D}} {
    foreach k {0 1} sign {1 -1} {
        set own [expr {[get $row$k device] eq "MP1" ? "tank_p" : "tank_n"}]
        set other [expr {$own eq "tank_p" ? "tank_n" : "tank_p"}]
        foreach lx [dict get $stubs [lindex $roles 0]] { term $row$k D $own CP [expr {$sign * $lx}] }
        foreach lx [dict get $stubs [lindex $roles 1]] { term $row$k G $other CP [expr {$sign * $lx}] }
    }
    # the wells are tied at the ring column that the two cells of a row share on x = 0
    term ${row}0 B $pair_bulk CP [expr {$pitch / 2.0}]
}

# pair sources joined across each row, taken up at both ends to the tail channel further on
lassign [get PL0 strapS] -> sa -> sb
set edge [expr {$pitch + 0.6}]
set xt [expr {$pitch + 3.0}]
foreach row {PL0 PU0} {
    lassign [at $row 0 [mid $sa $sb]] -> y
    hwire 2 $y [expr {-$edge - 0.6}] [expr {$edge + 0.6}] $pair_bar
    foreach side {-1 1} { stack [expr {$side * $edge}] $y 2 3 0.9 0.9 }
}

proc span {items gap} {
    set total [expr {-$gap}]
    foreach item $items {
        set dx [lindex $item 2]
        set total [expr {$total + [width [lindex $item 1]] + $gap + ($dx eq "" ? 0 : $dx)}]
    }
    return $total
}

proc tallest {items} {
    set h 0
    foreach item $items {
        lassign [dict get $::geo [lindex $item 1] bbox] -> a -> b
        set h [expr {max($h, $b - $a)}]
    }
    return $h
}

# a row split about x = 0: the left items from x0 inward, the right ones their mirror images
proc halves {edge orient inner gap left right} {
    set x0 [expr {-$inner - [span $left $gap]}]
    row $edge $orient $x0 $gap $left
    foreach l $left r $right {
        set i [dict get $::inst [lindex $l 0]]
        set mirror [dict get {N h h N v 180 180 v} [dict get $i orient]]
        put [lindex $r 0] [lindex $r 1] [expr {-[dict get $i x]}] [dict get $i y] $mirror
    }
}

proc wire {name conns chan} {
    set kind [get $name kind]
    if {[string match *res* $kind] && [llength [get $name cols]] > 1} { chain $name }
    foreach {role net} $conns { term $name $role $net $chan }
}

# nmos pair and the gate-side parts that serve it

lassign [dict get $geo pair_n bbox] -> nby1 -> nby2
set cn_end [channel CN [expr {$pby1 - 0.3}] -1 {{vss 2 4.0} {tank_p 4} {tank_n 4} gate_n gate_p modeb mode vb vdd}]
set n_edge [expr {$cn_end - 0.3}]
set npitch [expr {2 * [lindex [dict get $geo pair_n ring] 2] + 0.3}]
foreach k {0 1 2 3} dev {MN1 MN2 MN1 MN2} {
    put N$k pair_n [expr {($k - 1.5) * $npitch}] [expr {$n_edge - $nby2}]
    straps N$k {0 0 0 0} 1
    set own [expr {$dev eq "MN1" ? "tank_p" : "tank_n"}]
    set gate [expr {$dev eq "MN1" ? "gate_p" : "gate_n"}]
    foreach lx [lrange [get N$k D] 0 end-1] { term N$k D $own CN $lx }
    term N$k G $gate CN [expr {[lindex [get N$k cols] end] + 0.56}]
}

# pair sources on one strap, taken up at both ends so that each tank node sees one
lassign [get N0 strapS] sx1 sa -> sb
lrect N0 metal2 [expr {$sx1 - 2.3}] $sa [expr {3 * $npitch - $sx1 + 2.3}] $sb
term N0 S vss CN [expr {$sx1 - 1.355}] 1.6
term N3 S vss CN [expr {1.355 - $sx1}] 1.6
dict lappend reach CN/vss [expr {-$xt - 2.0}]
set n_inner [expr {2 * $npitch + 3.0}]
set left {{CC2 ccouple 2.0} {RG2 r19} {MSP2 mode_p} {MSN2 mode_n}}
set right {{CC1 ccouple 2.0} {RG1 r19} {MSP1 mode_p} {MSN1 mode_n}}
halves $n_edge N $n_inner 2.0 $left $right
foreach m {MSP2 MSN2 MSP1 MSN1} { straps $m }
wire CC2 {top tank_p bottom gate_n} CN
wire RG2 {A gate_n B vb} CN
wire MSP2 {D tank_p G mode S gate_n B vdd} CN
wire MSN2 {D tank_p G modeb S gate_n} CN
wire CC1 {top tank_n bottom gate_p} CN
wire RG1 {A gate_p B vb} CN
wire MSP1 {D tank_n G mode S gate_p B vdd} CN
wire MSN1 {D tank_n G modeb S gate_p} CN
set n_bottom [expr {$n_edge - [tallest [concat $left {{N0 pair_n}}]]}]

# bank switches, sense and bank resistors; tank capacitors and varactors below them

set items {
    {RMP r39} {RB2P r13} {RB1P r13} {RB0P r13} {RS1 r19}
    {MB1 bank_1} {MB2 bank_2} {RSH rshift_bias} {MB0 bank_0} {MMC mode_sw}
    {RS2 r19} {RB0N r13} {RB1N r13} {RB2N r13} {RMN r39}
}
set b_edge [expr {$n_bottom - 2.0 - [tallest $items]}]
row $b_edge v [expr {-[span $items 2.0] / 2.0}] 2.0 $items
foreach m {MB0 MB1 MB2 MMC} { straps $m }
set cb_end [channel CB [expr {$b_edge - 0.3}] -1 {band0b band1b band2b mode modeb band0 band1 band2 vcm vb bank0_p bank0_n bank1_p bank1_n bank2_p bank2_n mcap_p mcap_n vss var_p var_n vctrl vvar {tank_p/tank_n 4}}]
foreach k {0 1 2} {
    wire RB${k}P "A bank${k}_p B band$k" CB
    wire RB${k}N "A bank${k}_n B band$k" CB
    wire MB$k "S bank${k}_n" CB
    term MB$k G band${k}b CB [expr {[mid [lindex [get MB$k gx] 0] [lindex [get MB$k gx] end]] + 1.5}]
    term MB$k D bank${k}_p CB [expr {[lindex [get MB$k strapD] 0] + 0.8}]
}
wire RMP {A mcap_p B modeb} CB
wire RMN {A mcap_n B modeb} CB
wire MMC {D mcap_p G mode} CB
term MMC S mcap_n CB [expr {[lindex [get MMC cols] end] + 0.1}]
wire RS1 {A tank_p B vcm} CB
wire RS2 {A tank_n B vcm} CB
wire RSH {A vb B vcm} CB

set v_edge [expr {$cb_end - 1.5}]
# the varactors outside their coupling capacitor, so that the tank track ends at it
set left {{VP0 var_0} {VP1 var_1} {VP2 var_2} {RVP r4} {CVP c37 2.0 h} {CB2P0 cbit 3.5} {CB2P1 cbit 2.0} {CB2P2 cbit 2.0} {CB2P3 cbit 2.0} {CB1P0 cbit 2.0} {CB1P1 cbit 2.0} {CB0P0 cbit 2.0} {CMP cmode 1.5}}
set right [lmap item $left { lreplace $item 0 0 [string map {P N} [lindex $item 0]] }]
# the mode capacitors grow toward the centre line, so that the bank units keep clear of the stubs above them
halves $v_edge N [expr {7.4 - $mode_side}] 2.0 $left $right
# the hvt section is too short for split straps, so both of its straps take the whole column
lassign [dict get $geo var_2 sd] lo hi
foreach side {P N} tank {tank_p tank_n} var {var_p var_n} {
    set low [string tolower $side]
    foreach k {0 1 2} bar [list 0 0 [expr {$hi - $lo - 0.08}]] {
        straps V$side$k {0.8 0 0 0.8} 1 $bar
        wire V$side$k "D $var S $var G vctrl" CB
    }
    wire CV$side "top $tank bottom $var" CB
    wire RV$side "A $var B vvar" CB
    foreach {bit units} {2 4 1 2 0 1} {
        for {set k 0} {$k < $units} {incr k} { wire CB$bit$side$k "top $tank bottom bank${bit}_$low" CB }
    }
    wire CM$side "top $tank bottom mcap_$low" CB
}

# tail, its mirror and the band slices above the pmos pair

set pu_top [expr {$pu_y - $pby1}]
set c2_end [channel C2 [expr {$pu_top + 0.3}] 1 {{psrc 2 4.0} pbias itail slice3 slice2 slice1 {vdd 2 4.0}}]
foreach side {-1 1} {
    set x [expr {$side * $edge}]
    vwire 3 $x [lindex [at PL0 0 [mid $sa $sb]] 1] [ty C2 psrc] 1.2
    stack $x [ty C2 psrc] 2 3 1.08 3.88
    dict lappend reach C2/psrc $x
}
foreach k {0 1} { foreach lx [lreplace [get PU$k S] 1 end-1] { term PU$k S psrc C2 $lx } }
set items {{MTC0 tail_4} {MTB0 tail_1} {MTA0 tail_2} {MT0 tail_half} {MD tail_4} {MT1 tail_half 0 h} {MTA1 tail_2} {MTB1 tail_1} {MTC1 tail_4}}
set r2_edge [expr {$c2_end + 0.3}]
row $r2_edge v [expr {-[span $items 1.5] / 2.0}] 1.5 $items
foreach item $items { straps [lindex $item 0] {0.8 0 0 0.8} 1 }
# drain stubs placed clear of the pair's source stubs, mirrored between the two halves
foreach m {MT0 MT1} {
    wire $m {G pbias} C2
    foreach k {2 8} { term $m D psrc C2 [lindex [get $m cols] $k] 0.4 }
    term $m S vdd C2 [expr {[lindex [get $m cols] end] + 0.16}] 1.2
}
wire MD {D itail G itail S vdd} C2
foreach {m net} {MTA0 slice2 MTA1 slice2 MTB0 slice1 MTB1 slice1 MTC0 slice3 MTC1 slice3} { wire $m "D $net G pbias S vdd" C2 }
set r2_top [expr {$r2_edge + [tallest $items]}]

# enable, filter, delay, level shift and band logic

set c1_end [channel C1 [expr {$r2_top + 0.3}] 1 {{psrc 2 1.2} slice3 slice2 slice1 dump3 dump2 dump1 band2 band2b band1 band1b band0 band0b pfilt enb itail pbias vco_en dlyd dlyb dly mode modeb ishift shgate vb vdd vss}]
set items {
    {MSCP slice_8} {MSCU slice_8} {MSAP slice_4} {MSAU slice_4} {MSBP slice_2} {MSBU slice_2} {MEP pass_2} {MFS pass_2} {MFD pass_1} {MEU pull}
    {MIEp inv_p} {MIEn inv_n} {MIMp inv_p} {MIMn inv_n} {MIB0p inv_p} {MIB0n inv_n} {MIB1p inv_p} {MIB1n inv_n}
    {MIB2p inv_p} {MIB2n inv_n} {MI3p inv_p} {MI3n inv_n} {MI4p inv_p} {MI4n inv_n} {MDR inv_n} {MSH1 shift} {MSH2 shift}
    {RF rfilt} {RD rdelay} {RSF rshift} {RDC rdump} {RDA r19w2} {RDB r19w1} {CPB c20 2.0} {CD c22 2.0} {CSF c40 2.0} {CVB c16 2.0}
}
set t_edge [expr {$c1_end + 0.3}]
row $t_edge v [expr {-[span $items 2.0] / 2.0}] 2.0 $items
foreach m {MSCP MSCU MSAP MSAU MSBP MSBU MEP MFS MFD} { straps $m }
foreach m {MEU MIEp MIEn MIMp MIMn MIB0p MIB0n MIB1p MIB1n MIB2p MIB2n MI3p MI3n MI4p MI4n MDR MSH1 MSH2} { straps $m {0.8 0 0 0.8} 1 }
foreach {letter k on off} {C 3 mode modeb A 2 band2 band2b B 1 band1 band1b} {
    wire MS${letter}P "D psrc G $on S slice$k B vdd" C1
    wire MS${letter}U "D dump$k G $off S slice$k B vdd" C1
    wire RD$letter "A vss B dump$k" C1
}
wire MEP {D pfilt G enb S itail B vdd} C1
wire MFS {D pbias G dlyd S pfilt B vdd} C1
wire MFD {D pbias G dlyb S pbias B vdd} C1
wire MEU {D pbias G vco_en S vdd} C1
foreach {m output input} {MIE enb vco_en MIM modeb mode MIB0 band0b band0 MIB1 band1b band1 MIB2 band2b band2 MI3 dlyb dly MI4 dlyd dlyb} {
    wire ${m}p "D $output G $input S vdd" C1
    wire ${m}n "D $output G $input S vss" C1
}
wire MDR {D dly G enb S vss} C1
wire MSH1 {D ishift G ishift S vss} C1
wire MSH2 {D vb G shgate S vss} C1
wire RF {A pbias B pfilt} C1
wire RD {A dly B vco_en} C1
wire RSF {A shgate B ishift} C1
wire CPB {top pbias bottom vdd} C1
wire CD {top dly bottom vss} C1
wire CSF {top shgate bottom vss} C1
wire CVB {top vb bottom vss} C1
set t_top [expr {$t_edge + [tallest $items]}]

# pbias decoupling

set ca_end [channel CA [expr {$t_top + 2.0}] 1 {pbias vdd}]
set items {{CPM0 moscap} {CPM1 moscap} {CPM2 moscap} {CPM3 moscap}}
row [expr {$ca_end + 0.3}] v [expr {-[span $items 2.0] / 2.0}] 2.0 $items
foreach item $items {
    straps [lindex $item 0] {0.8 0 0 0.8} 1
    wire [lindex $item 0] {D vdd G pbias S vdd} CA
}
set top [expr {$ca_end + 0.3 + [tallest $items]}]

# tank trunks on met5 from the bank channel to the pair channel, pins at their upper ends

# The trunks stop at the pmos pair rather than at the cell edge, because every um of met5
# adds to the tank. The coil leads come down onto these pins on met5.
set trunk_top [expr {max([ty CP tank_p], [ty CP tank_n]) + 1.5}]
foreach net {tank_p tank_n} side {-1 1} {
    set x [expr {$side * $xt}]
    foreach chan {CP CN CB} {
        set y [ty $chan $net]
        dict lappend reach $chan/$net $x
        stack $x $y 4 5 1.4 1.4
    }
    vwire 5 $x [expr {[ty CB $net] - 1.0}] $trunk_top 3.0
    pin $net 5 [expr {$x - 1.5}] [expr {$trunk_top - 3.0}] [expr {$x + 1.5}] $trunk_top
}

# risers at the right for nets that span channels, and the port labels on them

select top cell
lassign [lmap v [box values] {expr {$v * 0.005}}] -> -> xmax
risers [expr {$xmax + 2.0}] {tank_p tank_n}
tracks
foreach net [lrange $ports 2 end] {
    set x [dict get $riser $net]
    set ys {}
    foreach c [dict keys $track] {
        if {[dict exists $track $c $net] && [dict exists $reach $c/$net]} { lappend ys [ty $c $net] }
    }
    set y [lindex [lsort -real $ys] end]
    pin $net 3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
foreach {net chan} {gate_p CN gate_n CN vb CN var_p CB var_n CB vcm CB pbias C2 psrc C2} {
    set x [expr {[lindex [lsort -real [dict get $reach $chan/$net]] 0] - 0.3}]
    set y [ty $chan $net]
    pin $net 2 $x [expr {$y - 0.15}] [expr {$x + 0.6}] [expr {$y + 0.15}]
}

save vco_core
gds write vco_core.gds
quit -noprompt
