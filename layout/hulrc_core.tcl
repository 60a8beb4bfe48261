# hulrc_core: the chopped OTA with C_int and the switched capacitor, drawn on the kit's generators

# sizes (um); the pair, tails and sinks are split into equal units
set ci_side 58.4
# C_int in parallel MIMs, since one would pass 5625 um2 (MIM.g)
set ci_count 2
set cf_side 59.1
set cs_side 22.3
set sc_pmos {w 0.3 l 0.13 nf 1}
set sc_nmos {w 3 l 0.13 nf 2}
set pair_unit {w 10 l 2 nf 4}
set tail_unit {w 21.3 l 4 nf 8}
set sink_unit {w 21.25 l 6 nf 4}
set cascode {w 15 l 3 nf 8}
set mirror {w 10.5 l 6 nf 1}
set mirror_cascode {w 8 l 2 nf 4}
set chop_in {w 2 l 0.13 nf 2}
set chop_fold {w 4 l 0.13 nf 1}
set chop_mirror {w 4 l 0.13 nf 2}
set boost_tail {w 4.6 l 4 nf 1}
set boost_pair {w 8 l 4 nf 4}
set boost_load {w 8 l 8 nf 2}

# resistors: width, total length, segments in series
set r_tail {2 219.2 7}
set r_degen {1 202 7}
set r_sink {2 108.6 5}
set r_mirror {1 131.9 5}
set r_boost {0.5 646.2 21}

# floorplan
set gap 3.0
set rail 3.0

load hulrc_core
box values 0 0 0 0
catch {cellname delete (UNNAMED)}
units microns
set cells [dict create]

# drawing procs
proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc wire {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

# vertical and horizontal wires of width w centred on a line
proc vwire {layer x y1 y2 {w 0.3}} { wire $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }
proc hwire {layer y x1 x2 {w 0.3}} { wire $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }

# A via box is exactly one cut wide, so its centre is snapped first to keep the box 0.2 um.
proc cut {layer x y} {
    set x [snap $x]
    set y [snap $y]
    wire $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via stack from metal lo to metal hi, metal5 at most
proc stack {x y lo hi} {
    set x [snap $x]
    set y [snap $y]
    for {set m $lo} {$m <= $hi} {incr m} {
        wire metal$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        cut via$m $x $y
    }
}

# TopVia1 landing from metal6 down to metal4, a 2 x 2 array
proc topvia {x y} {
    wire metal6 [expr {$x - 1.05}] [expr {$y - 1.05}] [expr {$x + 1.05}] [expr {$y + 1.05}]
    wire metal5 [expr {$x - 0.83}] [expr {$y - 0.83}] [expr {$x + 0.83}] [expr {$y + 0.83}]
    wire via5 [expr {$x - 0.73}] [expr {$y - 0.73}] [expr {$x + 0.73}] [expr {$y + 0.73}]
    stack $x $y 4 5
}

proc place {name def cx cy} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [snap $cx] [snap $cy]
    identify $name
}

# one generated cell for each parameter set
proc gencell {gen args} {
    global cells
    set key [list $gen {*}$args]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::$gen {*}$args]
    }
    return [dict get $cells $key]
}

