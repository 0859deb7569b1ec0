# dl_line layout
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dl_line.tcl
# Writes build/layout/{tap_buf,tap_split,dl_stage,dl_line}.mag and build/layout/dl_line.gds.

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "dl_line.tcl: PDK_ROOT is not set"
    quit -noprompt
}
# a fresh folder: a cell left from an earlier build would be loaded and drawn over
set out build/layout
file delete -force $out
file mkdir $out
addpath $out
box 0 0 0 0

# ---- drawing primitives, in um
proc u {v} { return [format %.3fum $v] }
set ox 0
set oy 0
proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 + $::ox}]
    set x2 [expr {$x2 + $::ox}]
    set y1 [expr {$y1 + $::oy}]
    set y2 [expr {$y2 + $::oy}]
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
# a wire of width w along x or y between two points
proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }
# a via of layer n (1..4 between metal n and n+1) at a point, with 0.05 um of metal all round
proc via {n x y {pad 0.3}} {
    set m1 metal$n
    set m2 metal[expr {$n + 1}]
    set h [expr {$pad / 2.0}]
    rect $m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $m2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# TopVia1 between Metal5 and TopMetal1, with TopMetal1 at its least width
proc topvia {x y} {
    rect metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
# a stack of vias from metal a up to metal b; the metals between get pads of their least area
proc stack {a b x y} {
    for {set n $a} {$n < $b} {incr n} { via $n $x $y [expr {$n + 1 < $b ? 0.4 : 0.3}] }
}
proc place {cellname orient x y inst} {
    box [u [expr {$x + $::ox}]] [u [expr {$y + $::oy}]] [u [expr {$x + $::ox}]] [u [expr {$y + $::oy}]]
    getcell $cellname $orient child 0 0
    identify $inst
}
proc pin {name layer x y} {
    set x [expr {$x + $::ox}]
    set y [expr {$y + $::oy}]
    box [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}

# a kit device placed by the centre of its channel: the generator's origin sits off that centre
# where the device has a gate contact on one side only
proc mos {type inst cx cy w l nf args} {
    set name [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf viagate 0 {*}$args]
    load $name -silent
    select top cell
    select area $type
    set g [select bbox]
    set dy [expr {-([lindex $g 1] + [lindex $g 3]) / 2.0}]
    load $::cell -silent
    set cx [expr {$cx + $::ox}]
    set cy [expr {$cy + $::oy}]
    box [u $cx] [u [expr {$cy + $dy}]] [u $cx] [u [expr {$cy + $dy}]]
    getcell $name child 0 0
    identify $inst
}

# substrate and well ties along a rail
proc tie {diff cont x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    for {set x [expr {$x1 + 0.07}]} {$x + 0.16 <= $x2 - 0.07 + 1e-9} {set x [expr {$x + 0.36}]} {
        rect $cont $x [expr {$y - 0.08}] [expr {$x + 0.16}] [expr {$y + 0.08}]
    }
}
proc ptap {x1 x2 y} { tie psd psc $x1 $x2 $y }
proc ntap {x1 x2 y} { tie nsd nsc $x1 $x2 $y }

proc newcell {name} {
    set ::cell $name
    load $name -silent
    box 0 0 0 0
}
proc finish {name} {
    select top cell
    set here [pwd]
    cd $::out
    save $name
    cd $here
}
# the kit's generated devices go beside the cells
proc write_devices {} {
    set devices [lsearch -all -inline -regexp [cellname list allcells] {^(sg13_|cap_)}]
    foreach c $devices { cellname filepath $c $::out }
    writeall force {*}$devices
}

# ---- tap_buf: 4.5 x 6 um, VSS rail at the bottom, VDD at the top
# every nmos ends at ntop and every pmos starts at pbot, so the gate contacts of every column face
# each other across one gap, whose middle carries the wires from column to column
set ntop 2.0
set pbot 3.3
# an inverter column: nmos at the bottom, pmos at the top, their gate contacts facing. One finger
# drains on the stripe at side (+1 right, -1 left), the way the signal goes; two fingers drain on
# the middle stripe and take their input on the other side.
# Returns the drain's x, the gap's middle y and the x of the gate's Metal1 riser.
proc inverter {pre x wn wp nf side} {
    set yn [expr {$::ntop - $wn / 2.0}]
    set yp [expr {$::pbot + $wp / 2.0}]
    if {$nf == 1} {
        set d [expr {$x + $side * 0.255}]
        set sources [list [expr {$x - $side * 0.255}]]
        set gates [list $x]
        set gx $x
        # the generator's drain is its left stripe: a via only where Metal2 lands
        set vias [expr {$side > 0 ? {viasrc 100 viadrn 0} : {viasrc 0 viadrn 100}}]
    } else {
        set d $x
        set sources [list [expr {$x - 0.51}] [expr {$x + 0.51}]]
        set gates [list [expr {$x - 0.255}] [expr {$x + 0.255}]]
        set gx [expr {$x - $side * 0.5}]
        set vias {viasrc 100 viadrn 0}
    }
    mos nmos ${pre}N $x $yn $wn 0.13 $nf topc 1 botc 0 {*}$vias
    mos pmos ${pre}P $x $yp $wp 0.13 $nf topc 0 botc 1 {*}$vias
    set gn [expr {$yn + $wn / 2.0 + 0.22}]
    set gp [expr {$yp - $wp / 2.0 - 0.22}]

    # gate: a bar over each row's contacts, a Metal1 riser between them
    set g1 [expr {min([lindex $gates 0] - 0.13, $gx - 0.08)}]
    set g2 [expr {max([lindex $gates end] + 0.13, $gx + 0.08)}]
    hwire metal1 $g1 $g2 $gn 0.16
    hwire metal1 $g1 $g2 $gp 0.16
    vwire metal1 $gx $gn $gp 0.16

    # drain: Metal2 from stripe to stripe; small stripes get Metal1 away from the gate contacts
    vwire metal2 $d [expr {$yn - $wn / 2.0 + 0.1}] [expr {$yp + $wp / 2.0 - 0.1}] 0.2
    if {$wn < 0.8} {
        rect metal1 [expr {$d - 0.13}] [expr {$yn - $wn / 2.0 - 0.15}] [expr {$d + 0.13}] [expr {$yn + $wn / 2.0 - 0.07}]
    }
    if {$wp < 0.8} {
        rect metal1 [expr {$d - 0.13}] [expr {$yp - $wp / 2.0 + 0.07}] [expr {$d + 0.13}] [expr {$yp + $wp / 2.0 + 0.15}]
    }

    # sources to the rails
    foreach s $sources {
        vwire metal1 $s 0.2 [expr {$yn + $wn / 2.0 - 0.07}] 0.26
        vwire metal1 $s [expr {$yp - $wp / 2.0 + 0.07}] 5.8 0.26
    }
    return [list $d [expr {($gn + $gp) / 2.0}] $gx]
}

proc rails {w} {
    rect nwell -0.31 2.45 [expr {$w + 0.31}] 6.31
    hwire metal1 0 $w 0.2 0.4
    hwire metal1 0 $w 5.8 0.4
    ptap 0.2 [expr {$w - 0.2}] 0.2
    ntap 0.2 [expr {$w - 0.2}] 5.8
}

# a two-inverter buffer; its output stage in two fingers of wn and wp
proc buffer {name wn wp} {
    newcell $name
    rails 4.5
    set m [inverter 1 1.2 0.3 0.6 1 1]
    set o [inverter 2 3.2 $wn $wp 2 1]
    # M: inverter 1's drain to inverter 2's gate riser
    hwire metal2 [lindex $m 0] [lindex $o 2] [lindex $m 1] 0.3
    via 1 [lindex $o 2] [lindex $m 1]
    # IN's landing for the node above, clear of inverter 1's source straps
    hwire metal1 0.3 [lindex $m 2] [lindex $m 1] 0.3
    pin IN metal1 0.45 [lindex $m 1]
    pin OUT metal2 [lindex $o 0] [expr {[lindex $m 1] + 0.6}]
    pin VDD metal1 2.25 5.8
    pin VSS metal1 2.25 0.2
    finish $name
}
buffer tap_buf 0.6 1.2
# the stage's dummy tap loads: tap_buf's input, a larger output stage (3.2/1.6 um) that balances
# the two phases, its output open
buffer dl_dummy 0.8 1.6

# ---- tap_split: OUT through two inverters, OUTB through an always-on pass gate and one
# inverter; from the left: inverter 4, the pass gate, inverter 1, inverter 2
proc passgate {x} {
    set yn [expr {$::ntop - 0.3}]
    set yp [expr {$::pbot + 0.6}]
    mos nmos P3N $x $yn 0.6 0.13 1 topc 1 botc 0
    mos pmos P3P $x $yp 1.2 0.13 1 topc 0 botc 1
    set gn [expr {$yn + 0.3 + 0.22}]
    set gp [expr {$yp - 0.6 - 0.22}]
    # B on the left stripes, IN on the right, both in Metal2 through the gap
    foreach d {-0.255 0.255} {
        vwire metal2 [expr {$x + $d}] [expr {$yn - 0.2}] [expr {$yp + 0.5}] 0.2
        rect metal1 [expr {$x + $d - 0.13}] [expr {$yn - 0.45}] [expr {$x + $d + 0.13}] [expr {$yn + 0.23}]
        rect metal1 [expr {$x + $d - 0.13}] [expr {$yp - 0.53}] [expr {$x + $d + 0.13}] [expr {$yp + 0.75}]
    }
    # gates: the nmos to VDD on the right, the pmos to VSS on the left, in Metal2
    # (the ties' vias sit back from the gap, whose middle carries IN and B)
    hwire metal1 [expr {$x - 0.13}] [expr {$x + 0.88}] $gn 0.16
    via 1 [expr {$x + 0.8}] [expr {$gn - 0.07}]
    vwire metal2 [expr {$x + 0.8}] $gn 5.8 0.2
    via 1 [expr {$x + 0.8}] 5.8
    hwire metal1 [expr {$x - 0.88}] [expr {$x + 0.13}] $gp 0.16
    via 1 [expr {$x - 0.8}] [expr {$gp + 0.07}]
    vwire metal2 [expr {$x - 0.8}] 0.2 $gp 0.2
    via 1 [expr {$x - 0.8}] 0.2
    return [list [expr {$x - 0.255}] [expr {$x + 0.255}] [expr {($gn + $gp) / 2.0}]]
}

newcell tap_split
rails 7.5
set o4 [inverter 4 1.0 1.0 2.0 2 -1]
set pg [passgate 2.8]
set o1 [inverter 1 4.6 0.95 2.0 1 1]
set o2 [inverter 2 6.4 1.0 2.0 2 1]
set mid [lindex $pg 2]
# IN: the pass gate's right stripes and inverter 1's gate
via 1 [lindex $pg 1] $mid
hwire metal1 [lindex $pg 1] [lindex $o1 2] $mid 0.3
# B: the pass gate's left stripes to inverter 4's gate
via 1 [lindex $pg 0] $mid
hwire metal1 [lindex $o4 2] [lindex $pg 0] $mid 0.3
# A: inverter 1's drain to inverter 2's gate
hwire metal2 [lindex $o1 0] [lindex $o2 2] [lindex $o1 1] 0.3
via 1 [lindex $o2 2] [lindex $o1 1]
pin IN metal1 [lindex $o1 2] $mid
pin OUT metal2 [lindex $o2 0] [expr {[lindex $o2 1] + 0.6}]
pin OUTB metal2 [lindex $o4 0] [expr {[lindex $o4 1] + 0.6}]
pin VDD metal1 3.75 5.8
pin VSS metal1 3.75 0.2
finish tap_split

# ---- dl_stage: two half-cells of 9.6 um, each a current-starved inverter, its bank and the
# node it drives. y runs from the row edge: the nmos row, the gap with VCTRL, the node run and
# VBP, the pmos row, the tap band (two tap buffers, or on M the two dummies, turned over), the
# switch row and the band-code tracks. The six plates lie over all of it.
set stage_w 19.2
set half_w 9.6
set gap_run 4.3
# VCTRL over the nmos row and VBP over the pmos row, each 1.3 um from the node run in the gap
set vctrl_y 3.0
set vbp_y 5.6
set land_y 15.45
set sw_base 18.45
# switch bit: x, width, fingers, in the order they stand from the left
set switches {4 1.0 1.2 1  3 2.6 0.6 1  5 4.2 1.2 2  2 6.0 0.3 1  1 7.3 0.15 1  0 8.6 0.15 1}
# plate bit: lower-left x, y of its Metal5, the MIM's side, the via point on its rim
set plates {5 0.25 2.0 6.75  4 0.25 10.2 4.76  1 6.46 10.2 1.65  0 6.46 13.3 1.15  3 0.25 17.6 3.35  2 5.05 17.6 2.35}
set rims {5 {4.2 9.65}  4 {0.745 15.86}  1 {7.045 12.75}  0 {8.345 15.35}  3 {2.345 17.9}  2 {5.745 17.9}}
set island {2.8 16.88}

proc track_y {bit} { return [expr {20.2 + 0.5 * $bit}] }

# one half-cell at x offset xo: pre names its devices, k its bank nets; run draws the node's
# run along the gap to the next half's landing (dl_line draws it for OUT)
proc half {xo pre k run} {
    set ::ox $xo
    # rails, ties and the well
    # (the row edge's ties sit back from the edge, clear of the turned row's)
    hwire metal1 0 $::half_w 0.2 0.4
    ptap 0.2 [expr {$::half_w - 0.2}] 0.26
    # the tap band's rails: the tap buffers (or the dummies) carry their ties. The upper VSS rail
    # joins the row edge's in Metal4 at the half's edge
    hwire metal1 0 $::half_w 12.3 0.4
    hwire metal1 0 $::half_w 17.9 0.4
    stack 1 4 9.45 0.31
    stack 1 4 9.45 17.9
    vwire metal4 9.45 0.31 17.9 0.3
    rect nwell 0 4.79 $::half_w 12.8

    # starve nmos in two halves beside the inverter's nmos, all ending at 3.5
    mos nmos XN${pre}SL 3.4 2.125 2.75 0.457 1 topc 1 botc 0 viasrc 0 viadrn 0
    mos nmos XN${pre}SR 6.8 2.125 2.75 0.457 1 topc 1 botc 0 viasrc 0 viadrn 0
    mos nmos XN${pre}I 5.1 3.0 1.0 0.13 2 topc 1 botc 0 viasrc 100 viadrn 0
    # VSS stripes to the rail, N1 joined under the inverter's nmos
    vwire metal1 2.9815 0.2 3.43 0.26
    vwire metal1 7.2185 0.2 3.43 0.26
    hwire metal1 3.69 6.51 2.0 0.26
    rect metal1 4.46 1.87 4.72 2.6
    rect metal1 5.48 1.87 5.74 2.6

    # inverter pmos between the starve pmos halves, all starting at 5.1
    mos pmos XP${pre}I 5.1 6.1 2.0 0.13 2 topc 0 botc 1 viasrc 100 viadrn 0
    mos pmos XP${pre}SL 2.6 8.435 6.67 0.5 3 topc 0 botc 1 viasrc 100 viadrn 0
    mos pmos XP${pre}SR 7.6 8.435 6.67 0.5 3 topc 0 botc 1 viasrc 100 viadrn 0
    foreach x {1.28 3.04 6.28 8.04} { vwire metal1 $x 11.7 12.3 0.26 }
    # P1: Metal1 from the left starve half to the inverter, Metal2 across each starve half
    rect metal1 4.46 6.6 4.72 7.63
    rect metal1 5.48 6.6 5.74 7.63
    hwire metal1 3.79 5.9 7.5 0.26
    hwire metal2 2.06 4.02 7.5 0.2
    via 1 5.75 7.5
    hwire metal2 5.75 9.02 7.5 0.2

    # gates: VCTRL and VBP from their tracks, IN on a riser between the inverter's two bars
    # (the stacks sit off the bars' centres and between the P1 stripes, clear of the stripes)
    foreach x {3.4 6.8} {
        via 1 $x 3.79
        vwire metal2 $x $::vctrl_y 3.79 0.2
        via 2 $x $::vctrl_y
    }
    foreach x {3.04 8.04} {
        via 1 $x 4.81
        vwire metal2 $x 4.81 $::vbp_y 0.2
        via 2 $x $::vbp_y
    }
    hwire metal1 1.59 3.61 4.88 0.16
    hwire metal1 6.59 8.61 4.88 0.16
    hwire metal1 4.52 5.48 3.72 0.16
    hwire metal1 4.52 5.48 4.88 0.16
    vwire metal1 4.6 3.72 4.88 0.16
    stack 1 3 4.45 $::gap_run
    hwire metal3 3.95 4.6 $::gap_run 0.3

    # node: the drain up to the tap band, across to both landings, and out along the gap
    # (up to the tap band in Metal4, clear of the P1 stripes)
    vwire metal2 5.1 2.67 8.2 0.2
    stack 2 4 5.1 8.2
    vwire metal4 5.1 8.2 $::land_y 0.2
    stack 1 4 5.1 $::land_y
    hwire metal3 0.5 5.1 $::land_y 0.3
    stack 1 3 0.5 $::land_y
    via 2 5.1 $::gap_run
    if {$run} {
        hwire metal3 5.1 [expr {$::half_w + 4.45}] $::gap_run 0.3
    } else {
        hwire metal3 5.1 5.6 $::gap_run 0.3
    }

    # bank switches: K down to a stack below each switch, the gate up to its track
    foreach {bit x w nf} $::switches {
        if {$nf == 1} {
            mos nmos XS${k}$bit $x [expr {$::sw_base + $w / 2.0}] $w 0.13 1 topc 1 botc 0 viasrc 0 viadrn 100
            # the generator sets the contacts of its narrowest devices further out
            set off [expr {$w < 0.3 ? 0.285 : 0.255}]
            set kx [expr {$x - $off}]
            set vss [list [expr {$x + $off}]]
            set pads [list $x]
        } else {
            mos nmos XS${k}$bit $x [expr {$::sw_base + $w / 2.0}] $w 0.13 2 topc 1 botc 0 viasrc 100 viadrn 0
            set kx $x
            set vss [list [expr {$x - 0.51}] [expr {$x + 0.51}]]
            set pads [list [expr {$x - 0.255}] [expr {$x + 0.255}]]
        }
        foreach v $vss { vwire metal1 $v 17.9 [expr {$::sw_base + 0.07}] 0.26 }
        set c [expr {$::sw_base + $w / 2.0}]
        if {$w < 0.3} {
            rect metal1 [expr {$x - 0.435}] [expr {$::sw_base - 0.15}] [expr {$x - 0.135}] [expr {$c + 0.08}]
        } elseif {$w < 0.8} {
            rect metal1 [expr {$kx - 0.13}] [expr {$::sw_base - 0.15}] [expr {$kx + 0.13}] [expr {$::sw_base + $w - 0.07}]
        }
        vwire metal2 $kx 18.2 [expr {$::sw_base + $w / 2.0}] 0.2
        stack 2 4 $kx 18.2
        set bar [expr {$w < 0.3 ? $c + 0.37 : $::sw_base + $w + 0.22}]
        hwire metal1 [expr {[lindex $pads 0] - 0.13}] [expr {$x + 0.58}] $bar 0.16
        via 1 [expr {$x + 0.5}] [expr {$bar + 0.07}]
        vwire metal2 [expr {$x + 0.5}] $bar [track_y $bit] 0.2
        via 2 [expr {$x + 0.5}] [track_y $bit]
        # K in Metal4 to its plate's rim
        lassign [dict get $::rims $bit] rx ry
        vwire metal4 $kx [expr {min($ry, 18.2)}] [expr {max($ry, 18.2)}] 0.2
        via 4 $kx $ry
    }

    # bank: the MIMs by their centres; the node's TopMetal1 joins their top plates
    foreach {bit px py side} $::plates {
        set c [expr {$side + 1.2}]
        set mx [expr {$px + $c / 2.0}]
        set my [expr {$py + $c / 2.0}]
        if {$side < 1.5} {
            # the generator insets the top plate's contact by 0.2 um, which leaves no room for a
            # TopVia1 on a MIM under 1.54 um: this one is drawn with its contact over the whole MIM
            set h [expr {$side / 2.0}]
            rect metal5 $px $py [expr {$px + $c}] [expr {$py + $c}]
            rect mimcc [expr {$mx - $h}] [expr {$my - $h}] [expr {$mx + $h}] [expr {$my + $h}]
            rect metal6 [expr {$mx - 0.82}] [expr {$my - 0.82}] [expr {$mx + 0.82}] [expr {$my + 0.82}]
            continue
        }
        set name [magic::gencell_makecell sg13g2::cap_cmim w $side l $side wmin 1.14 lmin 1.14]
        load $::cell -silent
        place $name 0 $mx $my XC${k}$bit
    }
    lassign $::island ix iy
    vwire metal3 $ix $::land_y $iy 0.3
    stack 3 5 $ix $iy
    topvia $ix $iy
    rect metal6 1.98 5.6 3.62 20.0
    rect metal6 3.62 11.1 8.5 15.3
    rect metal6 3.62 19.1 7.0 20.74
    set ::ox 0
}

newcell dl_stage
half 0 1 1 1
half $half_w 2 2 0
# band-code, VCTRL and VBP tracks along the whole stage
for {set bit 0} {$bit < 6} {incr bit} { hwire metal3 0 $stage_w [track_y $bit] 0.2 }
hwire metal3 0 $stage_w $vctrl_y 0.2
hwire metal3 0 $stage_w $vbp_y 0.2
# the dummies on M, where OUT has its tap buffers
place dl_dummy v 0.05 18.1 XD1
place dl_dummy v 4.55 18.1 XD2
pin IN metal1 4.45 $gap_run
pin OUT metal3 [expr {$half_w + 5.35}] $gap_run
pin VCTRL metal3 0.5 $vctrl_y
pin VBP metal3 0.5 $vbp_y
for {set bit 0} {$bit < 6} {incr bit} { pin B$bit metal3 0.5 [track_y $bit] }
pin VDD metal1 0.5 12.3
pin VSS metal1 0.5 0.2
finish dl_stage

# ---- dl_line: the top row holds XPA, X0..X4 from the left, the bottom row X9..X5 from the left
# turned by 180 degrees, so that both rows share the row edge and node 4 turns straight down
# from X4's drain into X5's gates. Node 0 and node 8 stand in neighbouring columns, with their
# splits above and below them at the open left end.
set y0 23.0
set stage_h 23.0
# the exits cross from the tap buffers between the plates of bits 4 and 3
set exit_y 17.2
set top_row {XPA TPA IPA  X0 TAP0 ITAP0  X1 TAP1 ITAP1  X2 TAP2 ITAP2  X3 TAP3 ITAP3  X4 TAP4 ITAP4}
set bottom_row {X5 TAP5 ITAP5  X6 TAP6 ITAP6  X7 TAP7 ITAP7  X8 TAP8 ITAP8  X9 TAP9 ITAP9}
set ported {TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 ITAP0 ITAP4 ITAP7 ITAP8 ITAP9}

# the frame of one stage: row +1 as drawn, -1 turned by 180 degrees about the row edge
proc frame {row col} {
    set ::srow $row
    set ::scol [expr {$col * $::stage_w}]
}
proc sx {x} { expr {$::srow > 0 ? $::scol + $x : $::scol + $::stage_w - $x} }
proc sy {y} { expr {$::srow > 0 ? $::y0 + $y : $::y0 - $y} }
proc srect {layer x1 y1 x2 y2} { rect $layer [sx $x1] [sy $y1] [sx $x2] [sy $y2] }
proc sstack {a b x y} { stack $a $b [sx $x] [sy $y] }
proc spin {name layer x y} { pin $name $layer [sx $x] [sy $y] }
proc splace {cellname orient x y inst} {
    if {$::srow < 0} { set orient [dict get {0 180 v h h v} $orient] }
    place $cellname $orient [sx $x] [sy $y] $inst
}

# one stage with its node's tap buffers and their exits through the far edge; tap and itap name
# the exits that are ports
proc stage {row col inst tap itap} {
    frame $row $col
    splace dl_stage 0 0 0 $inst
    splace tap_buf v 9.65 18.1 XT[string range $inst 1 end]
    splace tap_buf v 14.15 18.1 XI[string range $inst 1 end]
    # each exit leaves its buffer's drain in Metal2 between the plates' rows, and rises in Metal4
    # beside the half's edge, clear of the plates: a floating plate over an exit carries the
    # tap's edge back onto the node
    foreach {net drain x} [list $tap 12.85 8.93 $itap 17.35 18.52] {
        srect metal2 [expr {$drain - 0.1}] 16.5 [expr {$drain + 0.1}] $::exit_y
        srect metal2 [expr {min($drain, $x) - 0.1}] [expr {$::exit_y - 0.1}] [expr {max($drain, $x) + 0.1}] [expr {$::exit_y + 0.1}]
        sstack 2 4 $x $::exit_y
        srect metal4 [expr {$x - 0.1}] $::exit_y [expr {$x + 0.1}] $::stage_h
        if {[lsearch $::ported $net] >= 0} { spin $net metal4 $x [expr {$::stage_h - 0.2}] }
    }
}

newcell dl_line
set col 0
foreach {inst tap itap} $top_row {
    stage 1 $col $inst $tap $itap
    if {$inst ne "X4"} { srect metal3 14.7 4.15 23.65 4.45 }
    incr col
}
set col 5
foreach {inst tap itap} $bottom_row {
    stage -1 $col $inst $tap $itap
    srect metal3 14.7 4.15 23.65 4.45
    incr col -1
}

# the turn: node 4 in Metal4 from X4's drain down across the row edge to X5's landing
frame 1 5
set tx [sx 14.7]
via 3 $tx [sy 4.3]
frame -1 5
via 3 [sx 4.45] [sy 4.3]
rect metal4 [expr {$tx - 0.1}] [sy 4.3] [expr {$tx + 0.1}] [expr {$y0 + 4.3}]
rect metal4 [expr {$tx - 0.1}] [expr {[sy 4.3] - 0.15}] [expr {[sx 4.45] + 0.15}] [expr {[sy 4.3] + 0.15}]
# node 4 reaches X5 without the run that couples every other node to the M it drives: a stub
# beside X5's M run in the gap gives the coupling back
srect metal3 4.3 4.15 4.6 4.86
srect metal3 4.3 4.66 8.3 4.86

# launch input on XPA's landing
frame 1 0
srect metal3 0 4.15 4.6 4.45
spin IN metal3 0.3 4.3

# the splits: XS0 above node 0's tap buffers, XS8 below node 8's, each fed by its ITAP exit and
# tied to the row's VSS (at the half's VSS strap) and VDD rails
foreach {row col name sp spb} {1 1 XS0 SP0 SP0B  -1 2 XS8 SP8 SP8B} {
    frame $row $col
    splace tap_split 0 13.05 23.5 $name
    srect metal4 17.2 22.8 18.62 23.0
    srect metal4 17.2 23.0 17.4 26.15
    sstack 1 4 17.3 26.15
    srect metal4 18.95 17.9 19.15 23.7
    sstack 1 4 19.05 23.7
    srect metal4 15.9 12.3 16.1 29.3
    sstack 1 4 16.0 12.3
    sstack 1 4 16.0 29.3
    srect metal2 19.35 26.45 19.55 27.05
    spin $sp metal2 19.45 26.75
    srect metal2 13.95 26.45 14.15 27.05
    spin $spb metal2 14.05 26.75
}

# the buses: each row's tracks joined at the right end by a Metal4 strap
set right [expr {6 * $stage_w}]
set buses [list VCTRL $vctrl_y VBP $vbp_y]
for {set bit 0} {$bit < 6} {incr bit} { lappend buses B$bit [track_y $bit] }
set x [expr {$right + 0.8}]
foreach {net t} $buses {
    hwire metal3 $right [expr {$x + 0.15}] [expr {$y0 + $t}] 0.2
    hwire metal3 $right [expr {$x + 0.15}] [expr {$y0 - $t}] 0.2
    via 3 $x [expr {$y0 + $t}]
    via 3 $x [expr {$y0 - $t}]
    vwire metal4 $x [expr {$y0 - $t}] [expr {$y0 + $t}] 0.2
    hwire metal3 0 1.0 [expr {$y0 + $t}] 0.2
    pin $net metal3 0.5 [expr {$y0 + $t}]
    set x [expr {$x + 0.5}]
}
# VDD rails of both rows joined the same way
set x [expr {$x + 0.3}]
foreach y [list [expr {$y0 + 12.3}] [expr {$y0 - 12.3}]] {
    hwire metal1 $right [expr {$x + 0.15}] $y 0.4
    stack 1 4 $x $y
}
vwire metal4 $x [expr {$y0 - 12.3}] [expr {$y0 + 12.3}] 0.3
hwire metal1 0 1.0 [expr {$y0 + 12.3}] 0.4
pin VDD metal1 0.5 [expr {$y0 + 12.3}]
hwire metal1 0 1.0 [expr {$y0 + 0.2}] 0.4
pin VSS metal1 0.5 [expr {$y0 + 0.2}]
finish dl_line
select top cell
gds write $out/dl_line.gds

write_devices
quit -noprompt
