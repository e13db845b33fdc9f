# Integrator core layout

# Coordinates are in microns, painted on Magic's 5 nm grid
drc off
snap internal
cellname rename (UNNAMED) integrator

proc um {v} { return [expr {round($v * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Draw a straight wire of width w, squared off past its end points
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Stack vias from one routing level to another (0 li, 1 met1 ... 5 met5)
proc via {x y from to} {
    set cut {{} mcon via1 via2 via3 via4}
    set size {{} 0.17 0.26 0.28 0.32 1.18}
    set pad {0.33 0.33 0.40 0.50 0.50 2.00}
    set metal {li m1 m2 m3 m4 m5}
    for {set k [expr {$from + 1}]} {$k <= $to} {incr k} {
        square [lindex $metal [expr {$k - 1}]] $x $y [lindex $pad [expr {$k - 1}]]
        square [lindex $metal $k] $x $y [lindex $pad $k]
        if {$k == 5} { square m4 $x $y 1.6 }
        square [lindex $cut $k] $x $y [lindex $size $k]
    }
}

proc label_port {name layer x y} {
    square $layer $x $y 0.1
    label $name c $layer
    port make
}

# MOSFET, fingers side by side
# Source columns are the even ones and are run out to y = sto in met1; with more than one
# finger the drains are tied by a met2 bar at y = dy. The gate bar (poly, li, met1) sits on
# the top or bottom side, or is left out ("none"); gext stretches its met1 to the left.
proc mos {name kind x y w l nf gate {sto {}} {dy {}} {gext 0}} {
    global pin
    set sd 0.29
    set pitch [expr {$sd + $l}]
    set width [expr {$nf * $l + ($nf + 1) * $sd}]
    if {$kind eq "n"} {
        set diff ndiff; set cont ndiffc; set chan {}
    } else {
        set diff pdiff; set cont pdiffc
        set chan [dict get {p {} plvt pfetlvt phvt pfethvt} $kind]
    }
    rect $diff $x $y [expr {$x + $width}] [expr {$y + $w}]

    # gates
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x + $sd + $i * $pitch}]
        set lo [expr {$y - 0.13}]; set hi [expr {$y + $w + 0.13}]
        if {$gate eq "top"} { set hi [expr {$y + $w + 0.53}] }
        if {$gate eq "bot"} { set lo [expr {$y - 0.53}] }
        rect poly $gx $lo [expr {$gx + $l}] $hi
        if {$chan ne ""} { rect $chan $gx $y [expr {$gx + $l}] [expr {$y + $w}] }
    }
    if {$gate ne "none"} {
        set bx1 [expr {$x + $sd - 0.1}]
        set bx2 [expr {$x + $width - $sd + 0.1}]
        if {$gate eq "top"} { set by [expr {$y + $w + 0.2}] } else { set by [expr {$y - 0.53}] }
        rect poly $bx1 $by $bx2 [expr {$by + 0.33}]
        set cx1 [expr {$bx1 + 0.08}]; set cx2 [expr {$bx2 - 0.08}]
        set cy1 [expr {$by + 0.08}]; set cy2 [expr {$by + 0.25}]
        rect polycont $cx1 $cy1 $cx2 $cy2
        rect li [expr {$cx1 - 0.08}] $cy1 [expr {$cx2 + 0.08}] $cy2
        rect mcon $cx1 $cy1 $cx2 $cy2
        rect m1 [expr {$cx1 - 0.06 - $gext}] [expr {$cy1 - 0.03}] [expr {$cx2 + 0.06}] [expr {$cy2 + 0.03}]
        set pin($name.gy) [expr {($cy1 + $cy2) / 2.0}]
        set pin($name.gx) [expr {$cx1 - $gext}]
    }

    # source and drain columns
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + $i * $pitch}]
        rect $cont [expr {$cx + 0.06}] [expr {$y + 0.06}] [expr {$cx + 0.23}] [expr {$y + $w - 0.06}]
        rect li [expr {$cx + 0.06}] [expr {$y - 0.02}] [expr {$cx + 0.23}] [expr {$y + $w + 0.02}]
        rect mcon [expr {$cx + 0.06}] [expr {$y + 0.06}] [expr {$cx + 0.23}] [expr {$y + $w - 0.06}]
        rect m1 [expr {$cx + 0.015}] $y [expr {$cx + 0.275}] [expr {$y + $w}]
        if {$i % 2 == 0 && $sto ne ""} {
            rect m1 [expr {$cx + 0.015}] [expr {$y + $w / 2.0}] [expr {$cx + 0.275}] $sto
        }
        lappend cols [expr {$cx + 0.145}]
    }
    set pin($name.cols) $cols
    if {$nf > 1} {
        if {$dy eq ""} { set dy [expr {$y + $w / 2.0}] }
        wire m2 0.4 $x $dy [expr {$x + $width}] $dy
        for {set i 1} {$i <= $nf} {incr i 2} {
            square via1 [lindex $cols $i] $dy 0.26
        }
        set pin($name.dy) $dy
    }
}