# MOS with its own guard ring, placed by its lower left corner.
# The ring has contacts on its sides only: the gate leaves upwards in metal1, and a bottom
# contact would sit 0.21 um from the long gate contacts, under the 0.22 um that M1.e wants.
proc mos {name type params x y} {
    global dev
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [dict get $params nf]
    set pitch [expr {$l + 0.38}]
    set hx [expr {$nf * $pitch / 2.0}]
    set hy [expr {$w / 2.0}]
    set cx [snap [expr {$x + $hx + 0.97}]]
    set cy [snap [expr {$y + $hy + 1.05}]]
    place $name [gencell sg13_lv_$type w $w l $l nf $nf guard 1 viagate 0 gtc 0 gbc 0 full_metal 0] $cx $cy
    set dev($name) [dict create cx $cx cy $cy hx $hx hy $hy nf $nf l $l pitch $pitch \
        x0 [expr {$cx - $hx - 0.97}] x1 [expr {$cx + $hx + 0.97}] \
        y0 [expr {$cy - $hy - 1.05}] y1 [expr {$cy + $hy + 1.05}]]

    # gate bars over the contacts, riser and stack to metal4
    wire metal1 [expr {$cx - $hx + 0.14}] [expr {$cy + $hy + 0.14}] [expr {$cx + $hx - 0.14}] [expr {$cy + $hy + 0.30}]
    if {$l < 0.5} {
        wire metal1 [expr {$cx - 0.45}] [expr {$cy - $hy - 0.30}] [expr {$cx + 0.45}] [expr {$cy - $hy - 0.14}]
    }
    set gx [expr {$nf == 1 ? $cx : $cx + $pitch / 2.0}]
    vwire metal1 $gx [expr {$cy + $hy + 0.14}] [expr {$cy + $hy + 1.45}] 0.2

    # Contacts of a very narrow device get metal1 ears beside the gate, for the minimum area.
    if {$nf == 1 && $w < 0.6} {
        wire metal1 [expr {$cx - $hx - 0.25}] [expr {$cy - 0.105}] [expr {$cx - $hx - 0.055}] [expr {$cy + 0.45}]
        wire metal1 [expr {$cx + $hx + 0.055}] [expr {$cy - 0.105}] [expr {$cx + $hx + 0.25}] [expr {$cy + 0.45}]
    }
    stack $gx [expr {$cy + $hy + 1.45}] 1 4
    dict set dev($name) gx $gx
    dict set dev($name) gy [expr {$cy + $hy + 1.45}]

    # source and drain straps in metal3
    if {$nf == 1} {
        set ys $cy
        set xd [expr {$cx - $hx}]
        set xs [expr {$cx + $hx}]
        foreach xc [list $xd $xs] {
            wire metal2 [expr {$xc - 0.1}] [expr {$ys - 0.4}] [expr {$xc + 0.1}] [expr {$ys + 0.4}]
            cut via2 $xc $ys
        }
        hwire metal3 $ys [expr {$cx - $hx - 1.6}] [expr {$xd + 0.105}]
        hwire metal3 $ys [expr {$xs - 0.105}] [expr {$cx + $hx + 1.6}]
        dict set dev($name) dx [expr {$cx - $hx - 1.4}]
        dict set dev($name) dy $ys
        dict set dev($name) sx [expr {$cx + $hx + 1.4}]
        dict set dev($name) sy $ys
    } else {
        set yd [snap [expr {$cy + $hy / 2.0}]]
        set ys [snap [expr {$cy - $hy / 2.0}]]
        hwire metal3 $yd [expr {$cx - $hx - 0.105}] [expr {$cx + $hx + 0.105}]
        hwire metal3 $ys [expr {$cx - $hx - 0.105}] [expr {$cx + $hx + 0.105}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xc [expr {$cx - $hx + $k * $pitch}]
            set yv [expr {$k % 2 ? $ys : $yd}]
            cut via2 $xc $yv
        }
        dict set dev($name) dy $yd
        dict set dev($name) sy $ys
    }
}

# pin on a device: g, d, s, or b (the ring's left side, or its right side with at = r)
proc pin {name which {at ""}} {
    global dev
    set d $dev($name)
    set cx [dict get $d cx]
    switch $which {
        g { return [list [dict get $d gx] [dict get $d gy]] }
        b {
            set off [expr {[dict get $d hx] + 0.745}]
            set x [expr {$at eq "r" ? $cx + $off : $cx - $off}]
            return [list $x [expr {[dict get $d cy] - [dict get $d hy] - 0.1}]]
        }
    }
    if {[dict get $d nf] == 1} {
        return [list [dict get $d ${which}x] [dict get $d ${which}y]]
    }
    if {$at eq ""} { set at $cx }
    return [list $at [dict get $d ${which}y]]
}

# drop a metal4 stub onto a strap, a gate stack or the ring
proc tap {name which {at ""}} {
    lassign [pin $name $which $at] x y
    if {$which eq "b"} {
        set inner [expr {$x < [dict get $::dev($name) cx] ? 0.3 : -0.3}]
        wire metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $inner}] [expr {$y + 0.2}]
        stack $x $y 1 4
    } elseif {$which ne "g"} {
        stack $x $y 3 4
    }
    return [list $x $y]
}

# capacitor by its lower left corner; the top plate is left to the caller
proc mim {name side x y} {
    global dev
    set half [expr {($side + 1.2) / 2.0}]
    place $name [gencell cap_cmim w $side l $side] [expr {$x + $half}] [expr {$y + $half}]
    set dev($name) [dict create cx [expr {$x + $half}] cy [expr {$y + $half}] half $half \
        x0 $x y0 $y x1 [expr {$x + 2 * $half}] y1 [expr {$y + 2 * $half}]]
}

# rppd segments in series, joined alternately at the top and bottom heads in metal2.
# Each extra pair of heads adds about 0.27 um of body, so the segments are shortened to match.
proc rchain {name spec x y} {
    global dev
    lassign $spec w total n
    set l [snap [expr {($total - ($n - 1) * 0.27) / $n}]]
    set def [gencell rppd w $w l $l bar 0 guard 0]
    set pitch [expr {$w + 1.0}]
    set cy [expr {$y + $l / 2.0 + 0.43}]
    set head [expr {$l / 2.0 + 0.24}]
    for {set i 0} {$i < $n} {incr i} {
        set cx [expr {$x + $w / 2.0 + $i * $pitch}]
        place ${name}_$i $def $cx $cy
        if {$i > 0} {
            set yj [expr {$i % 2 ? $cy - $head : $cy + $head}]
            hwire metal2 $yj [expr {$cx - $pitch}] $cx 0.37
        }
    }
    set x0 [expr {$x + $w / 2.0}]
    set yend [expr {$n % 2 ? $cy - $head : $cy + $head}]
    set dev($name) [dict create x0 $x y0 $y x1 [expr {$x + $n * $pitch - 1.0}] y1 [expr {$y + $l + 0.86}] \
        a [list $x0 [expr {$cy + $head}]] b [list [expr {$x0 + ($n - 1) * $pitch}] $yend]]
}

