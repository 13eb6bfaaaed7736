# ------------------------------------------------------------------------------
# paint.tcl      painting and kit device cells for the layouts
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

proc snap5 {v} { return [expr {round($v / 0.005) * 0.005}] }

# placement grid, so that every centre and edge below falls on 5 nm
proc grid {v} { return [expr {round($v / 0.01) * 0.01}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [snap5 [expr {min($x1, $x2)}]]
    set xb [snap5 [expr {max($x1, $x2)}]]
    set ya [snap5 [expr {min($y1, $y2)}]]
    set yb [snap5 [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1_at {x y} {
    square m1 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2_at {x y} { square via2 $x $y 0.28 ; square m3 $x $y 0.36 }

# m4 down to m2
proc stack4_at {x y} {
    square m3 $x $y 0.56
    square via3 $x $y 0.32
    square via2 $x $y 0.28
}

# ------------------------------------------------------------------------------
# Device cells from the kit's generators
# ------------------------------------------------------------------------------

# Every cell is drawn once about its own origin. The geometry that the
# routing needs is computed from the generator's rules, and checked by DRC
# and LVS on every build.
proc mos_geometry {type wf l nf} {
    set pmos [string match p* $type]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set dx [expr {($nf > 1 && $l < 0.185) ? 0.48 : $l + 0.29}]
    set topgap [expr {$pmos ? 0.32 : 0.275}]
    if {$alternate} {
        set yc 0.0
        set fh [expr {$wf + 2 * ($topgap + 0.165)}]
    } else {
        set yc [expr {$pmos ? -0.18 : -0.155}]
        set fh [expr {$wf + $topgap + 0.165 + 0.13}]
    }
    set corex [expr {$nf * $dx + 0.29}]
    set gx [expr {$corex + 0.85}]
    set gy [expr {$fh + 0.69}]
    return [dict create pmos $pmos alternate $alternate dx $dx yc $yc \
        topgap $topgap wf $wf nf $nf l $l hx [expr {$gx / 2 + 0.265}] \
        hy [expr {$gy / 2 + 0.265}] ringx [expr {-$gx / 2}] ringy [expr {$gy / 2 - 0.1}]]
}

proc mos_cell {type wf l nf} {
    set name [string map {. p} "${type}_w${wf}_l${l}_n${nf}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        set kit sky130_fd_pr__[dict get {n nfet_01v8 p pfet_01v8 nl nfet_01v8_lvt pl pfet_01v8_lvt} $type]
        set values [list w $wf l $l nf $nf botc 0 viagl 100]
        sky130::${kit}_draw [dict merge [sky130::${kit}_defaults] $values]
    }
    return $name
}

proc cap_cell {size} {
    set name [string map {. p} "mim_${size}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
            [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
    }
    return $name
}

proc res_cell {wcode l nx} {
    set name [string map {. p} "res_${wcode}_l${l}_x${nx}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        set kit sky130_fd_pr__res_high_po_$wcode
        set values [list l $l nx $nx snake [expr {$nx > 1}] viagl 100]
        sky130::${kit}_draw [dict merge [sky130::${kit}_defaults] $values]
    }
    return $name
}