# Substrate or well tap strip under a supply rail
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
    rect $diff $x1 $y1 $x2 $y2
    set cy1 [expr {$y1 + 0.12}]; set cy2 [expr {$y2 - 0.12}]
    rect $cont [expr {$x1 + 0.2}] $cy1 [expr {$x2 - 0.2}] $cy2
    rect li [expr {$x1 + 0.12}] $cy1 [expr {$x2 - 0.12}] $cy2
    rect mcon [expr {$x1 + 0.2}] $cy1 [expr {$x2 - 0.2}] $cy2
}

# MIM plate with its corner at (x, y), bottom plate on met3
# Magic counts met4 over the plate as met4-to-met3 wiring on top of the device, although
# the plate shields it, so met4 comes down only on small contact pads.
proc mim {x y w l} {
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $w + 0.14}] [expr {$y + $l + 0.14}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
}

# Top-plate contact on (x1, y1, x2, y2), inside the plate by 0.1 or more
proc topcontact {x1 y1 x2 y2} {
    rect mimcc $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
}

# Top-plate drop from the bottom edge of a plate at y, and a bottom-plate tab with its drop
proc topdrop {net x y} {
    topcontact [expr {$x - 0.4}] [expr {$y + 0.1}] [expr {$x + 0.4}] [expr {$y + 0.5}]
    drop $net $x [expr {$y + 0.3}]
}

proc botdrop {net x y} {
    rect m3 [expr {$x - 0.5}] [expr {$y - 1.8}] [expr {$x + 0.5}] [expr {$y - 0.1}]
    via $x [expr {$y - 1.2}] 3 4
    drop $net $x [expr {$y - 1.2}]
}

# Array of unit plates on one bottom sheet
# The units of a row are chained through their top plates, by met4 bridges between
# contacts on their left and right edges. The rows meet on a met4 spine on the left.
# last, if given, is the side of a smaller trim plate in the top row's last place.
proc unitarray {x y cols rows {last 0}} {
    set p 5.85
    set u 4.85
    set right [expr {$x + ($cols - 1) * $p + $u}]
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$right + 0.14}] [expr {$y + ($rows - 1) * $p + $u + 0.14}]
    for {set r 0} {$r < $rows} {incr r} {
        set yr [expr {$y + $r * $p}]
        set yb1 [expr {$yr + 2.025}]
        set yb2 [expr {$yr + 2.825}]
        for {set c 0} {$c < $cols} {incr c} {
            set xc [expr {$x + $c * $p}]
            if {$last > 0 && $r == $rows - 1 && $c == $cols - 1} {
                mim $xc $yr $last $last
                topcontact [expr {$xc + 0.1}] $yb1 [expr {$xc + 0.5}] $yb2
                continue
            }
            mim $xc $yr $u $u
            topcontact [expr {$xc + 0.1}] $yb1 [expr {$xc + 0.5}] $yb2
            topcontact [expr {$xc + 4.35}] $yb1 [expr {$xc + 4.75}] $yb2
            if {$c < $cols - 1} {
                rect m4 [expr {$xc + 4.35}] $yb1 [expr {$xc + $p + 0.5}] $yb2
            }
        }
        rect m4 [expr {$x - 2.5}] $yb1 [expr {$x + 0.5}] $yb2
    }
    rect m4 [expr {$x - 2.5}] [expr {$y - 2.2}] [expr {$x - 1.0}] [expr {$y + ($rows - 1) * $p + 2.825}]
}

# Floorplan
# switch row with its rails at the bottom, then the wiring channel, then one row of blocks
set chip_x 575
set switch_x 334
set switch_pitch 4.6
set track_y0 13.0
set track_pitch 1.2
set block_y 32
set tracks {l1 r1 vr r2 l2 vcm v3 t fb q s n m}

proc track {net} {
    global tracks track_y0 track_pitch
    set k [lsearch -exact $tracks $net]
    if {$k < 0} { error "no channel track for net $net" }
    return [expr {$track_y0 + $k * $track_pitch}]
}

# Move a block drop that falls inside the switch row to the free middle of the nearest
# switch, away from the switch pins' met3 lines.
proc slot {x} {
    global switch_x switch_pitch switches
    set n [expr {[llength $switches] / 6}]
    set end [expr {$switch_x + $n * $switch_pitch}]
    if {$x < $switch_x - 1 || $x > $end + 1} { return $x }
    set k [expr {min($n - 1, max(0, int(floor(($x - $switch_x) / $switch_pitch))))}]
    return [expr {$switch_x + $k * $switch_pitch + 3.0}]
}

# Block pin on met4 at (x, y) down to its track
proc drop {net x y} {
    global reach
    set ty [track $net]
    wire m4 0.5 $x $y $x $ty
    via $x $ty 2 4
    lappend reach($net) $x
}