# metal2 head of a resistor chain up to metal4
proc rtap {name end} {
    global dev
    lassign [dict get $dev($name) $end] x y
    stack $x $y 2 4
    return [list $x $y]
}

# capacitors
set side_ci [expr {$ci_side + 1.2}]
set side_cf [expr {$cf_side + 1.2}]
set side_cs [expr {$cs_side + 1.2}]
set cap_w [expr {max($side_ci, $side_cf, 2 * $side_cs + $gap)}]
set y_ci [expr {$rail + 1.0}]
set y_cf [expr {$y_ci + $ci_count * ($side_ci + $gap)}]
set y_cs [expr {$y_cf + $side_cf + $gap}]
for {set i 0} {$i < $ci_count} {incr i} {
    mim XCI_$i $ci_side 0 [expr {$y_ci + $i * ($side_ci + $gap)}]
}
mim XC3 $cf_side 0 $y_cf
mim XC1 $cs_side 0 $y_cs
mim XC2 $cs_side [expr {$side_cs + $gap}] $y_cs

# bottom plates joined in metal5 down to the vss rail
wire metal5 0 $rail 4 [expr {$y_cs + 1}]
wire metal5 [expr {$side_cs + $gap}] [expr {$y_cs + 0.5}] [expr {$side_cs + $gap + 2}] [expr {$y_cs + 1}]
wire metal5 $side_cs [expr {$y_cs + 0.5}] [expr {$side_cs + $gap}] [expr {$y_cs + 1.5}]

# top plates: metal6 tabs out to TopVia1 landings
proc toptab {name dir {cx ""}} {
    global dev
    set d $dev($name)
    if {$cx eq ""} { set cx [dict get $d cx] }
    set cy [dict get $d cy]
    if {$dir eq "up"} {
        set y [expr {[dict get $d y1] + 1.9}]
        wire metal6 [expr {$cx - 1.05}] $cy [expr {$cx + 1.05}] $y
        topvia $cx $y
        return [list $cx $y]
    }
    set x [expr {[dict get $d x1] + 1.9}]
    wire metal6 $cx [expr {$cy - 1.05}] $x [expr {$cy + 1.05}]
    topvia $x $cy
    return [list $x $cy]
}
set top_ci [toptab XCI_0 right]
for {set i 1} {$i < $ci_count} {incr i} {
    lassign [toptab XCI_$i right] x y
    vwire metal4 $x [lindex $top_ci 1] $y
}
set top_cf [toptab XC3 right]

# row widths
proc width_of {type params} {
    if {$type eq "res"} { return [expr {[lindex $params 2] * ([lindex $params 0] + 1.0) - 1.0}] }
    return [expr {[dict get $params nf] * ([dict get $params l] + 0.38) + 1.94}]
}
proc height_of {params} { return [expr {[dict get $params w] + 2.1}] }
proc row_width {items} {
    set total 0
    foreach {name type params gap} $items {
        set total [expr {$total + $gap + [width_of $type $params]}]
    }
    return $total
}

# rows that can set the OTA width
set tail_row [list XMT1_0 pmos $tail_unit 0 XMT2_0 pmos $tail_unit 1.5 XMT2_1 pmos $tail_unit 1.5 XMT1_1 pmos $tail_unit 1.5]
set boost_row [list XMBT1 pmos $boost_tail 0 XMB11 pmos $boost_pair 2.5 XMB21 pmos $boost_pair 1.5 \
    XMB41 nmos $boost_load 2.5 XMB31 nmos $boost_load 2.5 XMB32 nmos $boost_load 4.0 XMB42 nmos $boost_load 2.5 \
    XMB22 pmos $boost_pair 2.5 XMB12 pmos $boost_pair 1.5 XMBT2 pmos $boost_tail 2.5]

# OTA floorplan: lanes for the long nets on both sides, rows from the bottom, each centred
# The OTA takes its widest row plus 3.6 um, because a row that reaches the lanes shorts them.
set lane_pitch 0.8
set lanes_left {vss vdd chop chop_b pbias nsink pcas fref v_f o1 v_c f1 bo1 st1 sr1}
set lanes_right {vss vdd f2 bo2 st2 sr2}
set ota_x0 [expr {$cap_w + 4.0 + [llength $lanes_left] * $lane_pitch}]
set ota_w [expr {max([row_width $tail_row], [row_width $boost_row]) + 3.6}]
set ota_cx [expr {$ota_x0 + $ota_w / 2.0}]
set i 0
foreach name $lanes_left {
    set lane_l($name) [expr {$cap_w + 3.0 + $i * $lane_pitch}]
    incr i
}
set i 0
foreach name $lanes_right {
    set lane_r($name) [expr {$ota_x0 + $ota_w + 1.5 + $i * $lane_pitch}]
    incr i
}

