# axis of symmetry at x = 0, inputs along the south edge
# routing: m2 stubs up into a channel, m4 stubs down into one, m3 tracks
# across it, m1 gate stubs; every drawn wire is kept in ::shapes and checked
# against other nets' wires before writing

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load comparator
units microns
drc off
snap internal

set ::shapes {}
set ::hw 0.14
array set ::space {metal1 0.18 metal2 0.21 metal3 0.21 metal4 0.21}

proc g5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2 {net ""}} {
    set xa [g5 [expr {min($x1, $x2)}]]; set xb [g5 [expr {max($x1, $x2)}]]
    set ya [g5 [expr {min($y1, $y2)}]]; set yb [g5 [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
    if {$net ne "" && [info exists ::space($layer)]} {
        lappend ::shapes [list $layer $net $xa $ya $xb $yb]
    }
}

proc note {layer net x1 y1 x2 y2} {
    lappend ::shapes [list $layer $net $x1 $y1 $x2 $y2]
}

# via box 0.2 um, metal 0.05 um beyond it along y (V1.c1, M2.c1)
proc via {n net x y {tlo 0.30} {thi 0.30}} {
    set lo [lindex {x metal1 metal2 metal3} $n]
    set hi [lindex {x metal2 metal3 metal4} $n]
    rect $lo [expr {$x - $::hw}] [expr {$y - $tlo / 2}] [expr {$x + $::hw}] [expr {$y + $tlo / 2}] $net
    rect $hi [expr {$x - $::hw}] [expr {$y - $thi / 2}] [expr {$x + $::hw}] [expr {$y + $thi / 2}] $net
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {net x y} {
    via 1 $net $x $y 0.30 0.52
    via 2 $net $x $y 0.52 0.52
    via 3 $net $x $y 0.52 0.30
}

proc vwire {layer net x y1 y2} {
    rect $layer [expr {$x - $::hw}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $::hw}] [expr {max($y1, $y2) + 0.15}] $net
}

# tracks as tall as the via pads on them
proc hwire {layer net y x1 x2} {
    rect $layer [expr {min($x1, $x2) - $::hw}] [expr {$y - 0.15}] [expr {max($x1, $x2) + $::hw}] [expr {$y + 0.15}] $net
}

# tracks: points joined at the end of the script
proc tconn {layer net y x} { lappend ::track([list $layer $net $y]) $x }

# generated device, gate strip on side s (south) or n (north); ye is the
# poly end on the gate side; nets of the strips from west to east
proc dev {name type w l nf cx ye side nets gnet} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 1
    select cell $name
    if {$side eq "n"} { upsidedown }
    set bb [box values]
    set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set bh [expr {[lindex $bb 3] - [lindex $bb 1]}]
    set llx [g5 [expr {$cx - $bw / 2.0}]]
    set lly [g5 [expr {$side eq "s" ? $ye : $ye - $bh}]]
    move to ${llx}um ${lly}um
    select clear
    set dx [expr {$l + 0.38}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$cx + ($k - $nf / 2.0) * $dx}] }
    if {$side eq "s"} {
        set gy [expr {$ye + 0.15}]; set y1 [expr {$ye + 0.44}]; set y2 [expr {$ye + 0.30 + $w}]
    } else {
        set gy [expr {$ye - 0.15}]; set y1 [expr {$ye - 0.30 - $w}]; set y2 [expr {$ye - 0.44}]
    }
    set ::dev($name) [list $xs $y1 $y2 $gy $side]
    foreach x $xs n $nets { note metal1 $n [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }
    note metal1 $gnet [lindex $xs 0] [expr {$gy - 0.08}] [lindex $xs end] [expr {$gy + 0.08}]
}