# Switch pin on met3 at (x, y) up to its track
proc rise {net x y} {
    global reach
    set ty [track $net]
    wire m3 0.4 $x $y $x $ty
    via $x $ty 2 3
    lappend reach($net) $x
}

# Transmission gate with its enable inverter
# Channel devices on the left, inverter on the right, en on a met1 tail at the bottom.
# shift moves the inverter right to make room for a dummy.
proc tgate {name x0 wn wp {shift 0}} {
    global pin
    if {$wn < 0.42 || $wn > 2 || $wp < 0.42 || $wp > 4} {
        error "$name: the switch row holds wn from 0.42 to 2 um and wp from 0.42 to 4 um"
    }
    set xd [expr {$x0 + 0.5}]
    set xi [expr {$x0 + 2.6 + $shift}]
    set s $shift
    mos $name.n n $xd 2.2 $wn 0.15 1 bot
    mos $name.p plvt $xd 5.2 $wp 0.35 1 top
    mos $name.in n $xi 2.2 0.5 0.15 1 none
    mos $name.ip phvt $xi 5.2 1 0.15 1 none

    # inverter gate and its contact between the rows
    set gx [expr {$xi + 0.29}]
    rect poly $gx 2.7 [expr {$gx + 0.15}] 5.2
    rect poly $gx 3.2 [expr {$x0 + $s + 3.7}] 3.75
    rect polycont [expr {$x0 + $s + 3.1}] 3.33 [expr {$x0 + $s + 3.5}] 3.62
    rect li [expr {$x0 + $s + 3.02}] 3.33 [expr {$x0 + $s + 3.58}] 3.62
    rect mcon [expr {$x0 + $s + 3.1}] 3.33 [expr {$x0 + $s + 3.5}] 3.62
    rect m1 [expr {$x0 + $s + 3.04}] 3.27 [expr {$x0 + $s + 3.56}] 3.68

    # a, b straps between the rows
    rect m1 [expr {$x0 + 0.515}] [expr {2.2 + $wn}] [expr {$x0 + 0.775}] 5.2
    rect m1 [expr {$x0 + 0.955}] [expr {2.2 + $wn}] [expr {$x0 + 1.215}] 4.56
    rect m1 [expr {$x0 + 0.955}] 4.3 [expr {$x0 + 1.415}] 4.56
    rect m1 [expr {$x0 + 1.155}] 4.3 [expr {$x0 + 1.415}] 5.2

    # enb from the inverter drains to the channel pfet gate
    set gy $pin($name.p.gy)
    rect m1 [expr {$x0 + $s + 2.615}] 2.7 [expr {$x0 + $s + 2.875}] [expr {$gy + 0.115}]
    rect m1 [expr {$x0 + 0.71}] [expr {$gy - 0.115}] [expr {$x0 + $s + 2.875}] [expr {$gy + 0.115}]

    # inverter sources to the rails
    rect m1 [expr {$x0 + $s + 3.055}] 0.4 [expr {$x0 + $s + 3.315}] 2.2
    rect m1 [expr {$x0 + $s + 3.055}] 6.2 [expr {$x0 + $s + 3.315}] 10.6

    # en from the channel nfet gate to the inverter gate, and its tail for the gate net
    rect m1 [expr {$x0 + 0.71}] 1.65 [expr {$x0 + $s + 2.2}] 2.0
    rect m1 [expr {$x0 + 1.2}] 1.0 [expr {$x0 + 1.6}] 2.0
    set ex [expr {$x0 + $s + 2.0}]
    via $ex 1.825 1 2
    wire m2 0.32 $ex 1.825 $ex 3.475
    wire m2 0.32 $ex 3.475 [expr {$ex + 1.3}] 3.475
    via [expr {$ex + 1.3}] 3.475 1 2

    # a and b onto met3
    via [expr {$x0 + 0.645}] 4.9 1 2
    wire m2 0.4 [expr {$x0 + 0.3}] 4.9 [expr {$x0 + 0.645}] 4.9
    via [expr {$x0 + 0.3}] 4.9 2 3
    # Lower the b via under a short pfet to clear the enb bar above it.
    set by [expr {min(5.7, 5.06 + $wp)}]
    via [expr {$x0 + 1.285}] $by 1 3
    set pin($name.a) [list [expr {$x0 + 0.3}] 4.9]
    set pin($name.b) [list [expr {$x0 + 1.285}] $by]
    set pin($name.en) [list [expr {$x0 + 1.4}] 1.2]
}