# row of devices: {name type params gap_before} ..., centred on the OTA, bottoms aligned
proc row {y items} {
    global ota_cx
    set x [expr {$ota_cx - [row_width $items] / 2.0}]
    set top $y
    foreach {name type params gap} $items {
        set x [expr {$x + $gap}]
        if {$type eq "res"} {
            rchain $name $params $x $y
            set top [expr {max($top, [dict get $::dev($name) y1])}]
        } else {
            mos $name $type $params $x $y
            set top [expr {max($top, $y + [height_of $params])}]
        }
        set x [expr {$x + [width_of $type $params]}]
    }
    return $top
}

# Wells of the pair units sit on different nets, so they stay 1.8 um apart (NW.b1).
set pair_gap 1.9

# routing channel above a row: track k of a channel starting at y
proc track {y k} { return [expr {$y + 1.0 + 0.8 * $k}] }
proc channel {y n} { return [expr {$y + 1.6 + 0.8 * $n}] }

set y [expr {$rail + 1.0}]
set y_r0 $y
set y [row $y [list RN1 res $r_sink 0 RN2 res $r_sink 10]]
set ch_r0 $y
set y [channel $y 2]
set y_a $y
set y [row $y [list XMN1_0 nmos $sink_unit 0 XMN2_0 nmos $sink_unit 1.5 XMN2_1 nmos $sink_unit 1.5 XMN1_1 nmos $sink_unit 1.5]]
set ch_ab $y
set y [channel $y 3]
set y_b $y
set y [row $y [list XMC1 nmos $cascode 0 \
    XMCF1 nmos $chop_fold 2.5 XMCF3 nmos $chop_fold 2.5 XMCF4 nmos $chop_fold 2.5 XMCF2 nmos $chop_fold 2.5 \
    XMC2 nmos $cascode 2.5]]
set ch_bc $y
set y [channel $y 7]
set y_c $y
set y [row $y [list XMCI1 nmos $chop_in 0 XMCI3 nmos $chop_in 2.5 DUMMY_0 pmos $pair_unit 2.5 \
    XMI2_0 pmos $pair_unit $pair_gap XMI1_0 pmos $pair_unit $pair_gap XMI1_1 pmos $pair_unit $pair_gap XMI2_1 pmos $pair_unit $pair_gap \
    DUMMY_1 pmos $pair_unit $pair_gap XMCI4 nmos $chop_in 2.5 XMCI2 nmos $chop_in 2.5]]
set ch_cc $y
set y [channel $y 2]
set y_c2 $y
set y [row $y [list DUMMY_2 pmos $pair_unit 0 \
    XMI1_2 pmos $pair_unit $pair_gap XMI2_2 pmos $pair_unit $pair_gap XMI2_3 pmos $pair_unit $pair_gap XMI1_3 pmos $pair_unit $pair_gap \
    DUMMY_3 pmos $pair_unit $pair_gap]]
rchain RD $r_degen [expr {[dict get $dev(XMCI2) x1] + 3.0}] $y_c
set ch_cd $y
set y [channel $y 4]
set y_d $y
set y [row $y $tail_row]
set ch_de $y
set y [channel $y 9]
set y_e $y
set y [row $y [list XMPC1 pmos $mirror_cascode 0 XMP1 pmos $mirror 1.5 \
    XMCM1 pmos $chop_mirror 1.5 XMCM3 pmos $chop_mirror 1.5 XMCM4 pmos $chop_mirror 1.5 XMCM2 pmos $chop_mirror 1.5 \
    XMP2 pmos $mirror 1.5 XMPC2 pmos $mirror_cascode 1.5]]
set ch_ef $y
set y [channel $y 8]
set y_f $y
set y [row $y $boost_row]
set ch_fr $y
set y [channel $y 12]
set y_r1 $y
set y [row $y [list RT1 res $r_tail 0 RP1 res $r_mirror 3 RBT1 res $r_boost 3 RBT2 res $r_boost 6 RP2 res $r_mirror 3 RT2 res $r_tail 3]]
set y_sw [expr {$y_cs + $side_cs + 4.0}]
set y_vf [expr {$y_sw + 7.0}]
set top_y [expr {max($y + 3.0, $y_sw + 11.0) + $rail}]

# OTA wiring: a metal5 track for each net and group, metal4 drops to the pins, metal4 lanes beside the rows
proc cx {name} { return [dict get $::dev($name) cx] }