# vertical tap strip, p in the substrate or n in a well
proc tap {name kind cx y1 y2 net} {
    set d [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set c [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $d [expr {$cx - 0.22}] [expr {$y1 - 0.07}] [expr {$cx + 0.22}] [expr {$y2 + 0.07}]
    rect metal1 [expr {$cx - 0.15}] [expr {$y1 - 0.05}] [expr {$cx + 0.15}] [expr {$y2 + 0.05}] $net
    rect $c [expr {$cx - 0.15}] $y1 [expr {$cx + 0.15}] $y2
    set ::dev($name) [list [list $cx] [expr {$y1 - 0.05}] [expr {$y2 + 0.05}] 0 s]
}

# lat_p and lat_n lie on two levels; every stub of either spans both, so
# each crosses the other's track alike; arr holds the far level of each net
proc reach {net ty dir {arr ::reach}} {
    upvar #0 $arr r
    if {![info exists r($net)]} { return $ty }
    return [expr {$dir > 0 ? max($ty, $r($net)) : min($ty, $r($net))}]
}

proc sx {name k} { return [lindex $::dev($name) 0 $k] }

# strip k up to an m3 track
proc up {name k net ty} {
    lassign $::dev($name) xs y1 y2
    set x [lindex $xs $k]
    set yv [expr {$y2 - 0.15}]
    via 1 $net $x $yv
    vwire metal2 $net $x $yv [reach $net $ty 1]
    via 2 $net $x $ty
    tconn metal3 $net $ty $x
}

# strip k down to an m3 track, through a stack at the strip's end
proc down {name k net ty {arr ::below}} {
    lassign $::dev($name) xs y1 y2
    set x [lindex $xs $k]
    set yv [expr {$y1 + 0.15}]
    stack $net $x $yv
    vwire metal4 $net $x $yv [reach $net $ty -1 $arr]
    via 3 $net $x $ty
    tconn metal3 $net $ty $x
}

# strips k and j joined in m2 at their ends, down to a track from k
proc down_pair {name k j net ty} {
    lassign $::dev($name) xs y1 y2
    set x [lindex $xs $k]
    set xj [lindex $xs $j]
    set yv [expr {$y1 + 0.15}]
    via 1 $net $xj $yv
    rect metal2 $xj [expr {$yv - 0.15}] $x [expr {$yv + 0.15}] $net
    down $name $k $net $ty
}

# gate strip to a track at x, in m1; layer of the track m2 or m3
proc gate {name net ty x {layer metal3}} {
    lassign $::dev($name) xs y1 y2 gy
    # the stub starts at the strip's outer edge, clear of the drain strips
    if {$ty < $gy} {
        rect metal1 [expr {$x - 0.13}] [expr {$ty - 0.15}] [expr {$x + 0.13}] [expr {$gy + 0.08}] $net
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$gy - 0.08}] [expr {$x + 0.13}] [expr {[reach $net $ty 1] + 0.15}] $net
    }
    if {$layer eq "metal2"} {
        via 1 $net $x $ty
    } else {
        via 1 $net $x $ty 0.30 0.52
        via 2 $net $x $ty 0.52 0.30
    }
    tconn $layer $net $ty $x
}