# Transmission gate with a dummy beside its b terminal
# The dummy's nfet (gate enb) and pfet (gate en) stand 0.27 um right of the channel
# devices, each with both columns strapped to b. The inverter moves right to make room.
proc tgate_dummy {name x0 wn wp dn dp} {
    global pin
    set shift 0.6
    tgate $name $x0 $wn $wp $shift
    set xn [expr {$x0 + 0.5 + 0.73 + 0.27}]
    set xp [expr {$x0 + 0.5 + 0.93 + 0.27}]
    mos $name.dn n $xn 2.2 $dn 0.15 1 top
    mos $name.dp plvt $xp 5.2 $dp 0.35 1 bot

    # both dummy columns onto b
    rect m1 [expr {$x0 + 0.955}] 2.2 [expr {[lindex $pin($name.dn.cols) 1] + 0.13}] [expr {2.2 + min($dn, 0.3)}]
    rect m1 [expr {$x0 + 1.155}] [expr {5.2 + $dp - min($dp, 0.3)}] [expr {[lindex $pin($name.dp.cols) 1] + 0.13}] [expr {5.2 + $dp}]

    # nfet gate to the enb column, pfet gate in poly to the inverter gate
    set gy $pin($name.dn.gy)
    rect m1 $pin($name.dn.gx) [expr {$gy - 0.115}] [expr {$x0 + $shift + 2.875}] [expr {$gy + 0.115}]
    rect poly [expr {$xp + 0.74}] [expr {$pin($name.dp.gy) - 0.165}] [expr {$x0 + $shift + 3.04}] [expr {$pin($name.dp.gy) + 0.165}]
}

# Switches, as in the integrator netlist: instance, a, b, gate, wn, wp
# Their order is the left-to-right order in the row, which sits under the C1 and C1+dC array
# with the two groups' switches at mirrored ends. A gate net that two switches share is
# joined on met2 below the row.
set switches {
    xr1s   r1  s   g_r1s   1   2
    xr1vcm r1  vcm g_r1vcm 1   2
    xl1vr  l1  vr  g_l1vr  1   2
    xl1vss l1  vss g_l1vss 1   2
    xtv3   t   v3  g_tvcm  1   2
    xv3vcm v3  vcm g_svcm  2   4
    xsvcm  s   vcm g_svcm  2   4
    xtn    t   n   g_tn    1.3  1
    xsq    s   q   g_sq    2   4
    xrst   q   fb  g_rst   2   4
    xl2vss l2  vss g_l2vss 1   2
    xl2vr  l2  vr  g_l2vr  1   2
    xr2vcm r2  vcm g_r2vcm 1   2
    xr2s   r2  s   g_r2s   1   2
}

# Switches with a dummy on their b side: instance, dummy nfet and pfet widths
set dummies {
    xtn    0.42 0.5
}
foreach {inst dn dp} $dummies { set dummy($inst) [list $dn $dp] }

# Switch at x0 with its a and b pins brought out
proc switch_cell {inst a b gate wn wp x0} {
    global pin dummy gates
    if {[info exists dummy($inst)]} {
        tgate_dummy $inst $x0 $wn $wp {*}$dummy($inst)
    } else {
        tgate $inst $x0 $wn $wp
    }
    foreach side {a b} {
        lassign $pin($inst.$side) px py
        set net [set $side]
        if {$net eq "vss"} {
            wire m3 0.4 $px $py $px 0.4
            via $px 0.4 1 3
        } else {
            rise $net $px $py
        }
    }
    lappend gates($gate) $inst
}

# Taps and n-well under switches from x1 to x2
proc switch_wells {x1 x2} {
    tap p [expr {$x1 - 0.6}] 0.1 [expr {$x2 + 0.2}] 0.7
    tap n [expr {$x1 - 0.6}] 10.3 [expr {$x2 + 0.2}] 10.9
    rect nwell [expr {$x1 - 1.0}] 4.8 [expr {$x2 + 0.6}] 11.3
}

# Rails across the core
rect m1 0 0 $chip_x 0.8
rect m1 0 10.2 $chip_x 11.0

# Switch row
set switch_end [expr {$switch_x + [llength $switches] / 6 * $switch_pitch}]
switch_wells $switch_x $switch_end
set i 0
foreach {inst a b gate wn wp} $switches {
    switch_cell $inst $a $b $gate $wn $wp [expr {$switch_x + $i * $switch_pitch}]
    incr i
}

# v3 reservoir, ten plates on a vss sheet, chained like the unit arrays
set x0 4
set y0 $block_y
rect m3 [expr {$x0 - 0.14}] [expr {$y0 - 0.14}] [expr {$x0 + 4 * 26.85 + 24.99}] [expr {$y0 + 41.85 + 39.99}]
for {set r 0} {$r < 2} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        set px [expr {$x0 + $c * 26.85}]
        set py [expr {$y0 + $r * 41.85}]
        mim $px $py 24.85 39.85
        topcontact [expr {$px + 0.1}] [expr {$py + 19.5}] [expr {$px + 0.5}] [expr {$py + 20.3}]
        topcontact [expr {$px + 24.35}] [expr {$py + 19.5}] [expr {$px + 24.75}] [expr {$py + 20.3}]
        if {$c < 4} { rect m4 [expr {$px + 24.35}] [expr {$py + 19.5}] [expr {$px + 27.35}] [expr {$py + 20.3}] }
    }
}
topcontact [expr {$x0 + 11.6}] [expr {$y0 + 39.35}] [expr {$x0 + 12.4}] [expr {$y0 + 39.75}]
topcontact [expr {$x0 + 11.6}] [expr {$y0 + 41.95}] [expr {$x0 + 12.4}] [expr {$y0 + 42.35}]
rect m4 [expr {$x0 + 11.6}] [expr {$y0 + 39.35}] [expr {$x0 + 12.4}] [expr {$y0 + 42.35}]
topdrop v3 [expr {$x0 + 12}] $y0
wire m3 1.0 [expr {$x0 + 20}] $y0 [expr {$x0 + 20}] 0.4
via [expr {$x0 + 20}] 0.4 1 3