proc net {y pins {lanes {}}} {
    set xs {}
    foreach p $pins {
        lassign $p name which at
        if {$name eq "xy"} {
            set x $which
            set py $at
        } elseif {$which in {a b} && [string match R* $name]} {
            lassign [rtap $name $which] x py
        } else {
            lassign [tap $name $which $at] x py
        }
        # short drops as wide as the via pads, to leave no notch between them
        if {abs($py - $y) > 0.01} { vwire metal4 $x $py $y [expr {abs($py - $y) < 1.0 ? 0.4 : 0.3}] }
        stack $x $y 4 5
        lappend xs $x
    }
    foreach x $lanes {
        stack $x $y 4 5
        lappend xs $x
    }
    hwire metal5 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] 0.4
}

proc lane {x y1 y2} { vwire metal4 $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] }

# supply rails and lanes
set x_right [expr {$lane_r(sr2) + 2.0}]
wire metal5 0 0 $x_right $rail
wire metal5 0 [expr {$top_y - $rail}] $x_right $top_y
set y_vss [expr {$rail / 2.0}]
set y_vdd [expr {$top_y - $rail / 2.0}]
foreach side {l r} {
    upvar 0 lane_$side lanes
    lane $lanes(vss) $y_vss [track $ch_ef 7]
    stack $lanes(vss) $y_vss 4 5
    lane $lanes(vdd) $y_vdd $y_d
    stack $lanes(vdd) $y_vdd 4 5
}

# sinks and their resistors
net $y_vss {{RN1 b} {RN2 b}}
net [track $ch_r0 0] [list {RN1 a} [list XMN1_0 s [expr {[cx XMN1_0] - 10}]] [list XMN1_1 s [expr {[cx XMN1_1] + 10}]]]
net [track $ch_r0 1] [list {RN2 a} [list XMN2_0 s [expr {[cx XMN2_0] - 10}]] [list XMN2_1 s [expr {[cx XMN2_1] + 10}]]]
net [expr {$y_a + 0.2}] {{XMN1_0 b} {XMN2_0 b} {XMN2_1 b} {XMN1_1 b}} [list $lane_l(vss) $lane_r(vss)]
net [track $ch_ab 0] {{XMN1_0 g} {XMN2_0 g} {XMN2_1 g} {XMN1_1 g}} [list $lane_l(nsink)]

# folding nodes a1 and a2: sinks, fold chopper and pair drains
set a1_pins [list [list XMN1_0 d [expr {[dict get $dev(XMC1) x0] - 2.5}]] [list XMN1_1 d [expr {[dict get $dev(XMC2) x1] + 2.5}]] {XMCF1 d} {XMCF3 d}]
set a2_pins [list [list XMN2_0 d [expr {[dict get $dev(XMCF1) x0] - 1.5}]] [list XMN2_1 d [expr {[dict get $dev(XMCF2) x1] + 1.5}]] {XMCF4 d} {XMCF2 d}]

# cascodes and fold chopper
net [expr {$y_b + 0.2}] {{XMC1 b} {XMCF1 b} {XMCF3 b} {XMCF4 b} {XMCF2 b} {XMC2 b}} [list $lane_l(vss) $lane_r(vss)]
net [track $ch_ab 1] [list [list XMC1 s [expr {[cx XMC1] - 8}]] {XMCF1 s} {XMCF4 s}] [list $lane_l(f1)]
net [track $ch_ab 2] [list [list XMC2 s [expr {[cx XMC2] + 8}]] {XMCF3 s} {XMCF2 s}] [list $lane_r(f2)]
net [expr {$y_b + 8.0}] {{XMCF3 g} {XMCF4 g}} [list $lane_l(chop)]
net [expr {$y_b + 8.8}] {{XMCF1 g} {XMCF2 g}} [list $lane_l(chop_b)]
net [expr {$y_b + 15.0}] [list [list XMC2 d [expr {[cx XMC2] + 8}]]] [list $lane_l(v_c)]
net [track $ch_bc 4] [list [list XMC1 d [expr {[cx XMC1] - 8}]]] [list $lane_l(o1)]
net [track $ch_bc 5] {{XMC1 g}} [list $lane_l(bo1)]
net [track $ch_bc 6] {{XMC2 g}} [list $lane_r(bo2)]

# input chopper
# With two fingers the middle contact sits on the lower strap (s), which is the schematic's
# drain, so the inputs drop from it and the outer contacts (d) rise to the pair's gates.
# The rising tap keeps left of the gate riser, and the inputs keep clear of the a1 drops.
foreach unit {XMCI1 XMCI2 XMCI3 XMCI4} {
    set outward [expr {[cx $unit] < $ota_cx ? -0.35 : 0.35}]
    set chop_in_pin($unit) [list $unit s [expr {[cx $unit] + $outward}]]
    set chop_out_pin($unit) [list $unit d [expr {[cx $unit] - 0.35}]]
}
net [track $ch_bc 0] [list $chop_in_pin(XMCI1) $chop_in_pin(XMCI4)]
net [track $ch_bc 1] [list $chop_in_pin(XMCI3) $chop_in_pin(XMCI2)] [list $lane_l(v_f)]
net [expr {$y_c + 0.2}] {{XMCI1 b} {XMCI3 b}} [list $lane_l(vss)]
net [expr {$y_c + 0.2}] {{XMCI4 b} {XMCI2 b}} [list $lane_r(vss)]
net [expr {$y_c + 5.5}] {{XMCI3 g} {XMCI4 g}} [list $lane_l(chop)]
net [expr {$y_c + 6.3}] {{XMCI1 g} {XMCI2 g}} [list $lane_l(chop_b)]

