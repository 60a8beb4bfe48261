# hulrc_core: the chopped OTA with C_int and the switched capacitor, drawn on the kit's generators

# sizes (um)
set ci_side 73.3
set cf_side 41.8
set cs_side 22.3
set sc_pmos {w 0.3 l 0.13 nf 1}
set sc_nmos {w 1.5 l 0.2 nf 2}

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

# via stack from metal lo to metal hi, metal5 at most
proc stack {x y lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} {
        wire metal$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        wire via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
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
# The top of the ring has no contact, so the gate can leave upwards in metal1.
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
    place $name [gencell sg13_lv_$type w $w l $l nf $nf guard 1 viagate 0 gtc 0 full_metal 0] $cx $cy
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
            wire via2 [expr {$xc - 0.1}] [expr {$ys - 0.1}] [expr {$xc + 0.1}] [expr {$ys + 0.1}]
        }
        hwire metal3 $ys [expr {$cx - $hx - 1.6}] [expr {$xd + 0.105}]
        hwire metal3 $ys [expr {$xs - 0.105}] [expr {$cx + $hx + 1.6}]
        dict set dev($name) dx [expr {$cx - $hx - 1.4}]
        dict set dev($name) dy $ys
        dict set dev($name) sx [expr {$cx + $hx + 1.4}]
        dict set dev($name) sy $ys
    } else {
        set yd [expr {$cy + $hy / 2.0}]
        set ys [expr {$cy - $hy / 2.0}]
        hwire metal3 $yd [expr {$cx - $hx - 0.105}] [expr {$cx + $hx + 0.105}]
        hwire metal3 $ys [expr {$cx - $hx - 0.105}] [expr {$cx + $hx + 0.105}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xc [expr {$cx - $hx + $k * $pitch}]
            set yv [expr {$k % 2 ? $ys : $yd}]
            wire via2 [expr {$xc - 0.1}] [expr {$yv - 0.1}] [expr {$xc + 0.1}] [expr {$yv + 0.1}]
        }
        dict set dev($name) dy $yd
        dict set dev($name) sy $ys
    }
}

# pin on a device: g, d, s, or b (bottom of the ring), as a metal4 stub end
proc pin {name which {at ""}} {
    global dev
    set d $dev($name)
    set cx [dict get $d cx]
    switch $which {
        g { return [list [dict get $d gx] [dict get $d gy]] }
        b { if {$at eq ""} { set at $cx }
            return [list $at [expr {[dict get $d y0] + 0.2}]] }
    }
    if {[dict get $d nf] == 1} {
        return [list [dict get $d ${which}x] [dict get $d ${which}y]]
    }
    if {$at eq ""} { set at $cx }
    return [list $at [dict get $d ${which}y]]
}

# drop a metal4 stub onto a strap, a gate stack or the ring bottom
proc tap {name which {at ""}} {
    global dev
    lassign [pin $name $which $at] x y
    if {$which eq "b"} {
        set d $dev($name)
        set cx [dict get $d cx]
        set hx [dict get $d hx]
        set yr [expr {[dict get $d cy] - [dict get $d hy] - 0.51}]
        wire metal1 [expr {min($cx - $hx - 0.2, $x - 0.2)}] [expr {$y - 0.2}] [expr {max($cx + $hx + 0.2, $x + 0.2)}] $yr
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

# metal4 path through a list of points, alternating vertical and horizontal on metal4/metal5
proc route {points {w 0.3}} {
    set n [llength $points]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lindex $points $i] xa ya
        lassign [lindex $points [expr {$i + 1}]] xb yb
        if {$xa == $xb} {
            vwire metal4 $xa [expr {min($ya, $yb) - $w/2}] [expr {max($ya, $yb) + $w/2}] $w
        } else {
            hwire metal5 $ya [expr {min($xa, $xb) - $w/2}] [expr {max($xa, $xb) + $w/2}] [expr {max($w, 0.4)}]
            stack $xa $ya 4 5
            stack $xb $yb 4 5
        }
    }
}

# capacitors
set side_ci [expr {$ci_side + 1.2}]
set side_cf [expr {$cf_side + 1.2}]
set side_cs [expr {$cs_side + 1.2}]
set y_ci [expr {$rail + 1.0}]
set y_cf [expr {$y_ci + $side_ci + $gap}]
set y_cs [expr {$y_cf + $side_cf + $gap}]
mim XCI $ci_side 0 $y_ci
mim XC3 $cf_side 0 $y_cf
mim XC1 $cs_side 0 $y_cs
mim XC2 $cs_side [expr {$side_cs + $gap}] $y_cs

# bottom plates joined in metal5 down to the vss rail
wire metal5 0 0 [expr {$side_cs * 2 + $gap}] $rail
wire metal5 0 $rail $side_cs [expr {$y_cs + 1}]
wire metal5 0 $rail $side_cf [expr {$y_cs + 1}]
wire metal5 0 $rail $side_ci [expr {$y_cf + 1}]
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
set top_ci [toptab XCI right]
set top_cf [toptab XC3 right]

# switches of the switched capacitor
# The pmos sits 0.225 um higher, so its drain strap lines up with the nmos source strap.
set y_sw [expr {$y_cs + $side_cs + 4.0}]
set y_vf [expr {$y_sw + 7.0}]
set top_y [expr {$y_sw + 14.0}]
set sc_ports {}
foreach {cap n p} {XC1 XM2 XM1 XC2 XM4 XM3} {
    set xc [dict get $dev($cap) cx]
    set plate [dict get $dev($cap) y1]
    mos $n nmos $sc_nmos [expr {$xc - 4.5}] $y_sw
    mos $p pmos $sc_pmos [expr {$xc + 0.5}] [expr {$y_sw + 0.225}]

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
    tap $p b $xv
    vwire metal4 $xv [expr {$y_sw + 0.225}] [expr {$top_y - 1.0}]
    stack $xv [expr {$top_y - 1.0}] 4 5

    # v_f and the gates
    set cx [dict get $dev($n) cx]
    lassign [tap $n d [expr {$cx - 0.29}]] xf yf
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
vwire metal4 [lindex $top_cf 0] [lindex $top_cf 1] $y_vf
stack [lindex $top_cf 0] $y_vf 4 5

# supply rails
set width [expr {2 * $side_cs + $gap + 4.0}]
wire metal5 0 [expr {$top_y - $rail}] $width $top_y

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
portpin v_f metal5 [expr {[lindex $top_cf 0] - 0.3}] [expr {$y_vf - 0.3}] [expr {[lindex $top_cf 0] + 0.3}] [expr {$y_vf + 0.3}]
lassign $top_ci x y
portpin v_c metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]

# save
select top cell
writeall force
file mkdir ../gds
gds write ../gds/hulrc_core.gds
quit -noprompt