# C3, output sample
mim 142 $block_y 22.21 22.21
topdrop t 145 $block_y
botdrop fb 158 $block_y

# OTA with its Miller capacitor on the right
proc ota {ox oy} {
    global pin

    # rails, taps and n-well
    rect m1 [expr {$ox - 3}] $oy [expr {$ox + 63.5}] [expr {$oy + 0.8}]
    rect m1 [expr {$ox - 3}] [expr {$oy + 21.3}] [expr {$ox + 63.5}] [expr {$oy + 22.1}]
    tap p $ox [expr {$oy + 0.1}] [expr {$ox + 62.5}] [expr {$oy + 0.7}]
    tap n [expr {$ox + 0.5}] [expr {$oy + 21.4}] [expr {$ox + 62.2}] [expr {$oy + 22.0}]
    rect nwell $ox [expr {$oy + 13.2}] [expr {$ox + 62.7}] [expr {$oy + 22.4}]

    # nmos row: gates on top, sources down to vss
    set yn [expr {$oy + 2.0}]
    set vss [expr {$oy + 0.4}]
    mos pdin n [expr {$ox + 1.5}] $yn 0.5 0.15 1 top $vss {} 1.0
    mos pdx n [expr {$ox + 5}] $yn 1 0.15 1 top $vss {} 1.6
    mos mx n [expr {$ox + 20}] $yn 4 2 4 top $vss [expr {$oy + 4.0}]
    mos md n [expr {$ox + 36}] $yn 4 2 4 top $vss [expr {$oy + 4.0}]
    mos drv n [expr {$ox + 52}] $yn 3 0.8 8 top $vss [expr {$oy + 3.5}]

    # pmos row: gates below, sources up to vdd (the pair's to the tail bar)
    set yp [expr {$oy + 14.0}]
    set vdd [expr {$oy + 21.7}]
    mos pdi phvt [expr {$ox + 1.5}] $yp 1 0.15 1 bot $vdd {} 1.0
    mos pdb phvt [expr {$ox + 5}] $yp 1 0.15 1 bot $vdd {} 2.46
    mos bias p [expr {$ox + 8.5}] $yp 2 1 2 bot $vdd [expr {$oy + 15.0}]
    mos tail p [expr {$ox + 13}] $yp 3 1 4 bot $vdd [expr {$oy + 16.6}]
    mos inp plvt [expr {$ox + 20}] $yp 6 1.4 8 bot [expr {$oy + 20.8}] [expr {$oy + 15.5}]
    mos inn plvt [expr {$ox + 36}] $yp 6 1.4 8 bot [expr {$oy + 20.8}] [expr {$oy + 15.5}]
    mos src p [expr {$ox + 51.5}] $yp 3 1 8 bot $vdd [expr {$oy + 15.5}]
    rect m1 [expr {$ox + 20}] [expr {$oy + 20.5}] [expr {$ox + 49.81}] [expr {$oy + 20.8}]

    # tail: the tail drain bar runs on to the pair's first source
    rect m2 [expr {$ox + 18.4}] [expr {$oy + 16.4}] [expr {$ox + 20.4}] [expr {$oy + 16.8}]
    square via1 [lindex $pin(inp.cols) 0] [expr {$oy + 16.6}] 0.26

    # inner nets: met2 lines between the rows, met3 risers from the pins
    set line [dict create x 7.6 d 8.6 pdb 9.6 pd 10.6 ibp 11.6]
    set gn [expr {$pin(mx.gy) - $oy}]
    set gd [expr {$pin(drv.gy) - $oy}]
    set gp [expr {$pin(inp.gy) - $oy}]
    # net, x, pin y, lowest level at the pin (1 met1 strip or gate bar, 2 met2 drain bar)
    set risers [list \
        pdb 2.085 14.5 1   pdb 2.085 2.25 1   pdb 3.0 $gp 1 \
        pd 0.9 $gp 1   pd 0.9 [expr {$pin(pdin.gy) - $oy}] 1   pd 3.85 [expr {$pin(pdx.gy) - $oy}] 1 \
        x 5.585 2.5 1   x 21.3 4.0 2   x 21.3 15.5 2   x 52.8 $gd 1 \
        d 22.2 $gn 1   d 37.3 4.0 2   d 38.2 $gn 1   d 37.3 15.5 2 \
        ibp 5.585 14.5 1   ibp 9.2 $gp 1   ibp 10.4 15.0 2   ibp 13.8 $gp 1   ibp 52.3 $gp 1]
    foreach {net x y level} $risers {
        set ly [dict get $line $net]
        via [expr {$ox + $x}] [expr {$oy + $y}] $level 3
        wire m3 0.4 [expr {$ox + $x}] [expr {$oy + $y}] [expr {$ox + $x}] [expr {$oy + $ly}]
        via [expr {$ox + $x}] [expr {$oy + $ly}] 2 3
        lappend span($net) $x
    }
    lappend span(x) 64.5
    foreach net [dict keys $line] {
        set ly [expr {$oy + [dict get $line $net]}]
        wire m2 0.4 [expr {$ox + [tcl::mathfunc::min {*}$span($net)]}] $ly \
            [expr {$ox + [tcl::mathfunc::max {*}$span($net)]}] $ly
    }
    label_port ibp m2 [expr {$ox + 7}] [expr {$oy + 11.6}]
    label_port pd m2 [expr {$ox + 2}] [expr {$oy + 10.6}]

    # out: both drain bars and the Miller capacitor's bottom plate
    via [expr {$ox + 60.7}] [expr {$oy + 3.5}] 2 3
    via [expr {$ox + 60.7}] [expr {$oy + 15.5}] 2 3
    wire m3 0.4 [expr {$ox + 60.7}] [expr {$oy + 3.5}] [expr {$ox + 60.7}] [expr {$oy + 15.5}]
    wire m3 0.4 [expr {$ox + 60.7}] [expr {$oy + 3.5}] [expr {$ox + 68.0}] [expr {$oy + 3.5}]
    label_port out m3 [expr {$ox + 60.7}] [expr {$oy + 9}]

    # zero resistor, x at the bottom, z at the top
    set rx [expr {$ox + 64.5}]
    set ry [expr {$oy + 12.1}]
    rect ppolyres [expr {$rx - 0.345}] [expr {$ry - 3.42}] [expr {$rx + 0.345}] [expr {$ry + 3.42}]
    foreach s {-1 1} {
        set y1 [expr {$ry + $s * 3.42}]; set y2 [expr {$ry + $s * 5.58}]
        rect xpolycontact [expr {$rx - 0.345}] $y1 [expr {$rx + 0.345}] $y2
        set y1 [expr {$ry + $s * 3.505}]; set y2 [expr {$ry + $s * 5.49}]
        rect mcon [expr {$rx - 0.265}] $y1 [expr {$rx + 0.265}] $y2
        set y1 [expr {$ry + $s * 3.445}]; set y2 [expr {$ry + $s * 5.55}]
        rect m1 [expr {$rx - 0.295}] $y1 [expr {$rx + 0.295}] $y2
    }
    via $rx [expr {$oy + 7.6}] 1 2
    via $rx [expr {$oy + 16.6}] 1 4
    wire m4 0.5 $rx [expr {$oy + 16.6}] [expr {$ox + 67.8}] [expr {$oy + 16.6}]

    # Miller capacitor, z on top
    mim [expr {$ox + 67.5}] [expr {$oy + 2}] 27.24 27.24
    topcontact [expr {$ox + 67.6}] [expr {$oy + 16.2}] [expr {$ox + 68.0}] [expr {$oy + 17.0}]

    # supplies down to the core rails
    wire m3 1.0 [expr {$ox - 2.5}] 0.4 [expr {$ox - 2.5}] [expr {$oy + 0.4}]
    via [expr {$ox - 2.5}] 0.4 1 3
    via [expr {$ox - 2.5}] [expr {$oy + 0.4}] 1 3
    wire m3 1.0 [expr {$ox - 1.2}] 10.6 [expr {$ox - 1.2}] [expr {$oy + 21.7}]
    via [expr {$ox - 1.2}] 10.6 1 3
    via [expr {$ox - 1.2}] [expr {$oy + 21.7}] 1 3

    # inputs to the channel
    via [expr {$ox + 30.0}] $pin(inp.gy) 1 4
    drop vcm [expr {$ox + 30.0}] $pin(inp.gy)
    via [expr {$ox + 46.0}] $pin(inn.gy) 1 4
    drop n [expr {$ox + 46.0}] $pin(inn.gy)
}
ota 172 $block_y