# pair: each unit's ring goes to its source's track, as the body is the source
set g1_pins [list $chop_out_pin(XMCI1) $chop_out_pin(XMCI3)]
set g2_pins [list $chop_out_pin(XMCI4) $chop_out_pin(XMCI2)]
set g1u_pins {}
set g2u_pins {}
set s1_pins [list {RD a}]
set s2_pins [list {RD b}]
foreach unit {XMI2_0 XMI1_0 XMI1_1 XMI2_1 XMI1_2 XMI2_2 XMI2_3 XMI1_3} {
    set side [string index $unit 3]
    set upper [expr {[string index $unit end] >= 2}]
    set xs [expr {[cx $unit] - ($upper ? 2.5 : 3.5)}]
    set xd [expr {[cx $unit] + ($upper ? 2.7 : 4.4)}]
    lappend s${side}_pins [list $unit b [expr {$upper ? "r" : "l"}]] [list $unit s $xs]
    lappend a${side}_pins [list $unit d $xd]
    if {$upper} { lappend g${side}u_pins [list $unit g] } else { lappend g${side}_pins [list $unit g] }
}
set x_g1 [expr {[dict get $dev(DUMMY_2) x1] + 0.75}]
set x_g2 [expr {[dict get $dev(XMI1_3) x1] + 0.75}]
net [track $ch_cc 0] $g1_pins [list $x_g1]
net [track $ch_cc 1] $g2_pins [list $x_g2]
net [track $ch_cd 0] $g1u_pins [list $x_g1]
net [track $ch_cd 1] $g2u_pins [list $x_g2]
lane $x_g1 [track $ch_cc 0] [track $ch_cd 0]
lane $x_g2 [track $ch_cc 1] [track $ch_cd 1]
net [track $ch_bc 2] $a1_pins
net [track $ch_bc 3] $a2_pins

# dummies: every terminal on vdd through one drop for each column
foreach {low high} {DUMMY_0 DUMMY_2 DUMMY_1 DUMMY_3} {
    set x [expr {[cx $low] - 4.0}]
    set pins {}
    foreach unit [list $low $high] {
        lappend pins [list $unit s $x] [list $unit d $x]
        lassign [tap $unit g] xg yg
        hwire metal4 $yg $x $xg
        lassign [tap $unit b] xb yb
        hwire metal4 $yb $xb $x
        lappend pins [list xy $x $yb]
    }
    net [expr {$y_d + 0.2}] $pins
}

# tails
foreach unit {XMT1_0 XMT2_0 XMT2_1 XMT1_1} {
    set side [string index $unit 3]
    lappend s${side}_pins [list $unit d [expr {[cx $unit] - 10}]]
    lappend st${side}_pins [list $unit s [expr {[cx $unit] + 10}]]
}
net [track $ch_cd 2] $s1_pins
net [track $ch_cd 3] $s2_pins
net [expr {$y_d + 0.2}] {{XMT1_0 b} {XMT2_0 b} {XMT2_1 b} {XMT1_1 b}} [list $lane_l(vdd) $lane_r(vdd)]
net [track $ch_de 0] {{XMT1_0 g} {XMT2_0 g} {XMT2_1 g} {XMT1_1 g}} [list $lane_l(pbias)]
net [track $ch_de 5] $st1_pins [list $lane_l(st1)]
net [track $ch_de 6] $st2_pins [list $lane_r(st2)]

# mirror, its cascodes and the mirror chopper
proc lr {name} { return [list [list $name d [expr {[cx $name] - 0.35}]] [list $name s [expr {[cx $name] + 0.35}]]] }
lassign [lr XMCM1] cm1_d cm1_s
lassign [lr XMCM2] cm2_d cm2_s
lassign [lr XMCM3] cm3_d cm3_s
lassign [lr XMCM4] cm4_d cm4_s
net [expr {$y_e + 0.2}] {{XMPC1 b} {XMP1 b} {XMCM1 b} {XMCM3 b} {XMCM4 b} {XMCM2 b} {XMP2 b} {XMPC2 b}} [list $lane_l(vdd) $lane_r(vdd)]
net [track $ch_de 1] [list [list XMP1 d [expr {[cx XMP1] - 6}]] $cm1_d $cm3_d]
net [track $ch_de 2] [list [list XMP2 d [expr {[cx XMP2] + 6}]] $cm4_d $cm2_d]
net [track $ch_de 3] [list [list XMPC1 s [expr {[cx XMPC1] - 3}]] $cm1_s $cm4_s]
net [track $ch_de 4] [list [list XMPC2 s [expr {[cx XMPC2] + 3}]] $cm2_s $cm3_s]
net [track $ch_de 7] [list [list XMP1 s [expr {[cx XMP1] - 3}]]] [list $lane_l(sr1)]
net [track $ch_de 8] [list [list XMP2 s [expr {[cx XMP2] + 3}]]] [list $lane_r(sr2)]
net [expr {$y_e + 7.3}] {{XMCM1 g} {XMCM2 g}} [list $lane_l(chop)]
net [expr {$y_e + 8.1}] {{XMCM3 g} {XMCM4 g}} [list $lane_l(chop_b)]
net [track $ch_ef 0] [list [list XMPC1 d [expr {[cx XMPC1] + 3}]] {XMP1 g} {XMP2 g}] [list $lane_l(o1)]
net [track $ch_ef 1] [list [list XMPC2 d [expr {[cx XMPC2] - 3}]]] [list $lane_l(v_c)]
net [track $ch_ef 2] {{XMPC1 g} {XMPC2 g}} [list $lane_l(pcas)]

