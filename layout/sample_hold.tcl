gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
# a stale .mag in the run folder would be loaded in place of a fresh cell
file delete -force sample_hold.mag sample_hold.gds
load sample_hold
snap internal

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

# paint in branch coordinates: d from the axis, branch a at x = -d, b at x = +d
proc R {layer d1 y1 d2 y2} {
    global SG
    set x1 [q [expr {$SG * $d1}]]
    set x2 [q [expr {$SG * $d2}]]
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    set y1 [q $y1]; set y2 [q $y2]
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc RX {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# via with 0.05 um metal overlap on all sides
proc V {via d y} {
    switch $via {
        via1 {set lo m1; set hi m2}
        via2 {set lo m2; set hi m3}
        via3 {set lo m3; set hi m4}
        via4 {set lo m4; set hi m5}
    }
    R $lo [expr {$d - 0.15}] [expr {$y - 0.15}] [expr {$d + 0.15}] [expr {$y + 0.15}]
    R $hi [expr {$d - 0.15}] [expr {$y - 0.15}] [expr {$d + 0.15}] [expr {$y + 0.15}]
    R $via [expr {$d - 0.1}] [expr {$y - 0.1}] [expr {$d + 0.1}] [expr {$y + 0.1}]
}

# via2 from a stub: metal2 no wider than the stub
proc V2S {d y} {
    R m2 [expr {$d - 0.1}] [expr {$y - 0.15}] [expr {$d + 0.1}] [expr {$y + 0.15}]
    R m3 [expr {$d - 0.15}] [expr {$y - 0.15}] [expr {$d + 0.15}] [expr {$y + 0.15}]
    R via2 [expr {$d - 0.1}] [expr {$y - 0.1}] [expr {$d + 0.1}] [expr {$y + 0.1}]
}

# top plate hop: metal6 pad, TopVia1, metal5 island, via4 to metal4
proc TOPHOP {d y} {
    R m5 [expr {$d - 0.45}] [expr {$y - 0.45}] [expr {$d + 0.45}] [expr {$y + 0.45}]
    R m6 [expr {$d - 0.82}] [expr {$y - 0.82}] [expr {$d + 0.82}] [expr {$y + 0.82}]
    R via5 [expr {$d - 0.31}] [expr {$y - 0.31}] [expr {$d + 0.31}] [expr {$y + 0.31}]
    R via4 [expr {$d - 0.1}] [expr {$y - 0.1}] [expr {$d + 0.1}] [expr {$y + 0.1}]
    R m4 [expr {$d - 0.15}] [expr {$y - 0.15}] [expr {$d + 0.15}] [expr {$y + 0.15}]
}

# generated device geometry, cell-centred: S/D metal2 at +-sd (D at -sd), metal2
# strip top m2hi, gate pad centre gy, S/D metal1 m1lo..m1hi up to m1x, ring metal1
# outer rx/ry (0.16 wide), bounding box bx/by
set G(n_5p5_0p13) {sd 0.255 m2lo -2.455 m2hi 2.775 gy -2.940 ghw 0.100 m1lo -2.520 m1hi 2.840 m1x 0.385 rx 0.845 ry 3.480 bx 0.945 by 3.580}
# wide S/D (gate_to_diffcont 0.39): strips 0.2 um further out, heights unchanged
set G(n_5p5_0p13_w) {sd 0.455 m2lo -2.455 m2hi 2.775 gy -2.940 ghw 0.100 m1lo -2.520 m1hi 2.840 m1x 0.585 rx 1.045 ry 3.480 bx 1.145 by 3.580}
set G(n_1p5_0p13_w) {sd 0.455 m2lo -0.455 m2hi 0.775 gy -0.940 ghw 0.100 m1lo -0.520 m1hi 0.840 m1x 0.585 rx 1.045 ry 1.480 bx 1.145 by 1.580}
set G(n_2p75_0p13) {sd 0.255 m2lo -1.080 m2hi 1.400 gy -1.565 ghw 0.100 m1lo -1.145 m1hi 1.465 m1x 0.385 rx 0.845 ry 2.105 bx 0.945 by 2.205}
set G(n_1p5_0p13) {sd 0.255 m2lo -0.455 m2hi 0.775 gy -0.940 ghw 0.100 m1lo -0.520 m1hi 0.840 m1x 0.385 rx 0.845 ry 1.480 bx 0.945 by 1.580}
set G(n_1_0p13) {sd 0.255 m2lo -0.205 m2hi 0.525 gy -0.690 ghw 0.100 m1lo -0.270 m1hi 0.590 m1x 0.385 rx 0.845 ry 1.230 bx 0.945 by 1.330}
set G(n_3_0p13) {sd 0.255 m2lo -1.205 m2hi 1.525 gy -1.690 ghw 0.100 m1lo -1.270 m1hi 1.590 m1x 0.385 rx 0.845 ry 2.230 bx 0.945 by 2.330}
set G(n_0p5_0p13) {sd 0.255 m2lo -0.060 m2hi 0.380 gy -0.440 ghw 0.100 m1lo -0.020 m1hi 0.340 m1x 0.405 rx 0.845 ry 0.980 bx 0.945 by 1.080}
set G(n_2_0p13) {sd 0.255 m2lo -0.705 m2hi 1.025 gy -1.190 ghw 0.100 m1lo -0.770 m1hi 1.090 m1x 0.385 rx 0.845 ry 1.730 bx 0.945 by 1.830}
set G(n_0p3_0p13) {sd 0.255 m2lo 0.015 m2hi 0.305 gy -0.340 ghw 0.100 m1lo 0.055 m1hi 0.265 m1x 0.405 rx 0.845 ry 0.880 bx 0.945 by 0.980}
set G(n_0p15_0p13) {sd 0.285 m2lo 0.055 m2hi 0.345 gy -0.300 ghw 0.100 m1lo 0.095 m1hi 0.305 m1x 0.435 rx 0.875 ry 0.880 bx 0.975 by 0.980}
set G(p_1_0p5) {sd 0.440 m2lo -0.310 m2hi 0.630 gy -0.690 ghw 0.140 m1lo -0.270 m1hi 0.590 m1x 0.590 rx 1.030 ry 1.230 bx 1.410 by 1.610}
set G(p_0p5_0p5) {sd 0.440 m2lo -0.060 m2hi 0.380 gy -0.440 ghw 0.140 m1lo -0.020 m1hi 0.340 m1x 0.590 rx 1.030 ry 0.980 bx 1.410 by 1.360}
set G(p_1p5_0p13) {sd 0.255 m2lo -0.455 m2hi 0.775 gy -0.940 ghw 0.100 m1lo -0.520 m1hi 0.840 m1x 0.385 rx 0.845 ry 1.480 bx 1.225 by 1.860}
set G(p_3_0p13) {sd 0.255 m2lo -1.205 m2hi 1.525 gy -1.690 ghw 0.100 m1lo -1.270 m1hi 1.590 m1x 0.385 rx 0.845 ry 2.230 bx 1.225 by 2.610}
set G(p_0p3_0p5) {sd 0.440 m2lo 0.015 m2hi 0.305 gy -0.340 ghw 0.140 m1lo 0.055 m1hi 0.265 m1x 0.590 rx 1.030 ry 0.880 bx 1.410 by 1.260}
set G(p_1_0p13) {sd 0.255 m2lo -0.205 m2hi 0.525 gy -0.690 ghw 0.100 m1lo -0.270 m1hi 0.590 m1x 0.385 rx 0.845 ry 1.230 bx 1.225 by 1.610}
set G(p_0p3_0p13) {sd 0.255 m2lo 0.015 m2hi 0.305 gy -0.340 ghw 0.100 m1lo 0.055 m1hi 0.265 m1x 0.405 rx 0.845 ry 0.880 bx 1.225 by 1.260}
set G(p_0p5_0p13) {sd 0.255 m2lo -0.060 m2hi 0.380 gy -0.440 ghw 0.100 m1lo -0.020 m1hi 0.340 m1x 0.405 rx 0.845 ry 0.980 bx 1.225 by 1.360}
set G(p_0p15_0p5) {sd 0.470 m2lo 0.015 m2hi 0.305 gy -0.265 ghw 0.140 m1lo 0.055 m1hi 0.265 m1x 0.620 rx 1.060 ry 0.845 bx 1.440 by 1.225}
set G(p_0p15_0p13) {sd 0.285 m2lo 0.055 m2hi 0.345 gy -0.300 ghw 0.100 m1lo 0.095 m1hi 0.305 m1x 0.435 rx 0.875 ry 0.880 bx 1.255 by 1.260}
set G(p_0p46_0p5) {sd 0.440 m2lo -0.040 m2hi 0.360 gy -0.420 ghw 0.140 m1lo 0.000 m1hi 0.320 m1x 0.590 rx 1.030 ry 0.960 bx 1.410 by 1.340}
# p_4_0p5 is not measured: it follows the 0.46, 0.5 and 1 um entries, linear in w/2
set G(p_4_0p5) {sd 0.440 m2lo -1.810 m2hi 2.130 gy -2.190 ghw 0.140 m1lo -1.770 m1hi 2.090 m1x 0.590 rx 1.030 ry 2.730 bx 1.410 by 3.110}

set M1ONLY {mn_sw mp_sw mn_mx mn_indd}
# rail devices whose S/D face a hold or floating node: their metal1 strips sit
# 0.65 um apart, not 0.25
set WIDESD {mn_sw mn_indd}

proc gkey {k w l {name ""}} {
    set key ${k}_[string map {. p} $w]_[string map {. p} $l]
    if {$name in $::WIDESD} { append key _w }
    return $key
}
proc gget {key f} { global G; return [dict get $G($key) $f] }

# rows have a vdd rail at the bottom and a vss rail on top, both 0.5 um, and their
# devices upside down (gate contact on top)
# place one device: body n (ring on the vss rail), p (ring on the vdd rail),
# or a net name (floating ring tied to the D or S strip named by tie)
proc dev {name k w l d row body {tie ""}} {
    global SG SFX DEV ROW
    set key [gkey $k $w $l $name]
    set yb [dict get $ROW($row) y]
    set h [dict get $ROW($row) h]
    set ry [gget $key ry]
    # every device sits low in its row, so that its S/D stubs into the channel
    # below are short and a device's D and S stubs run side by side only briefly
    if {$body eq "p"} {
        set yc [expr {$yb + 0.34 + $ry}]
    } else {
        set yc [expr {$yb + 0.8 + $ry}]
    }
    set yc [q $yc]
    set inst ${name}_$SFX
    box 0 0 0 0
    # the sampling switches keep their S/D on metal1 alone: metal2 strips would
    # add 0.8 fF between rail and hold; the mux switches likewise between buf_in
    # and hold, and the dummy's rail device between rail and its floating plate
    set sdvia {}
    if {$name in $::M1ONLY} { set sdvia {viasrc 0 viadrn 0} }
    if {$name in $::WIDESD} { lappend sdvia gate_to_diffcont 0.39 }
    magic::gencell sg13g2::sg13_lv_${k}mos $inst w $w l $l nf 1 guard 1 topc 0 \
        diff_gate_space 0.16 gate_to_polycont 0.35 {*}$sdvia
    select cell $inst
    upsidedown
    if {$SG > 0} { sideways }
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    move e [q [expr {$SG * $d - $cx}]]um
    move n [q [expr {$yc - $cy}]]um
    select clear
    set DEV($name) [list d $d yc $yc key $key]
    # an NMOS ring reaches the vss rail above it through a metal1 block
    if {$body eq "n"} {
        set rx [gget $key rx]
        R m1 [expr {$d - $rx}] [expr {$yc + $ry - 0.16}] [expr {$d + $rx}] [expr {$yb + $h - 0.25}]
    }
    if {$name in $::M1ONLY} {
        set vy [expr {$yc - [gget $key m1hi] + 0.15}]
        dict set DEV($name) sdy $vy
        foreach s {-1 1} {
            set x [expr {$d + $s * [gget $key sd]}]
            R m1 [expr {$x - 0.13}] [expr {$vy - 0.15}] [expr {$x + 0.13}] [expr {$vy + 0.15}]
            R m2 [expr {$x - 0.1}] [expr {$vy - 0.15}] [expr {$x + 0.1}] [expr {$vy + 0.15}]
            R via1 [expr {$x - 0.1}] [expr {$vy - 0.1}] [expr {$x + 0.1}] [expr {$vy + 0.1}]
        }
    }
    # body ties
    set sd [gget $key sd]
    set m1x [gget $key m1x]
    set rin [expr {[gget $key rx] - 0.16}]
    set m1c [expr {$yc - ([gget $key m1lo] + [gget $key m1hi]) / 2.0}]
    # short S/D metal1 of narrow devices is under the minimum area, lengthen it
    # away from the gate pad
    set m1lo [gget $key m1lo]
    set m1hi [gget $key m1hi]
    if {$m1hi - $m1lo < 0.3} {
        foreach s [list -1 1] {
            R m1 [expr {$d + $s * $sd - 0.15}] [expr {$yc - $m1hi - 0.15}] [expr {$d + $s * $sd + 0.15}] [expr {$yc - $m1lo}]
        }
    }
    # a tied strip has no stub, so its metal2 is lengthened to the minimum area
    if {$tie ne ""} {
        set s [expr {$tie eq "S" ? -1 : 1}]
        R m2 [expr {$d + $s * $sd - 0.1}] [expr {$yc - [gget $key m2hi] - 0.5}] [expr {$d + $s * $sd + 0.1}] [expr {$yc - [gget $key m2lo]}]
    }
    if {$tie eq "S"} {
        R m1 [expr {$d - $rin - 0.05}] [expr {$m1c - 0.1}] [expr {$d - $m1x + 0.05}] [expr {$m1c + 0.1}]
    } elseif {$tie eq "D"} {
        R m1 [expr {$d + $m1x - 0.05}] [expr {$m1c - 0.1}] [expr {$d + $rin + 0.05}] [expr {$m1c + 0.1}]
    }
}

# terminal access: S/D strips end at the bottom (flipped), the gate pad is on top
proc term {name t} {
    global DEV
    set d [dict get $DEV($name) d]
    set yc [dict get $DEV($name) yc]
    set key [dict get $DEV($name) key]
    set sd [gget $key sd]
    set sdy [expr {$yc - [gget $key m2hi]}]
    if {[dict exists $DEV($name) sdy]} { set sdy [dict get $DEV($name) sdy] }
    switch $t {
        D { return [list [expr {$d + $sd}] $sdy] }
        S { return [list [expr {$d - $sd}] $sdy] }
        G { return [list $d [expr {$yc - [gget $key gy]}]] }
    }
}

# standard cells: pin access points (x from the cell's left, y from its bottom)
set CELLW(inv_1) 1.44
set CELLW(inv_2) 1.92
set CELLW(inv_4) 2.88
set CELLW(dlygate4sd1_1) 3.84
set CELLW(dlygate4sd3_1) 4.32
set CELLW(or2_1) 2.4
set CELLW(nor2_1) 1.92
set CELLW(and2_1) 2.4
set PIN(inv_1) {A {0.47 1.685} Y {0.97 1.0}}
set PIN(inv_2) {A {0.445 1.685} Y {0.96 1.0}}
set PIN(inv_4) {A {0.8 1.71} Y {1.925 0.85}}
set PIN(dlygate4sd1_1) {A {0.53 1.685} X {3.59 0.85}}
set PIN(dlygate4sd3_1) {A {0.6 1.745} X {3.91 1.0}}
set PIN(or2_1) {A {1.145 1.765} B {0.735 2.25} X {2.0 0.8}}
set PIN(nor2_1) {A {0.515 1.685} B {1.41 1.685} Y {0.98 0.9}}
set PIN(and2_1) {A {0.44 0.68} B {0.975 1.65} X {2.15 1.0}}

# the cell row is flipped (vdd rail at the bottom, at y0), cells run outward from dnear
proc cell {name type dnear} {
    global SG SFX CELL CELLW ROWY
    set w $CELLW($type)
    set y0 [expr {$ROWY(R2) + 3.78}]
    if {$SG < 0} {
        set x [q [expr {-($dnear + $w)}]]
        box ${x}um ${y0}um ${x}um ${y0}um
        getcell sg13g2_$type v child 0 0 parent ${x}um ${y0}um
    } else {
        set x [q [expr {$dnear + $w}]]
        box ${x}um ${y0}um ${x}um ${y0}um
        getcell sg13g2_$type 180 child 0 0 parent ${x}um ${y0}um
    }
    set CELL($name) [list type $type dnear $dnear]
    return [expr {$dnear + $w}]
}

# metal1 pad half sizes at a pin, where the pin shape is narrow
set PAD(or2_1.B) {0.11 0.145}
proc cpad {p} {
    global CELL PAD
    if {![string match cell:* $p]} { return {0.11 0.15} }
    lassign [split [string range $p 5 end] .] c pn
    set k [dict get $CELL($c) type].$pn
    if {[info exists PAD($k)]} { return $PAD($k) }
    return {0.11 0.15}
}

proc cpin {name p} {
    global CELL CELLW PIN ROWY
    set type [dict get $CELL($name) type]
    set pt [dict get $PIN($type) $p]
    set d [expr {[dict get $CELL($name) dnear] + $CELLW($type) - [lindex $pt 0]}]
    set y [expr {$ROWY(R2) + 3.78 - [lindex $pt 1]}]
    return [list $d $y]
}

set PITCH 0.7

proc trky {ch idx} {
    global CHY PITCH
    return [expr {$CHY($ch) + 0.45 + $idx * $PITCH}]
}

# one net in one channel: pins are dev.T, cell:name.P, riser:name or riser:d,
# rail:d (stub up to the vdd rail above the channel), axis:d (the shared select
# inverter's pin) or edge:d (track end only)
proc pinpos {p} {
    global AXISPY
    if {[string match cell:* $p]} {
        lassign [split [string range $p 5 end] .] c pn
        return [concat cell [cpin $c $pn]]
    } elseif {[string match axis:* $p]} {
        return [list cell [string range $p 5 end] $AXISPY]
    } elseif {[string match riser:* $p]} {
        set r [string range $p 6 end]
        if {![string is double $r]} { set r [rz $r] }
        return [list riser $r 0]
    } elseif {[string match rail:* $p]} {
        return [list rail [string range $p 5 end] 0]
    } elseif {[string match edge:* $p]} {
        return [list edge [string range $p 5 end] 0]
    }
    lassign [split $p .] dn t
    return [concat dev [term $dn $t]]
}

proc net {ch idx pins} {
    global CHTOP DRY
    set y [trky $ch $idx]
    set ds {}
    foreach p $pins {
        lassign [pinpos $p] kind d py
        lappend ds $d
        if {$DRY} continue
        switch $kind {
            cell {
                lassign [cpad $p] hx hy
                R m1 [expr {$d - $hx}] [expr {$py - $hy}] [expr {$d + $hx}] [expr {$py + $hy}]
                R via1 [expr {$d - 0.1}] [expr {$py - 0.1}] [expr {$d + 0.1}] [expr {$py + 0.1}]
                R m2 [expr {$d - 0.1}] [expr {$y - 0.15}] [expr {$d + 0.1}] [expr {$py + 0.15}]
                V2S $d $y
            }
            riser { V via3 $d $y }
            rail {
                set ry $CHTOP($ch)
                R m2 [expr {$d - 0.1}] [expr {$y - 0.15}] [expr {$d + 0.1}] [expr {$ry + 0.4}]
                V2S $d $y
                V via1 $d [expr {$ry + 0.25}]
            }
            dev {
                if {$py > $y} {
                    R m2 [expr {$d - 0.1}] [expr {$y - 0.15}] [expr {$d + 0.1}] $py
                } else {
                    R m2 [expr {$d - 0.1}] $py [expr {$d + 0.1}] [expr {$y + 0.15}]
                }
                V2S $d $y
            }
        }
    }
    set lo [tcl::mathfunc::min {*}$ds]
    set hi [tcl::mathfunc::max {*}$ds]
    # a short track is lengthened to the metal3 minimum area
    if {$hi - $lo < 0.3} {
        set hi [expr {$lo + 0.3}]
    }
    if {$DRY} {
        puts "SPAN $ch $idx [format %.3f $lo] [format %.3f $hi]"
        return
    }
    R m3 [expr {$lo - 0.15}] [expr {$y - 0.15}] [expr {$hi + 0.15}] [expr {$y + 0.15}]
}

# metal4 riser between two heights
proc riser {d y1 y2} {
    R m4 [expr {$d - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$d + 0.15}] [expr {max($y1, $y2) + 0.15}]
}
proc rise {d ch1 i1 ch2 i2} { riser $d [trky $ch1 $i1] [trky $ch2 $i2] }

# tie a flipped device's S or D strip to the vdd rail below it
proc tievdd {name t row} {
    global ROW
    lassign [term $name $t] d py
    set ry [expr {[dict get $ROW($row) y] + 0.25}]
    R m2 [expr {$d - 0.1}] [expr {$ry - 0.15}] [expr {$d + 0.1}] $py
    V via1 $d $ry
}

proc rowplace {row d0 devs} {
    set d $d0
    set prev ""
    foreach dv $devs {
        lassign $dv name k w l body tie
        set key [gkey $k $w $l $name]
        if {$prev ne ""} {
            if {$prev eq "p" && $k eq "p"} {
                set d [expr {$d + 1.9}]
            } elseif {$prev ne $k} {
                set d [expr {$d + 0.6}]
            } else {
                set d [expr {$d + 0.4}]
            }
        }
        set dc [q [expr {$d + [gget $key bx]}]]
        dev $name $k $w $l $dc $row $body $tie
        set d [expr {$dc + [gget $key bx]}]
        set prev $k
    }
    return $d
}

# row contents, from the axis outward
set R0DEVS {
    {mn_cbt n 0.3 0.13 n S}
    {mn_cbs n 0.3 0.13 n}
    {mn_cbm n 0.3 0.13 n}
    {mn_pxm n 0.15 0.13 n}
    {mp_pxm p 0.15 0.13 p}
    {mn_plm n 0.3 0.13 n}
    {mn_inds n 0.15 0.13 n}
    {mn_indm n 0.15 0.13 n}
    {mn_pcm n 0.3 0.13 n}
    {mp_tgm p 0.3 0.13 mtop S}
    {mp_ctm p 0.15 0.5 mtop D}
    {mn_mx n 1 0.13 n}
    {mp_cc p 4 0.5 p}
    {mp_dm p 0.5 0.5 p}
    {mn_dm n 2.75 0.13 n}
    {mp_sw p 1 0.5 p}
    {mn_sw n 5.5 0.13 n}
    {mn_ind n 1.5 0.13 n}
    {mn_indd n 1.5 0.13 n}
    {mn_indf n 1 0.13 n}
}
# R1: dummy, switch and window bootstraps, each with its gate devices nearest
# the device it drives in R0
set R1DEVS {
    {mn_cbd n 2 0.13 n}
    {mn_pxd n 0.3 0.13 n}
    {mp_pxd p 0.3 0.13 p}
    {mn_pld n 0.3 0.13 n}
    {mn_pcd n 0.3 0.13 n}
    {mp_tgd p 1 0.13 dtop S}
    {mp_ctd p 0.3 0.5 dtop D}
    {mn_pl n 3 0.13 n S}
    {mn_pc n 3 0.13 n}
    {mp_tg p 3 0.13 top S}
    {mp_ct p 1.5 0.13 top D}
    {mp_px p 1 0.13 p S}
    {mn_px n 1 0.13 n}
    {mn_cb n 1 0.13 n S}
    {mn_cbl n 1 0.13 n S}
    {mn_plf n 0.5 0.13 n S}
    {mn_pcf n 0.5 0.13 n}
    {mp_tgf p 1 0.13 ftop S}
    {mp_ctf p 0.3 0.13 ftop D}
    {mp_pxf p 0.3 0.13 p S}
    {mn_pxf n 0.3 0.13 n}
    {mn_cbf n 0.3 0.13 n S}
    {mn_cbfl n 0.3 0.13 n S}
}
set R1D0 16.0
set R2CELLS {
    {nor_en nor2_1} {inv_off inv_1} {inv_on inv_1}
    {inv_held inv_4} {inv_trk inv_2} {dly_held dlygate4sd1_1}
    {inv_don inv_1} {inv_doff inv_1} {inv_dlate inv_1} {or_dpull or2_1}
    {dly_rel dlygate4sd1_1} {nor_dsrc nor2_1} {dly_win dlygate4sd3_1}
    {and_win and2_1} {inv_win inv_1}
}

# metal4 riser positions (d) between channels, and capacitor plate hookups
set RZ {
    hold 32.50 cc 37.60 ftop 70.90 fbot 73.90 mtop 22.30 mbot 19.00
    top 44.60 bot 55.00 dtop 32.00 dbot 26.00 on01 13.70 mgate01 23.30
    off01 10.90 mpass01 17.60 bottom01 51.70 dbottom01 35.60 fbottom01 65.75 gate12 46.75
    trk12 34.65 held12 45.35 dgate12 33.85 fgate12 68.10 pass12 47.50 fpass12 70.20
    dpass12 26.70 dsrc12 25.05 doff12 20.00 off12 4.05 on12 6.45
}
proc rz {n} { return [dict get $::RZ $n] }

# nets of one branch, by channel; onx is the other branch's on, selx its select
set NETS {
    C0 hold {mn_mx.D mp_cc.D mp_cc.S mp_dm.D mp_dm.S mn_dm.D mn_dm.S mp_sw.S mn_sw.S riser:hold}
    C0 rail {mp_sw.D mn_sw.D mn_ind.D mn_indd.D mn_indf.D riser:56.0}
    C0 buf_in {edge:0 mn_indm.D mn_mx.S}
    C0 mbottom_i {mn_indm.S mn_inds.D}
    C0 mbottom {mn_inds.S mn_pxm.S mn_cbm.D riser:mbot}
    C0 mpass {mn_pxm.D mp_pxm.D riser:mpass01}
    C0 mstack1 {mn_cbm.S mn_cbs.D}
    C0 mstack2 {mn_cbs.S mn_cbt.D}
    C0 mcasc {mn_plm.D mn_pcm.S}
    C0 on {mn_plm.S riser:on01}
    C0 mgate {mn_pcm.D mp_tgm.D riser:mgate01}
    C0 off {mp_pxm.S riser:off01}
    C0 mtop {mp_tgm.S mp_ctm.D riser:mtop}
    C0 bottom {mn_ind.S riser:bottom01}
    C0 dbottom {mn_indd.S riser:dbottom01}
    C0 fbottom {mn_indf.S riser:fbottom01}
    C1 mgate {mn_indm.G mn_inds.G mp_ctm.G mn_mx.G riser:mgate01}
    C1 on {mn_pxm.G mp_pxm.G mp_cc.G riser:on01 riser:on12 riser:cc}
    C1 off {mn_cbm.G mn_cbs.G mn_cbt.G mn_plm.G riser:off01 riser:off12}
    C1 vdd {mn_pcm.G rail:20.965}
    C1 mpass {mp_tgm.G riser:mpass01}
    C1 trk {mp_dm.G riser:trk12}
    C1 dgate {mn_dm.G mn_pcd.D mp_tgd.D riser:dgate12}
    C1 held {mp_sw.G riser:held12}
    C1 gate {mn_sw.G mn_ind.G mn_pc.D mp_tg.D riser:gate12}
    C1 fgate {mn_indd.G mn_indf.G mn_pcf.D mp_tgf.D riser:fgate12}
    C1 fcasc {mn_plf.D mn_pcf.S}
    C1 ftop {mp_tgf.S mp_ctf.D riser:ftop}
    C1 fpass {mp_pxf.D mn_pxf.D riser:fpass12}
    C1 fbottom {mn_pxf.S mn_cbf.D mn_cbfl.D riser:fbottom01 riser:fbot}
    C1 casc {mn_pl.D mn_pc.S}
    C1 top {mp_tg.S mp_ct.D riser:top}
    C1 pass {mp_px.D mn_px.D riser:pass12}
    C1 bottom {mn_px.S mn_cb.D mn_cbl.D riser:bottom01 riser:bot}
    C1 dsrc {mn_pld.S mn_cbd.S riser:dsrc12}
    C1 dcasc {mn_pld.D mn_pcd.S}
    C1 dtop {mp_tgd.S mp_ctd.D riser:dtop}
    C1 dpass {mp_pxd.D mn_pxd.D riser:dpass12}
    C1 dbottom {mn_pxd.S mn_cbd.D riser:dbottom01 riser:dbot}
    C1 doff {mp_pxd.S riser:doff12}
    C2 window_n {mn_plf.G mn_cbf.G cell:inv_win.Y}
    C2 vdd {mn_pcf.G mn_pc.G mn_pcd.G rail:39.615}
    C2 fpass {mp_tgf.G riser:fpass12}
    C2 fgate {mp_ctf.G riser:fgate12}
    C2 window {mp_pxf.G mn_pxf.G cell:and_win.X cell:inv_win.A}
    C2 release {mn_cbfl.G mn_cbd.G cell:dly_rel.X cell:nor_dsrc.B}
    C2 held {mn_pl.G mn_cb.G cell:inv_held.Y cell:inv_trk.A cell:dly_held.A cell:and_win.A riser:held12}
    C2 pass {mp_tg.G riser:pass12}
    C2 gate {mp_ct.G riser:gate12}
    C2 track {mp_px.G mn_px.G cell:inv_held.A edge:70}
    C2 held_late {mn_cbl.G cell:dly_held.X}
    C2 trk {mn_pld.G cell:inv_trk.Y cell:inv_don.A cell:dly_rel.A cell:nor_dsrc.A cell:dly_win.A riser:trk12}
    C2 dpass {mp_tgd.G riser:dpass12}
    C2 dgate {mp_ctd.G riser:dgate12}
    C2 dpull {mp_pxd.G cell:or_dpull.X}
    C2 don {mn_pxd.G cell:inv_don.Y cell:inv_doff.A cell:or_dpull.A}
    C2 doff {cell:inv_doff.Y cell:inv_dlate.A riser:doff12}
    C2 dlate {cell:inv_dlate.Y cell:or_dpull.B}
    C2 dsrc {cell:nor_dsrc.Y riser:dsrc12}
    C2 wend {cell:dly_win.X cell:and_win.B}
    C2 enable {cell:nor_en.Y cell:inv_off.A}
    C2 off {cell:inv_off.Y cell:inv_on.A riser:off12}
    C2 on {cell:inv_on.Y riser:on12 edge:0}
    C2 onx {cell:nor_en.B edge:0}
    C2 selx {cell:nor_en.A axis:0.25}
}

# track of each net in each channel, low index nearest the row below
set IDXS {
    C0,hold 0 C0,rail 6 C0,buf_in 6 C0,mbottom_i 4 C0,mbottom 2 C0,mpass 3 C0,mstack1 3 C0,mstack2 2
    C0,mcasc 5 C0,on 4 C0,mgate 2 C0,off 4 C0,mtop 3 C0,bottom 2 C0,dbottom 5 C0,fbottom 1
    C1,mgate 0 C1,on 1 C1,off 0 C1,vdd 5 C1,mpass 4 C1,trk 0 C1,dgate 2 C1,held 1
    C1,gate 0 C1,fgate 2 C1,fcasc 0 C1,ftop 0 C1,fpass 2 C1,fbottom 1 C1,casc 3 C1,top 3
    C1,pass 1 C1,bottom 0 C1,dsrc 2 C1,dcasc 4 C1,dtop 4 C1,dpass 6 C1,dbottom 3 C1,doff 7
    C2,window_n 4 C2,vdd 6 C2,fpass 1 C2,fgate 2 C2,window 8 C2,release 5 C2,held 1 C2,pass 2
    C2,gate 7 C2,track 0 C2,held_late 3 C2,trk 2 C2,dpass 4 C2,dgate 7 C2,dpull 8 C2,don 6
    C2,doff 4 C2,dlate 7 C2,dsrc 4 C2,wend 7 C2,enable 2 C2,off 1 C2,on 9 C2,onx 10
    C2,selx 1
}
# branch b swaps the crossing tracks at the axis
set IDXB {C2,on 10 C2,onx 9 C2,selx 3}
set NT(C0) 7
set NT(C1) 8
set NT(C2) 11
set DRY [info exists ::env(SH_DRY)]

proc idx {ch n} {
    global IDXS IDXB SFX
    if {$SFX eq "b" && [dict exists $IDXB $ch,$n]} { return [dict get $IDXB $ch,$n] }
    return [dict get $IDXS $ch,$n]
}
proc ty {ch n} { return [trky $ch [idx $ch $n]] }

# heights
set CAPH 27.0
set CHY(C0) [expr {$CAPH + 0.5}]
set ROW(R0) [list y [q [expr {$CHY(C0) + 0.45 + ($NT(C0) - 1) * $PITCH + 0.6}]] h 8.4]
set CHY(C1) [expr {[dict get $ROW(R0) y] + 8.4 + 0.1}]
set ROW(R1) [list y [q [expr {$CHY(C1) + 0.45 + ($NT(C1) - 1) * $PITCH + 0.6}]] h 6.4]
set CHTOP(C1) [dict get $ROW(R1) y]
set CHY(C2) [expr {[dict get $ROW(R1) y] + 6.4 + 0.1}]
set ROWY(R2) [q [expr {$CHY(C2) + 0.45 + ($NT(C2) - 1) * $PITCH + 0.75}]]
set CHTOP(C2) [expr {$ROWY(R2) - 0.25}]
set TOPY [expr {$ROWY(R2) + 3.78 + 0.5}]
set DVDD 88.5
set DVSS 89.5
# the rail rises to C0 from a bus under the vss plates of the hold capacitors
set DRAIL 56.0
set RAILBUS 3.0
set YCM [expr {$CAPH + 3.6}]
set CAPD 3.0

# capacitors: centre d, centre y; hookups below the bottom edge
proc capat {name w d yc {l ""}} {
    global SG SFX
    if {$l eq ""} { set l $w }
    set inst ${name}_$SFX
    box 0 0 0 0
    if {$w < 2} {
        magic::gencell sg13g2::cap_cmim $inst w $w l $l wmin 1.14 lmin 1.14 cap_surround 0
    } else {
        magic::gencell sg13g2::cap_cmim $inst w $w l $l
    }
    select cell $inst
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    move e [q [expr {$SG * $d - $cx}]]um
    move n [q [expr {$yc - $cy}]]um
    select clear
}

# bottom plate tab with via4 at dbot, top plate hop at dtop, h the plate's height;
# returns their heights
proc caphook {h yc dtop dbot {side -1}} {
    set yedge [expr {$yc + $side * ($h / 2.0 + 0.6)}]
    R m5 [expr {$dbot - 0.3}] [expr {$yedge + $side * 0.55}] [expr {$dbot + 0.3}] [expr {$yedge - $side * 0.1}]
    set ytab [expr {$yedge + $side * 0.35}]
    V via4 $dbot $ytab
    set yh [expr {$yedge + $side * 1.2}]
    TOPHOP $dtop $yh
    R m6 [expr {$dtop - 0.82}] $yh [expr {$dtop + 0.82}] [expr {$yc + $side * ($h / 2.0 - 0.5)}]
    return [list $yh $ytab]
}

proc stack {d y top} {
    V via1 $d $y
    R m2 [expr {$d - 0.2}] [expr {$y - 0.2}] [expr {$d + 0.2}] [expr {$y + 0.2}]
    if {$top >= 3} {
        V via2 $d $y
        R m3 [expr {$d - 0.2}] [expr {$y - 0.2}] [expr {$d + 0.2}] [expr {$y + 0.2}]
    }
    if {$top >= 4} { V via3 $d $y }
}

proc label_at {name layer d y} {
    global SG
    set x [q [expr {$SG * $d}]]
    box ${x}um [q $y]um ${x}um [q $y]um
    label $name c $layer
    port make
}

proc branch {sg sfx} {
    global SG SFX R0DEVS R1DEVS R2CELLS NETS ROW ROWY CHY CAPH CAPD YCM AXISPY DVDD DVSS DRAIL RAILBUS TOPY DRY
    set SG $sg
    set SFX $sfx
    rowplace R0 0.5 $R0DEVS
    rowplace R1 $::R1D0 $R1DEVS
    set dd 0.72
    foreach c $R2CELLS {
        lassign $c n t
        set dd [cell $n $t $dd]
    }
    if {$sfx eq "a"} {
        set AXISPY [expr {$ROWY(R2) + 3.78 - 1.0}]
    } else {
        set AXISPY [expr {$ROWY(R2) + 3.78 - 1.685}]
    }
    foreach {ch n pins} $NETS { net $ch [idx $ch $n] $pins }
    if {$DRY} return

    tievdd mp_ctm S R0
    foreach dn {mp_ct mp_ctd mp_ctf} { tievdd $dn S R1 }

    # hold capacitors side by side, bottom plates one vss sheet
    foreach k {0 1 2} {
        capat ch[expr {$k + 1}] 25.8 [expr {$CAPD + 13.5 + 28 * $k}] 13.5
    }
    R m5 [expr {$CAPD + 26.9}] 0 [expr {$CAPD + 28.1}] $CAPH
    R m5 [expr {$CAPD + 54.9}] 0 [expr {$CAPD + 56.1}] $CAPH
    R m6 [expr {$CAPD + 0.8}] 24.56 [expr {$CAPD + 83.2}] 26.2
    R m5 [expr {$CAPD + 82.9}] 12.5 [expr {$DVSS + 0.3}] 14.5
    V via4 $DVSS 13.5

    # vss metal5 over C0 shields its tracks from the hold plates' edge; open only
    # where the hold node rises to the trim capacitor
    R m5 0 $CAPH 15.4 [expr {$CAPH + 6.0}]
    R m5 27.6 $CAPH [expr {[rz hold] - 1.3}] [expr {$CAPH + 6.0}]
    R m5 [expr {[rz cc] + 1.3}] $CAPH [expr {$CAPD + 83.0}] [expr {$CAPH + 6.0}]

    # hold node up to C0, and the mux charge trim above it
    set yh 27.9
    TOPHOP [rz hold] $yh
    R m6 [expr {[rz hold] - 0.82}] 25.0 [expr {[rz hold] + 0.82}] $yh
    riser [rz hold] [expr {$yh - 0.3}] [ty C0 hold]
    set dcc [expr {[rz cc] - 2.3}]
    set ycc 29.9
    capat cc 2.66 $dcc $ycc
    R m6 [expr {[rz hold] - 0.82}] 24.56 [expr {$dcc + 0.82}] [expr {$ycc + 0.82}]
    R m5 [expr {$dcc + 1.0}] [expr {$ycc - 0.3}] [expr {[rz cc] + 0.3}] [expr {$ycc + 0.3}]
    V via4 [rz cc] $ycc
    riser [rz cc] $ycc [ty C1 on]

    # bootstrap capacitors over R1 and C2, hooked from below; the mux one over C0,
    # hooked from above, keeps its bottom plate net short
    set yb [expr {[dict get $ROW(R1) y] + 2.0}]
    # the lower edges of cf, cm and cd stay where their first plates had them; cb
    # reaches down over C1 to stay inside the block
    foreach {cn w l d yc side dt db cht nt chb nb} [list \
        cf 8 8 72.0 [expr {$yb + 4.6}] -1 ftop fbot C1 ftop C1 fbottom \
        cm 10 6.4 21.5 [expr {$YCM + 1.0}] 1 mtop mbot C0 mtop C0 mbottom \
        cb 17 17 50.0 [expr {$yb + 7.1}] -1 top bot C1 top C1 bottom \
        cd 10 10 30.0 [expr {$yb + 5.6}] -1 dtop dbot C1 dtop C1 dbottom] {
        capat $cn $w $d $yc $l
        lassign [caphook $l $yc [rz $dt] [rz $db] $side] yt ybt
        riser [rz $dt] $yt [ty $cht $nt]
        riser [rz $db] $ybt [ty $chb $nb]
    }

    # risers between channels
    foreach {rn ch1 ch2 n} {
        on01 C0 C1 on  mgate01 C0 C1 mgate  off01 C0 C1 off  mpass01 C0 C1 mpass
        bottom01 C0 C1 bottom  dbottom01 C0 C1 dbottom  fbottom01 C0 C1 fbottom
        gate12 C1 C2 gate  trk12 C1 C2 trk  held12 C1 C2 held  dgate12 C1 C2 dgate
        fgate12 C1 C2 fgate  pass12 C1 C2 pass  fpass12 C1 C2 fpass  dpass12 C1 C2 dpass
        dsrc12 C1 C2 dsrc  doff12 C1 C2 doff  off12 C1 C2 off  on12 C1 C2 on
    } {
        riser [rz $rn] [ty $ch1 $n] [ty $ch2 $n]
    }
    riser $DRAIL $RAILBUS [ty C0 rail]
    V via3 $DRAIL $RAILBUS

    # supply rails and straps
    set dend [expr {$DVSS + 0.4}]
    foreach row {R0 R1} {
        set y [dict get $ROW($row) y]
        set h [dict get $ROW($row) h]
        R m1 0 $y $dend [expr {$y + 0.5}]
        R m1 0 [expr {$y + $h - 0.5}] $dend [expr {$y + $h}]
        stack $DVDD [expr {$y + 0.25}] 4
        stack $DVSS [expr {$y + $h - 0.25}] 4
    }
    R m1 $dd [expr {$ROWY(R2) - 0.22}] $dend [expr {$ROWY(R2) + 0.22}]
    R m1 $dd [expr {$ROWY(R2) + 3.56}] $dend [expr {$ROWY(R2) + 4.0}]
    stack $DVDD $ROWY(R2) 4
    stack $DVSS [expr {$ROWY(R2) + 3.78}] 4
    R m4 [expr {$DVDD - 0.3}] 0 [expr {$DVDD + 0.3}] $TOPY
    R m4 [expr {$DVSS - 0.3}] 0 [expr {$DVSS + 0.3}] $TOPY

    label_at hold_$sfx m6 [expr {$CAPD + 1.5}] 25.4
    label_at track_$sfx m3 70.0 [ty C2 track]
}

# sourced for planning: procedures and tables only
if {[info exists ::env(SH_LIB)]} return

branch -1 a
branch 1 b
if {$DRY} { quit -noprompt }

# shared select inverter on the axis
set y0 [expr {$ROWY(R2) + 3.78}]
box 0.72um ${y0}um 0.72um ${y0}um
getcell sg13g2_inv_1 180 child 0 0 parent 0.72um ${y0}um

# rail bus under the hold capacitors
RX m3 [expr {-$DRAIL - 0.3}] [expr {$RAILBUS - 0.3}] [expr {$DRAIL + 0.3}] [expr {$RAILBUS + 0.3}]

# vss plates joined across the axis, and a vss topmetal1 shield between the hold nodes
RX m5 [expr {-$CAPD - 0.1}] 0 [expr {$CAPD + 0.1}] $CAPH
RX m6 -0.82 0.8 0.82 26.2
foreach y {4.0 13.5 23.0} {
    RX via5 -0.31 [expr {$y - 0.31}] 0.31 [expr {$y + 0.31}]
}

set SG 1
label_at rail m3 0 $RAILBUS
label_at buf_in m3 0 [trky C0 [dict get $IDXS C0,buf_in]]
label_at sel_a m3 1.5 [trky C2 [dict get $IDXB C2,selx]]
label_at vdd m4 $DVDD [expr {$TOPY - 1.0}]
label_at vss m4 $DVSS [expr {$TOPY - 1.0}]

select top cell
gds write sample_hold.gds
quit -noprompt