# C4, offset store, n on top and s below
mim 279 $block_y 31.47 31.47
topdrop n [slot 285] $block_y
botdrop s [slot 307] $block_y

# CM, m on top and fb below
# The CM switch stands on its own under the m pin, left of the row. In the row it would
# move one C1 group's switches against their drops and unbalance the pair. Keep CM this far
# from the array because its fb plate couples to the r1 bus.
set cm_x 312.5
mim $cm_x $block_y 9.85 9.85
topdrop m [slot [expr {$cm_x + 4}]] $block_y
botdrop fb [slot [expr {$cm_x + 9}]] $block_y
set x0 [expr {$cm_x + 3.7}]
switch_wells $x0 [expr {$x0 + $switch_pitch}]
switch_cell xsm m s g_cm 0.42 0.42 $x0

# Join and label the switch gates
foreach gate [array names gates] {
    set xs {}
    foreach inst $gates($gate) {
        lassign $pin($inst.en) px py
        via $px $py 1 2
        lappend xs $px
    }
    if {[llength $xs] > 1} {
        wire m2 0.32 [tcl::mathfunc::min {*}$xs] 1.2 [tcl::mathfunc::max {*}$xs] 1.2
    }
    lassign $pin([lindex $gates($gate) 0].en) px py
    label_port $gate m1 $px [expr {$py + 0.55}]
}