# gain boosters
net [expr {$y_f + 0.2}] {{XMBT1 b}} [list $lane_l(vdd)]
net [expr {$y_f + 0.2}] {{XMBT2 b}} [list $lane_r(vdd)]
net [track $ch_ef 5] [list {XMBT1 d} [list XMB11 b [expr {[cx XMB11] - 3}]] [list XMB11 s [expr {[cx XMB11] - 3}]] \
    [list XMB21 b [expr {[cx XMB21] - 3}]] [list XMB21 s [expr {[cx XMB21] - 3}]]]
net [track $ch_ef 6] [list {XMBT2 d} [list XMB12 b [expr {[cx XMB12] + 3}]] [list XMB12 s [expr {[cx XMB12] + 3}]] \
    [list XMB22 b [expr {[cx XMB22] + 3}]] [list XMB22 s [expr {[cx XMB22] + 3}]]]
net [track $ch_ef 7] {{XMB41 b} {XMB41 s} {XMB31 b} {XMB31 s}} [list $lane_l(vss)]
net [track $ch_ef 7] {{XMB32 b} {XMB32 s} {XMB42 b} {XMB42 s}} [list $lane_r(vss)]
net [expr {$y_f + 7.5}] [list [list XMB21 d [expr {[cx XMB21] + 3}]] {XMB41 d} {XMB41 g} {XMB31 g}]
net [expr {$y_f + 7.5}] [list [list XMB22 d [expr {[cx XMB22] - 3}]] {XMB42 d} {XMB42 g} {XMB32 g}]
net [expr {$y_f + 8.3}] [list [list XMB11 d [expr {[cx XMB11] + 3}]] {XMB31 d}] [list $lane_l(bo1)]
net [expr {$y_f + 8.3}] [list [list XMB12 d [expr {[cx XMB12] - 3}]] {XMB32 d}] [list $lane_r(bo2)]
net [track $ch_fr 0] {{XMBT1 g} {XMBT2 g}} [list $lane_l(pbias)]
net [track $ch_fr 1] {{XMB21 g} {XMB22 g}} [list $lane_l(fref)]
net [track $ch_fr 2] {{XMB11 g}} [list $lane_l(f1)]
net [track $ch_fr 3] {{XMB12 g}} [list $lane_r(f2)]

# top resistors
net [track $ch_fr 6] {{XMBT1 s} {RBT1 b}}
net [track $ch_fr 7] {{XMBT2 s} {RBT2 b}}
net [track $ch_fr 8] {{RT1 b}} [list $lane_l(st1)]
net [track $ch_fr 9] {{RT2 b}} [list $lane_r(st2)]
net [track $ch_fr 10] {{RP1 b}} [list $lane_l(sr1)]
net [track $ch_fr 11] {{RP2 b}} [list $lane_r(sr2)]
net $y_vdd {{RT1 a} {RP1 a} {RBT1 a} {RBT2 a} {RP2 a} {RT2 a}}

# lanes between their tracks
lane $lane_l(chop) [expr {$rail + 1.0}] [expr {$y_e + 7.3}]
lane $lane_l(chop_b) [expr {$rail + 1.0}] [expr {$y_e + 8.1}]
lane $lane_l(pbias) [expr {$rail + 1.0}] [track $ch_fr 0]
lane $lane_l(nsink) [expr {$rail + 1.0}] [track $ch_ab 0]
lane $lane_l(pcas) [expr {$rail + 1.0}] [track $ch_ef 2]
lane $lane_l(fref) [expr {$rail + 1.0}] [track $ch_fr 1]
lane $lane_l(o1) [track $ch_bc 4] [track $ch_ef 0]
lane $lane_l(f1) [track $ch_ab 1] [track $ch_fr 2]
lane $lane_r(f2) [track $ch_ab 2] [track $ch_fr 3]
lane $lane_l(bo1) [track $ch_bc 5] [expr {$y_f + 8.3}]
lane $lane_r(bo2) [track $ch_bc 6] [expr {$y_f + 8.3}]
lane $lane_l(st1) [track $ch_de 5] [track $ch_fr 8]
lane $lane_r(st2) [track $ch_de 6] [track $ch_fr 9]
lane $lane_l(sr1) [track $ch_de 7] [track $ch_fr 10]
lane $lane_r(sr2) [track $ch_de 8] [track $ch_fr 11]