# stdcell at its origin, or mirrored in x over the same place; pins are
# offsets into the unmirrored cell
proc cell {inst type x y w {flip 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $type child 0 0
    identify $inst
    if {$flip} {
        # sideways turns the cell about the middle of its box; the kit cells
        # overhang both sides alike, so that is the middle of the cell
        select cell $inst
        lassign [box values] bx1 by1 bx2 by2
        if {abs(($bx1 + $bx2) - (2 * $x + $w)) > 0.001} { error "$inst: box not centred on the cell" }
        sideways
    }
    select clear
    set ::cellxy($inst) [list $x $y $w $flip]
}

proc pinxy {inst px py} {
    lassign $::cellxy($inst) x y w flip
    if {$flip} { set px [expr {$w - $px}] }
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

proc pin_up {inst px py net ty {ends 1}} {
    lassign [pinxy $inst $px $py] x y
    via 1 $net $x $y
    vwire metal2 $net $x $y $ty
    if {$ends} {
        via 2 $net $x $ty
        tconn metal3 $net $ty $x
    }
    return $x
}

proc pin_m4up {inst px py net ty} {
    lassign [pinxy $inst $px $py] x y
    stack $net $x $y
    vwire metal4 $net $x $y [reach $net $ty 1]
    via 3 $net $x $ty
    tconn metal3 $net $ty $x
    return $x
}

proc pin_down {inst px py net ty} {
    lassign [pinxy $inst $px $py] x y
    stack $net $x $y
    vwire metal4 $net $x $y [reach $net $ty -1]
    via 3 $net $x $ty
    tconn metal3 $net $ty $x
    return $x
}

# m4 trunk joining m3 tracks
proc trunk {net x ys} {
    vwire metal4 $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach y $ys { via 3 $net $x $y; tconn metal3 $net $y $x }
}

proc label_at {name layer x y} {
    box [g5 [expr {$x - 0.1}]]um [g5 [expr {$y - 0.1}]]um [g5 [expr {$x + 0.1}]]um [g5 [expr {$y + 0.1}]]um
    label $name c $layer
    select area label
    port make
    select clear
}

# rows and channels; ye is a row's poly end on its gate side
# Channel tracks are 0.9 um apart, to keep the side coupling of the long
# drain and latch tracks low.
set pitch 0.9
proc levels {arr y0 names} {
    upvar $arr c
    set y $y0
    foreach n $names {
        if {$n ne "-"} { lappend c($n) $y }
        set y [expr {$y + $::pitch}]
    }
    return [expr {$y - $::pitch}]
}
# hold_a and hold_b with a vss track between them and beside top: while one
# branch holds, the other tracks the rail, and 3.4 fF between side-by-side
# input tracks moved the holder 0.4 mV on a 350 mV recovery
set yin {-0.8 0.4 1.6 2.2}
set yshield {-0.2 1.0}
set ye1 2.75
# sources below the drains, so no source stub crosses a drain track; each
# drain between two vss tracks. Every drain then crosses each other drain's
# stubs as often as its mirror image does.
set top1 [levels c1 8.9 {src_a src_b shield drain_ap shield drain_an shield drain_bp shield drain_bn vss}]
set ye2 [expr {$top1 + 2.8}]
# Drain stubs span both levels of their pair where that evens out the two
# drains' wiring load, which sets a pair's offset at about 1.4 mV/fF: the
# capture pair's stubs up from the pair row, the SAR pair's switch stubs and
# every reset stub down from the mode row. Without, the SAR drains' loads
# were 0.51 fF apart.
set reach(drain_ap) $c1(drain_an)
set reach(drain_an) $c1(drain_an)
set below(drain_bp) $c1(drain_bp)
set below(drain_bn) $c1(drain_bp)
foreach {p n} {drain_ap drain_an drain_bp drain_bn} {
    set below_rst($p) $c1($p)
    set below_rst($n) $c1($p)
}
# one level for both latch sources, a vdd shield between them and the clock
set top2 [levels c2 [expr {$ye2 + 0.6}] {tail vdd sar_n sar_p cmp_clk shield int_p}]
set c2(int_n) $c2(int_p)
set ye3 [expr {$top2 + 3.8}]
set ye3r [expr {$top2 + 0.8}]
# the latch nodes between two vss tracks
set top3 [levels c3 [expr {$ye3 + 0.6}] {vdd vss lat_p lat_n shield a}]
set reach(lat_p) $c3(lat_n)
set reach(lat_n) $c3(lat_p)
set ys [expr {$top3 + 1.0}]
# set and clear between two vss tracks, over the same length
set top4 [levels c4 [expr {$ys + 4.5}] {shield set clear shield out_int out_b}]
set c4(decided) $c4(set)
set c4(valid_int) $c4(clear)
# the sr latch's two outputs rise through the row in m4, mirror images
set reach(out_int) $c4(out_b)
set ytop [expr {$top4 + 0.6}]
set xrail 18.6

# input pairs, one row, ap an bp bn | bn bp an ap
# Each 20 um ng=4 device is two 10 um ng=2 halves mirrored about the axis,
# so both pairs share one centroid on the axis.
set order {ap an bp bn}
set gates {ap hold_a an hold_b bp top bn top_ref}
set srcs {ap src_a an src_a bp src_b bn src_b}
foreach side {-1 1} {
    foreach p $order i {3 2 1 0} {
        set name min_${p}[expr {$side < 0 ? 1 : 2}]
        set cx [expr {$side * (1.4 + 2.8 * $i)}]
        set s [dict get $srcs $p]
        dev $name sg13_lv_nmos 5 0.5 2 $cx $ye1 s [list $s drain_$p $s] [dict get $gates $p]
        up $name 0 $s $c1($s)
        up $name 1 drain_$p $c1(drain_$p)
        up $name 2 $s $c1($s)
        set ti [lsearch {ap an bp bn} $p]
        gate $name [dict get $gates $p] [lindex $yin $ti] $cx metal2
    }
    tap tap1_$side p [expr {$side * 11.7}] 3.3 7.6 vss
    up tap1_$side 0 vss [lindex $c1(shield) 0]
}

# mode, tail and series switches
# Switch gates go up at their outer strip, which goes down, so the drain
# stub up to the latch node passes no gate via.
dev mtail sg13_lv_nmos 2.5 1 1 0 $ye2 n {tail vss} cmp_clk
up mtail 0 tail $c2(tail)
down mtail 1 vss $c1(vss)
# the strip ends on the vss track; pad the short m4 stub to its minimum area
vwire metal4 vss [sx mtail 1] [expr {$c1(vss) - 0.15}] [expr {$c1(vss) + 0.15}]
gate mtail cmp_clk $c2(cmp_clk) 0
foreach side {-1 1} {
    tap tap2_$side p [expr {$side * 1.5}] [expr {$ye2 - 2.0}] [expr {$ye2 - 0.5}] vss
    down tap2_$side 0 vss $c1(vss)
}
foreach {name sel src side} {mmode_a sar_n src_a -1 mmode_b sar_p src_b 1} {
    dev $name sg13_lv_nmos 2 0.13 2 [expr {$side * 2.9}] $ye2 n [list tail $src tail] $sel
    up $name 0 tail $c2(tail)
    down $name 1 $src $c1($src)
    up $name 2 tail $c2(tail)
    gate $name $sel $c2($sel) [sx $name 1]
}
# The outer strips are joined in m2 under the device and go down from one
# of them, chosen so that no down stub of the other pair's drain runs beside
# it; side by side, drain_ap and drain_bp coupled 1.1 fF more than their
# mirror images, whose stubs to the channel are shorter.
proc series_sw {name type pair int sel cx side kw} {
    global ye2 c1 c2
    dev $name $type 2 0.2 2 $cx $ye2 n [list drain_$pair $int drain_$pair] $sel
    set k [expr {$side < 0 ? $kw : 2 - $kw}]
    down_pair $name $k [expr {2 - $k}] drain_$pair $c1(drain_$pair)
    up $name 1 $int $c2($int)
    gate $name $sel $c2($sel) [sx $name [expr {$side < 0 ? 0 : 2}]]
}
foreach side {-1 1} {
    set i [expr {$side < 0 ? "p" : "n"}]
    set int [expr {$side < 0 ? "int_p" : "int_n"}]
    series_sw msw_b${i}n sg13_lv_nmos b$i $int sar_p [expr {$side * 4.6}] $side 0
    series_sw msw_a${i}n sg13_lv_nmos a$i $int sar_n [expr {$side * 6.3}] $side 0
    series_sw msw_b${i}p sg13_lv_pmos b$i $int sar_n [expr {$side * 8.65}] $side 2
    series_sw msw_a${i}p sg13_lv_pmos a$i $int sar_p [expr {$side * 10.35}] $side 2
}

# resets of the pair drains and sources and the latch sources; the source
# resets outermost, away from the drain stubs
# gate via at the vdd strip, which stops below the clock track
proc reset {name node cx side ch} {
    global ye2 c1 c2
    if {$side < 0} { set nets [list vdd $node]; set ks 0; set kd 1 } else { set nets [list $node vdd]; set ks 1; set kd 0 }
    dev $name sg13_lv_pmos 0.5 0.13 1 $cx $ye2 n $nets cmp_clk
    up $name $ks vdd $c2(vdd)
    if {$ch == 1} { down $name $kd $node $c1($node) ::below_rst } else { up $name $kd $node $c2($node) }
    gate $name cmp_clk $c2(cmp_clk) [sx $name $ks]
}
reset mrst_bp drain_bp -11.8 -1 1
reset mrst_ap drain_ap -13.3 -1 1
reset mrst_ip int_p -14.8 -1 2
reset mrst_sa src_a -16.3 -1 1
reset mrst_bn drain_bn 11.8 1 1
reset mrst_an drain_an 13.3 1 1
reset mrst_in int_n 14.8 1 2
reset mrst_sb src_b 16.3 1 1
foreach side {-1 1} {
    tap tap2n_$side n [expr {$side * 17.4}] [expr {$ye2 - 2.0}] [expr {$ye2 - 0.5}] vdd
    up tap2n_$side 0 vdd $c2(vdd)
    rect nwell [expr {$side * 7.5}] [expr {$ye2 - 3.0}] [expr {$side * 18.0}] [expr {$ye2 + 0.3}]
}

# latch, reset of the latch nodes
foreach {side lat oth int} {-1 lat_p lat_n int_p 1 lat_n lat_p int_n} {
    set s [expr {$side < 0 ? "p" : "n"}]
    set n mlat_n$s
    dev $n sg13_lv_nmos 3 0.5 2 [expr {$side * 2.2}] $ye3 n [list $int $lat $int] $oth
    down $n 0 $int $c2($int)
    up $n 1 $lat $c3($lat)
    down $n 2 $int $c2($int)
    gate $n $oth $c3($oth) [sx $n [expr {$side < 0 ? 0 : 2}]]
    # vdd strip outward, down to the vdd track; gate via above it
    set n mlat_p$s
    if {$side < 0} { set nets [list vdd $lat]; set ks 0; set kd 1 } else { set nets [list $lat vdd]; set ks 1; set kd 0 }
    dev $n sg13_lv_pmos 3 0.3 1 [expr {$side * 4.45}] $ye3 n $nets $oth
    down $n $ks vdd $c2(vdd)
    up $n $kd $lat $c3($lat)
    gate $n $oth $c3($oth) [sx $n $ks]
    set n mrst_l$s
    if {$side < 0} { set nets [list vdd $lat]; set ks 0; set kd 1 } else { set nets [list $lat vdd]; set ks 1; set kd 0 }
    dev $n sg13_lv_pmos 0.5 0.13 1 [expr {$side * 6.05}] $ye3r s $nets cmp_clk
    up $n $ks vdd $c3(vdd)
    up $n $kd $lat $c3($lat)
    gate $n cmp_clk $c2(cmp_clk) [sx $n $kd]
    tap tap3n_$side n [expr {$side * 7.0}] [expr {$ye3 - 3.3}] [expr {$ye3 - 0.5}] vdd
    up tap3n_$side 0 vdd $c3(vdd)
    rect nwell [expr {$side * 3.6}] [expr {$ye3 - 3.8}] [expr {$side * 7.6}] [expr {$ye3 + 0.3}]
}
tap tap3 p 0 [expr {$ye3 - 3.3}] [expr {$ye3 - 0.5}] vss
up tap3 0 vss $c3(vss)

# sr latch and drivers from kit cells, one row
set x -8.64
# the sense inverters and the sr latch's two gates mirrored about the axis
foreach {inst type w flip} {
    xsar_n sg13g2_inv_1 1.44 0 xsar_p sg13g2_inv_1 1.44 0 xout_buf sg13g2_buf_2 2.4 0
    xset sg13g2_nor2_1 1.92 1 xsense_p sg13g2_inv_1 1.44 1 xsense_n sg13g2_inv_1 1.44 0
    xclear sg13g2_nor2_1 1.92 0 xdecided sg13g2_nor2_1 1.92 0 xvalid_inv sg13g2_inv_1 1.44 0
    xvalid_dly sg13g2_buf_1 1.92 0 xvalid_buf sg13g2_buf_2 2.4 0
} {
    cell $inst $type $x $ys $w $flip
    set x [expr {$x + $w}]
}
set xrow_end $x

# pin offsets: inv A 0.4675 1.685, Y 0.97; nor2 A 0.515, B 1.4125, Y 1.02 0.9;
# buf_1 A 0.4825 2.095, X 1.45 2.6; buf_2 A 1.9475 1.68, X 1.105 0.85
set xsar [pin_up xsar_n 0.4675 1.685 sar $ytop 0]
pin_down xsar_n 0.97 0.9 sar_n $c3(a)
pin_down xsar_p 0.4675 1.685 sar_n $c3(a)
pin_down xsar_p 0.97 0.9 sar_p $c2(sar_p)
set xout [pin_up xout_buf 1.105 0.85 out $ytop 0]
pin_up xout_buf 1.9475 1.68 out_int $c4(out_int)
pin_up xset 0.515 1.685 clear $c4(clear)
pin_up xset 1.4125 1.685 out_b $c4(out_b)
pin_m4up xset 1.02 0.9 out_int $c4(out_int)
pin_down xsense_p 0.4675 1.685 lat_p $c3(lat_p)
pin_up xsense_p 0.97 2.7 set $c4(set)
pin_down xsense_n 0.4675 1.685 lat_n $c3(lat_n)
pin_up xsense_n 0.97 2.7 clear $c4(clear)
pin_up xclear 0.515 1.685 set $c4(set)
pin_up xclear 1.4125 1.685 out_int $c4(out_int)
pin_m4up xclear 1.02 0.9 out_b $c4(out_b)
pin_up xdecided 0.515 1.685 set $c4(set)
pin_up xdecided 1.4125 1.685 clear $c4(clear)
pin_down xdecided 1.02 0.9 undecided $c3(a)
pin_down xvalid_inv 0.4675 1.685 undecided $c3(a)
pin_up xvalid_inv 0.97 2.7 decided $c4(decided)
pin_up xvalid_dly 0.4825 2.095 decided $c4(decided)
pin_up xvalid_dly 1.45 2.6 valid_int $c4(valid_int)
pin_up xvalid_buf 1.9475 1.68 valid_int $c4(valid_int)
set xvalid [pin_up xvalid_buf 1.105 0.85 valid $ytop 0]

# mode lines down to the switch gates
trunk sar_n [expr {-8.64 + 0.97}] [list $c3(a) $c2(sar_n)]

# supplies: m4 rails at both sides, kit cell rails brought out to them
trunk vss [expr {-$xrail}] [list {*}$yshield {*}$c1(shield) $c1(vss) $c3(vss) $c3(shield) $ys {*}$c4(shield)]
trunk vdd $xrail [list $c2(vdd) $c2(shield) $c3(vdd) [expr {$ys + 3.78}]]

rect metal1 [expr {-$xrail - 0.2}] [expr {$ys - 0.22}] -8.64 [expr {$ys + 0.22}] vss
rect metal1 $xrow_end [expr {$ys + 3.56}] [expr {$xrail + 0.2}] [expr {$ys + 4.0}] vdd
foreach {net x y} [list vss [expr {-$xrail}] $ys vdd $xrail [expr {$ys + 3.78}]] {
    via 1 $net $x $y 0.30 0.52
    via 2 $net $x $y 0.52 0.52
}
# the rail stacks sit on tracks that the trunk call registered; drop those
unset ::track([list metal3 vss $ys])
unset ::track([list metal3 vdd [expr {$ys + 3.78}]])
tconn metal3 cmp_clk $c2(cmp_clk) [expr {-$xrail + 0.8}]

# tracks; supplies full width, and the pair and latch nets symmetric about
# the axis, so that both sides of a pair see the same neighbours
set even {}
foreach net {src_a src_b drain_ap drain_an drain_bp drain_bn} { lappend even [list $net $c1($net)] }
foreach net {tail sar_n sar_p cmp_clk} { lappend even [list $net $c2($net)] }
foreach net {lat_p lat_n} { lappend even [list $net $c3($net)] }
foreach key [array names ::track] {
    lassign $key layer net y
    set xs $::track($key)
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$net in {vss vdd} && $layer eq "metal3"} {
        set x1 [expr {-$xrail}]; set x2 $xrail
    } elseif {[list $net $y] in $even} {
        set x2 [expr {max(abs($x1), abs($x2))}]; set x1 [expr {-$x2}]
    } elseif {$net in {set clear} && $layer eq "metal3"} {
        set both [concat $::track([list metal3 set $c4(set)]) $::track([list metal3 clear $c4(clear)])]
        set x1 [tcl::mathfunc::min {*}$both]; set x2 [tcl::mathfunc::max {*}$both]
    }
    hwire $layer $net $y $x1 $x2
}
# input tracks run the full pair width
foreach net {hold_a hold_b top top_ref} y $yin {
    hwire metal2 $net $y -10.7 10.7
}
foreach y $yshield {
    hwire metal2 vss $y [expr {-$xrail}] 10.7
    via 2 vss [expr {-$xrail}] $y
}

# own check: shapes of different nets closer than the layer's spacing
set bad 0
set n [llength $::shapes]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $::shapes $i] la na xa1 ya1 xa2 ya2
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $::shapes $j] lb nb xb1 yb1 xb2 yb2
        if {$la ne $lb || $na eq $nb} continue
        set gx [expr {max($xa1, $xb1) - min($xa2, $xb2)}]
        set gy [expr {max($ya1, $yb1) - min($ya2, $yb2)}]
        set s [expr {$::space($la) - 0.001}]
        if {$gx < $s && $gy < $s} {
            puts "CONFLICT $la $na ($xa1 $ya1 $xa2 $ya2) $nb ($xb1 $yb1 $xb2 $yb2)"
            incr bad
        }
    }
}
puts "conflicts: $bad"

# ports
set k 0
foreach net {hold_a hold_b top top_ref} y $yin { label_at $net metal2 -10.5 $y }
label_at cmp_clk metal3 [expr {-$xrail + 0.8}] $c2(cmp_clk)
label_at sar metal2 $xsar $ytop
label_at out metal2 $xout $ytop
label_at valid metal2 $xvalid $ytop
label_at vss metal4 [expr {-$xrail}] $ye3
label_at vdd metal4 $xrail $ye3

select top cell
drc on
drc check
drc catchup
foreach {why boxes} [drc listall why] { puts "DRC $why [llength $boxes] [lrange $boxes 0 2]" }
gds write comparator.gds
quit -noprompt