# C1 and C1+dC in common centroid, a ring of dummies around them
# A is C1 (r1 top, l1 bottom), B is C1+dC (r2, l2). The pattern is symmetric about its
# centre unit, so both centroids fall there. An A unit reaches down into the gap below its
# row, with a met3 tab to the l1 line (met2) and a top contact to the r1 line (met4); a B
# unit is the same turned by 180 degrees, up to the l2 and r2 lines above its row.
set centroid {
    {A B A B A B A}
    {B A B B B A B}
    {A B A B A B A}
}
proc ccarray {ox oy pattern} {
    set px 6.85
    set py 8.85
    set u 4.85
    set right [expr {8 * $px + $u}]
    set top [expr {4 * $py + $u}]

    # dummy ring, plates shorted and tied to vss along the outer edge
    foreach {x1 y1 x2 y2} [list -1.14 -1.14 [expr {$right + 1.14}] -0.14 \
                               -1.14 [expr {$top + 0.14}] [expr {$right + 1.14}] [expr {$top + 1.14}] \
                               -1.14 -1.14 -0.14 [expr {$top + 1.14}] \
                               [expr {$right + 0.14}] -1.14 [expr {$right + 1.14}] [expr {$top + 1.14}]] {
        rect m3 [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
    }
    for {set c 0} {$c <= 8} {incr c} {
        set x [expr {$ox + $c * $px}]
        set xc [expr {$x + $u / 2}]
        mim $x $oy $u $u
        topcontact [expr {$xc - 0.4}] [expr {$oy + 0.1}] [expr {$xc + 0.4}] [expr {$oy + 0.5}]
        rect m4 [expr {$xc - 0.4}] [expr {$oy - 0.89}] [expr {$xc + 0.4}] [expr {$oy + 0.5}]
        via $xc [expr {$oy - 0.64}] 3 4
        set y [expr {$oy + 4 * $py}]
        mim $x $y $u $u
        topcontact [expr {$xc - 0.4}] [expr {$y + $u - 0.5}] [expr {$xc + 0.4}] [expr {$y + $u - 0.1}]
        rect m4 [expr {$xc - 0.4}] [expr {$y + $u - 0.5}] [expr {$xc + 0.4}] [expr {$y + $u + 0.89}]
        via $xc [expr {$y + $u + 0.64}] 3 4
    }
    for {set r 1} {$r <= 3} {incr r} {
        set y [expr {$oy + $r * $py}]
        set yc [expr {$y + $u / 2}]
        mim $ox $y $u $u
        topcontact [expr {$ox + 0.1}] [expr {$yc - 0.4}] [expr {$ox + 0.5}] [expr {$yc + 0.4}]
        rect m4 [expr {$ox - 0.89}] [expr {$yc - 0.4}] [expr {$ox + 0.5}] [expr {$yc + 0.4}]
        via [expr {$ox - 0.64}] $yc 3 4
        set x [expr {$ox + 8 * $px}]
        mim $x $y $u $u
        topcontact [expr {$x + $u - 0.5}] [expr {$yc - 0.4}] [expr {$x + $u - 0.1}] [expr {$yc + 0.4}]
        rect m4 [expr {$x + $u - 0.5}] [expr {$yc - 0.4}] [expr {$x + $u + 0.89}] [expr {$yc + 0.4}]
        via [expr {$x + $u + 0.64}] $yc 3 4
    }
    set x [slot [expr {$ox + 20}]]
    wire m3 1.0 [expr {$ox + 20}] [expr {$oy - 0.64}] $x [expr {$oy - 0.64}]
    wire m3 1.0 $x [expr {$oy - 0.64}] $x 0.4
    via $x 0.4 1 3

    # active units
    for {set r 1} {$r <= 3} {incr r} {
        set y [expr {$oy + $r * $py}]
        set cs(A) {}; set cs(B) {}
        set c 1
        foreach g [lindex $pattern [expr {$r - 1}]] {
            set x [expr {$ox + $c * $px}]
            mim $x $y $u $u
            if {$g eq "A"} {
                rect m3 [expr {$x + 1.5}] [expr {$y - 1.0}] [expr {$x + 3.35}] $y
                square via2 [expr {$x + 2.425}] [expr {$y - 0.6}] 0.28
                topcontact [expr {$x + 0.4}] [expr {$y + 0.1}] [expr {$x + 1.2}] [expr {$y + 0.5}]
                rect m4 [expr {$x + 0.4}] [expr {$y - 1.8}] [expr {$x + 1.2}] [expr {$y + 0.5}]
            } else {
                rect m3 [expr {$x + 1.5}] [expr {$y + $u}] [expr {$x + 3.35}] [expr {$y + $u + 1.0}]
                square via2 [expr {$x + 2.425}] [expr {$y + $u + 0.6}] 0.28
                topcontact [expr {$x + 3.65}] [expr {$y + 4.35}] [expr {$x + 4.45}] [expr {$y + 4.75}]
                rect m4 [expr {$x + 3.65}] [expr {$y + 4.35}] [expr {$x + 4.45}] [expr {$y + $u + 1.8}]
            }
            lappend cs($g) $x
            incr c
        }
        set xa [tcl::mathfunc::max {*}$cs(A)]
        set xb [tcl::mathfunc::min {*}$cs(B)]
        rect m2 [expr {$ox - 4.0}] [expr {$y - 0.9}] [expr {$xa + 2.725}] [expr {$y - 0.3}]
        rect m4 [expr {$ox - 6.0}] [expr {$y - 1.8}] [expr {$xa + 1.2}] [expr {$y - 1.3}]
        rect m2 [expr {$xb + 2.125}] [expr {$y + $u + 0.3}] [expr {$ox + $right + 4.0}] [expr {$y + $u + 0.9}]
        rect m4 [expr {$xb + 3.65}] [expr {$y + $u + 1.3}] [expr {$ox + $right + 6.0}] [expr {$y + $u + 1.8}]
    }

    # buses at the sides, down to the channel
    set y3 [expr {$oy + 3 * $py}]
    rect m2 [expr {$ox - 4.0}] [expr {$oy - 3.5}] [expr {$ox - 3.4}] [expr {$y3 - 0.3}]
    rect m4 [expr {$ox - 6.0}] [expr {$oy - 3.0}] [expr {$ox - 5.5}] [expr {$y3 - 1.3}]
    rect m2 [expr {$ox + $right + 3.4}] [expr {$oy - 3.5}] [expr {$ox + $right + 4.0}] [expr {$y3 + $u + 0.9}]
    rect m4 [expr {$ox + $right + 5.5}] [expr {$oy - 3.0}] [expr {$ox + $right + 6.0}] [expr {$y3 + $u + 1.8}]
    drop r1 [expr {$ox - 5.75}] [expr {$oy - 3.0}]
    via [expr {$ox - 3.7}] [expr {$oy - 3.0}] 2 4
    drop l1 [expr {$ox - 3.7}] [expr {$oy - 3.0}]
    drop r2 [expr {$ox + $right + 5.75}] [expr {$oy - 3.0}]
    via [expr {$ox + $right + 3.7}] [expr {$oy - 3.0}] 2 4
    drop l2 [expr {$ox + $right + 3.7}] [expr {$oy - 3.0}]
}
ccarray 336 [expr {$block_y + 4}] $centroid

# C2, 128 units, q on top and fb below
unitarray 410 $block_y 16 8
drop q 408.25 [expr {$block_y - 1.8}]
botdrop fb 413.5 $block_y

# Cs, 39 units and a 3.75 um trim plate between csb (top) and csa (bottom). The
# array's wiring adds 19.6 fF across Cs, which the trim plate gives back.
unitarray 510 $block_y 10 4 3.75
label_port csa m3 512.5 [expr {$block_y - 0.07}]
label_port csb m4 508.25 [expr {$block_y + 1}]

# Channel tracks, each as long as its drops
foreach net $tracks {
    set xs $reach($net)
    set ty [track $net]
    wire m2 0.4 [tcl::mathfunc::min {*}$xs] $ty [tcl::mathfunc::max {*}$xs] $ty
}
# Label the ports on their tracks, clear of the via stacks
foreach net {s fb vcm vr} {
    set x [expr {[tcl::mathfunc::min {*}$reach($net)] + 1.0}]
    while {[lsearch -exact [lmap r $reach($net) {expr {abs($r - $x) < 0.6}}] 1] >= 0} {
        set x [expr {$x + 0.6}]
    }
    label_port $net m2 $x [track $net]
}
label_port vdd m1 1 10.6
label_port vss m1 1 0.4

# Write the views
select top cell
file mkdir build/layout
cd build/layout
save integrator
gds write integrator
cd ../..
puts "integrator: wrote build/layout/integrator.gds"
quit -noprompt