# v_c from C_int, v_f from C_F
lassign $top_ci x_ci y_ci
net $y_ci {} [list $x_ci $lane_l(v_c)]
lane $lane_l(v_c) $y_ci [track $ch_ef 1]
# v_f crosses the left lanes in metal5 midway between C_int and C_F, clear of the tail body track
set y_vf_low [expr {$y_cf - $gap / 2.0}]
lane $lane_l(v_f) $y_vf_low [track $ch_bc 1]
net $y_vf_low {} [list [lindex $top_cf 0] $lane_l(v_f)]

# switches of the switched capacitor
# The pmos is raised so that its drain strap lines up with the nmos source strap.
set sc_rise [expr {[dict get $sc_nmos w] / 4.0 - [dict get $sc_pmos w] / 2.0}]
set sc_ports {}
foreach {cap n p} {XC1 XM2 XM1 XC2 XM4 XM3} {
    set xc [dict get $dev($cap) cx]
    set plate [dict get $dev($cap) y1]
    mos $n nmos $sc_nmos [expr {$xc - 4.5}] $y_sw
    mos $p pmos $sc_pmos [expr {$xc + 0.5}] [expr {$y_sw + $sc_rise}]

    # top plate
    lassign [tap $p d] xd yd
    lassign [pin $n s] xs ys
    hwire metal3 $ys $xs $xd
    set top [toptab $cap up $xd]
    vwire metal4 $xd [lindex $top 1] $yd

    # nmos ring to the bottom plate
    lassign [tap $n b] xb yb
    vwire metal4 $xb [expr {$plate + 0.4}] $yb
    stack $xb [expr {$plate + 0.4}] 4 5
    wire metal5 [expr {$xb - 0.2}] [expr {$plate - 0.1}] [expr {$xb + 0.2}] [expr {$plate + 0.6}]

    # pmos source and ring to vdd
    lassign [tap $p s] xv yv
    lassign [tap $p b r] xb yb
    hwire metal4 $yb $xb $xv
    vwire metal4 $xv $yb [expr {$top_y - 1.0}]
    stack $xv [expr {$top_y - 1.0}] 4 5

    # v_f and the gates
    # The v_f drop keeps 0.58 um from the gate riser, which moves with the gate length.
    lassign [tap $n d [expr {[dict get $dev($n) gx] - 0.58}]] xf yf
    vwire metal4 $xf $yf $y_vf
    stack $xf $y_vf 4 5
    lassign [tap $n g] xg yg
    vwire metal4 $xg $yg $top_y
    lappend sc_ports $xg
    lassign [tap $p g] xg yg
    vwire metal4 $xg $yg $top_y
    lappend sc_ports $xg
}
hwire metal5 $y_vf [expr {[dict get $dev(XM2) cx] - 0.6}] [lindex $top_cf 0] 0.6
vwire metal4 [lindex $top_cf 0] $y_vf_low $y_vf
stack [lindex $top_cf 0] $y_vf 4 5


# ports, in the schematic's order
proc portpin {name layer x1 y1 x2 y2} {
    global port_index
    incr port_index
    wire $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $port_index
}
set port_index 0
lassign $sc_ports p_phi2 p_phi1_b p_phi1 p_phi2_b
portpin vdd metal5 0 [expr {$top_y - $rail}] 2 $top_y
portpin vss metal5 0 0 2 $rail
foreach {name x} [list phi1 $p_phi1 phi1_b $p_phi1_b phi2 $p_phi2 phi2_b $p_phi2_b] {
    portpin $name metal4 [expr {$x - 0.15}] [expr {$top_y - 0.6}] [expr {$x + 0.15}] $top_y
}
foreach name {chop chop_b pbias nsink pcas fref} {
    set x $lane_l($name)
    portpin $name metal4 [expr {$x - 0.15}] [expr {$rail + 0.8}] [expr {$x + 0.15}] [expr {$rail + 1.4}]
}
set x [lindex [pin {*}$chop_in_pin(XMCI1)] 0]
set y [track $ch_bc 0]
portpin v_ref metal5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
portpin v_f metal5 [expr {[lindex $top_cf 0] - 0.3}] [expr {$y_vf - 0.3}] [expr {[lindex $top_cf 0] + 0.3}] [expr {$y_vf + 0.3}]
lassign $top_ci x y
portpin v_c metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]

# save
select top cell
writeall force
file mkdir ../gds
gds write ../gds/hulrc_core.gds
quit -noprompt
