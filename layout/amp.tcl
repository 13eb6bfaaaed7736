# ------------------------------------------------------------------------------
# amp.tcl      layout of the residue amplifier, CMFB and bias
# ------------------------------------------------------------------------------

# Run from the project root, with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/amp.tcl

snap internal
set out build/layout/amp.gds
source layout/paint.tcl

# ------------------------------------------------------------------------------
# Grid and sizes, um
# ------------------------------------------------------------------------------

set bar_w      0.32
set power_w    0.60
set bar_pitch  0.62
set row_gap    1.20
set trunk_w    0.40
set power_tw   1.20
set trunk_gap  0.50
set stub_w     0.23

set ports  {INP INN OUTP OUTN VCM IBIAS VCMI PHI1 PHI1B PHI2 PHI2B CMFB CMGATE PD VDD VSS}
set probes {cmsense vbn vcmo}
set power  {VDD VSS}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# A row is a list of tiles placed left to right. Each terminal lands on a
# horizontal metal 2 bar of its net: over the diffusion ("over" rows), or in
# the zones below and above the row, reached by metal 1 stubs (metal 4 from
# the MIM plates). Nets that leave the row continue on metal 3 trunks in the
# channel at the left.

set bars {}
set row_top 0.0
set terminal_x [dict create]

proc tile_size {tile} {
    lassign $tile kind
    switch $kind {
        mos {
            lassign $tile kind type wf l nf
            set g [mos_geometry $type $wf $l $nf]
            return [list [dict get $g hx] [dict get $g hy]]
        }
        cap {
            lassign $tile kind size
            return [list [expr {$size / 2.0 + 0.93}] [expr {$size / 2.0 + 0.2}]]
        }
        res {
            lassign $tile kind wcode l nx
            set hw [dict get {0p69 0.69 1p41 1.41} $wcode]
            set hx [expr {$nx * $hw / 2.0 + ($nx - 1) * 0.24 + 0.83}]
            set hy [expr {$l / 2.0 + ($nx > 1 ? 3.51 : 2.91)}]
            return [list $hx $hy]
        }
    }
}

# terminal: net zone layer x y1 y2
proc tile_terminals {tile x0 y0 mode power} {
    lassign $tile kind
    set terms {}
    switch $kind {
        mos {
            lassign $tile kind type wf l nf columns gates
            set g [mos_geometry $type $wf $l $nf]
            set dx [dict get $g dx]
            set yc [expr {$y0 + [dict get $g yc]}]
            set ylo [expr {$yc - $wf / 2.0}]
            set yhi [expr {$yc + $wf / 2.0}]
            set padgap [dict get $g topgap]
            for {set j 0} {$j <= $nf} {incr j} {
                set x [expr {$x0 + ($j - $nf / 2.0) * $dx}]
                lappend terms [list [lindex $columns $j] $mode m1 $x $ylo $yhi]
            }
            if {[llength $gates] == 1} { set gates [lrepeat $nf $gates] }
            for {set k 0} {$k < $nf} {incr k} {
                set x [expr {$x0 + ($k - ($nf - 1) / 2.0) * $dx}]
                set net [lindex $gates $k]
                if {$net eq "="} {
                    if {[dict get $g alternate] && $k % 2 == 0} {
                        set cx [expr {$x - $dx / 2}]
                        lappend terms [list - tie m1 $cx $ylo [expr {$ylo - $padgap}] $x]
                    } else {
                        set cx [expr {$x + $dx / 2}]
                        lappend terms [list - tie m1 $cx $yhi [expr {$yhi + $padgap}] $x]
                    }
                    continue
                }
                if {[dict get $g alternate] && $k % 2 == 0} {
                    set y [expr {$ylo - $padgap}]
                    lappend terms [list $net below m1 $x $y $y]
                } else {
                    set y [expr {$yhi + $padgap}]
                    lappend terms [list $net above m1 $x $y $y]
                }
            }
            set rx [expr {$x0 + [dict get $g ringx]}]
            set ry [dict get $g ringy]
            lappend terms [list $power ring m1 $rx [expr {$y0 - $ry}] [expr {$y0 + $ry}]]
        }
        cap {
            lassign $tile kind size top bottom
            lappend terms [list $top above m4 [expr {$x0 - 0.73}] $y0 $y0]
            lappend terms [list $bottom below m4 [expr {$x0 + $size / 2.0 + 0.67}] $y0 $y0]
        }
        res {
            lassign $tile kind wcode l nx top bottom
            set end [expr {$nx > 1 ? ($nx - 1) * 0.585 : 0.0}]
            set yend [expr {$l / 2.0 + ($nx > 1 ? 1.6 : 1.0)}]
            lappend terms [list $top above m1 [expr {$x0 + $end}] [expr {$y0 + $yend}] [expr {$y0 + $yend}]]
            lappend terms [list $bottom below m1 [expr {$x0 - $end}] [expr {$y0 - $yend}] [expr {$y0 - $yend}]]
            lassign [tile_size $tile] hx hy
            set rx [expr {$x0 - $hx + 0.265}]
            lappend terms [list VSS ring m1 $rx [expr {$y0 - $hy + 0.4}] [expr {$y0 + $hy - 0.4}]]
        }
    }
    return $terms
}

proc tile_cell {tile} {
    lassign $tile kind
    switch $kind {
        mos { lassign $tile kind type wf l nf ; return [mos_cell $type $wf $l $nf] }
        cap { lassign $tile kind size ; return [cap_cell $size] }
        res { lassign $tile kind wcode l nx ; return [res_cell $wcode $l $nx] }
    }
}

# Lay one row above the last. mode is "over" (S/D on bars across the
# diffusion, every tile of the row the same device type) or "below".
proc row {name mode power tiles {center ""}} {
    global bars row_top bar_pitch row_gap bar_w power_w stub_w terminal_x

    # Wells of neighbouring tiles overlap and merge. MIM plates keep 1.5 um
    # apart, and their via stacks 2 um off, for the MIM spacing rules.
    set kind [lindex $tiles 0 0]
    set tile_gap [dict get {mos -0.02 res 0.4 cap 1.5} $kind]
    set zone_gap [dict get {mos 0.9 res 0.9 cap 2.0} $kind]

    # widths and heights
    set width 0.0
    set height 0.0
    foreach tile $tiles {
        lassign [tile_size $tile] hx hy
        set width [expr {$width + 2 * $hx + $tile_gap}]
        set height [expr {max($height, $hy)}]
    }
    set width [expr {$width - $tile_gap}]
    set x [expr {$center eq "" ? 0.0 : $center - $width / 2.0}]

    # terminals at a trial height, to count the zone bars
    set terms {}
    set y0 0.0
    set xs {}
    foreach tile $tiles {
        lassign [tile_size $tile] hx hy
        set xc [grid [expr {$x + $hx}]]
        lappend xs $xc
        set x [expr {$x + 2 * $hx + $tile_gap}]
        set ring [expr {$mode eq "over" ? "over" : "below"}]
        foreach t [tile_terminals $tile $xc $y0 $mode $power] {
            lassign $t net zone
            if {$zone eq "ring"} { set t [lreplace $t 1 1 $ring] }
            lappend terms $t
        }
    }
    set below {}
    set above {}
    set over {}
    foreach t $terms {
        lassign $t net zone
        if {$zone eq "tie"} { continue }
        if {[lsearch -exact [set $zone] $net] < 0} { lappend $zone $net }
    }

    # row height
    set yrow [grid [expr {$row_top + $zone_gap + [llength $below] * $bar_pitch + $height}]]
    set ybelow [grid [expr {$yrow - $height - $zone_gap}]]
    set yabove [grid [expr {$yrow + $height + $zone_gap}]]
    set row_top [expr {$yabove + [llength $above] * $bar_pitch + $row_gap}]

    # bar heights by zone
    set bary [dict create]
    set i 0
    foreach net $below {
        dict set bary below,$net [expr {$ybelow - $i * $bar_pitch}]
        incr i
    }
    set i 0
    foreach net $above {
        dict set bary above,$net [expr {$yabove + $i * $bar_pitch}]
        incr i
    }
    # Bars over the diffusion lie within the narrowest finger, which every
    # tile of the row centres on the same line.
    if {[llength $over] > 0} {
        set wf ""
        foreach tile $tiles {
            set g [mos_geometry [lindex $tile 1] [lindex $tile 2] [lindex $tile 3] [lindex $tile 4]]
            if {$wf eq "" || [dict get $g wf] < $wf} { set wf [dict get $g wf] }
            set ycs([dict get $g yc]) 1
        }
        if {[array size ycs] != 1} { error "row $name: tiles off one centre line" }
        set yc [expr {$yrow + [lindex [array names ycs] 0]}]
        set n [llength $over]
        set step [expr {($wf - 0.8) / max($n - 1, 1)}]
        set i 0
        foreach net $over {
            dict set bary over,$net [grid [expr {$yc - $wf / 2.0 + 0.4 + $i * $step}]]
            incr i
        }
    }

    puts "row $name: y $yrow, x [lindex $xs 0] to [lindex $xs end]"

    # tiles
    foreach tile $tiles xc $xs {
        set cell [tile_cell $tile]
        load amp
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${xc}um ${yrow}um
    }
    load amp

    # terminals to bars
    set extent [dict create]
    foreach tile $tiles xc $xs {
        foreach t [tile_terminals $tile $xc $yrow $mode $power] {
            lassign $t net zone layer tx y1 y2 padx
            if {$zone eq "tie"} {
                # dummy gate tied to its outer column
                rect m1 [expr {$tx - 0.115}] $y1 [expr {$tx + 0.115}] $y2
                set side [expr {$padx > $tx ? 1 : -1}]
                rect m1 [expr {$tx - 0.115 * $side}] [expr {$y2 - 0.115}] [expr {$tx + 0.2 * $side}] [expr {$y2 + 0.115}]
                continue
            }
            if {[lindex $tile 0] eq "res" && [lindex $tile 3] > 1 && $zone ne "ring"} {
                # The kit leaves the ends of a snaked resistor on local interconnect
                square viali $tx $y1 0.17
                square m1 $tx $y1 0.29
            }
            if {$zone eq "ring"} { set zone [expr {$mode eq "over" ? "over" : "below"}] }
            set yb [dict get $bary $zone,$net]
            if {$layer eq "m4"} {
                rect m4 [expr {$tx - 0.24}] $y1 [expr {$tx + 0.24}] $yb
                square m4 $tx $yb 0.48
                stack4_at $tx $yb
            } elseif {$zone eq "over"} {
                via1_at $tx $yb
            } else {
                set yend [expr {$zone eq "below" ? min($y1, $y2) + 0.1 : max($y1, $y2) - 0.1}]
                rect m1 [expr {$tx - $stub_w / 2}] $yend [expr {$tx + $stub_w / 2}] $yb
                via1_at $tx $yb
            }
            dict lappend terminal_x $name,$net $tx
            set key $zone,$net
            if {[dict exists $extent $key]} {
                lassign [dict get $extent $key] lo hi
                dict set extent $key [list [expr {min($lo, $tx)}] [expr {max($hi, $tx)}]]
            } else {
                dict set extent $key [list $tx $tx]
            }
        }
    }
    dict for {key span} $extent {
        lassign [split $key ,] zone net
        lappend bars [list $net [dict get $bary $key] {*}$span]
    }
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

# Every net with more than one bar, and every port or probed net, gets a
# metal 3 trunk. The others are finished by their bar alone. Nets in local
# (net x) get their trunk at x beside their devices instead of in the channel.
proc channel {{local {}}} {
    global bars ports probes power bar_w power_w trunk_w power_tw trunk_gap

    set count [dict create]
    foreach b $bars { dict incr count [lindex $b 0] }
    set nets {}
    foreach net [lsort [dict keys $count]] {
        if {[dict exists $local $net]} { continue }
        if {[dict get $count $net] > 1 || $net in $ports || $net in $probes} {
            lappend nets $net
        }
    }

    set x -1.5
    set trunkx [dict create]
    foreach net $nets {
        set w [expr {$net in $power ? $power_tw : $trunk_w}]
        dict set trunkx $net [expr {$x - $w / 2}]
        set x [expr {$x - $w - $trunk_gap}]
    }

    foreach b $bars {
        lassign $b net y lo hi
        set w [expr {$net in $power ? $power_w : $bar_w}]
        if {[dict exists $local $net]} {
            set tx [dict get $local $net]
            rect m2 [expr {min($lo, $tx) - 0.2}] [expr {$y - $w / 2}] [expr {max($hi, $tx) + 0.2}] [expr {$y + $w / 2}]
            via2_at $tx $y
            lappend spans($net) $y
        } elseif {[dict exists $trunkx $net]} {
            set tx [dict get $trunkx $net]
            rect m2 [expr {$tx - 0.3}] [expr {$y - $w / 2}] [expr {$hi + 0.2}] [expr {$y + $w / 2}]
            via2_at $tx $y
            lappend spans($net) $y
        } else {
            rect m2 [expr {$lo - 0.2}] [expr {$y - $w / 2}] [expr {$hi + 0.2}] [expr {$y + $w / 2}]
        }
    }

    foreach net $nets {
        set tx [dict get $trunkx $net]
        set w [expr {$net in $power ? $power_tw : $trunk_w}]
        set lo [tcl::mathfunc::min {*}$spans($net)]
        set hi [tcl::mathfunc::max {*}$spans($net)]
        if {$hi - $lo < 1.0} { set hi [expr {$lo + 1.0}] }
        puts "trunk $net: x $tx, y $lo to $hi"
        rect m3 [expr {$tx - $w / 2}] [expr {$lo - 0.3}] [expr {$tx + $w / 2}] [expr {$hi + 0.3}]
        box values [snap5 [expr {$tx - 0.1}]]um [snap5 $hi]um [snap5 [expr {$tx + 0.1}]]um [snap5 [expr {$hi + 0.2}]]um
        label $net c m3
        if {$net in $ports} {
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }

    dict for {net tx} $local {
        set lo [tcl::mathfunc::min {*}$spans($net)]
        set hi [tcl::mathfunc::max {*}$spans($net)]
        puts "local trunk $net: x $tx, y $lo to $hi"
        rect m3 [expr {$tx - $trunk_w / 2}] [expr {$lo - 0.3}] [expr {$tx + $trunk_w / 2}] [expr {$hi + 0.3}]
    }
}

# ------------------------------------------------------------------------------
# Matched groups
# ------------------------------------------------------------------------------

# Columns of a shared-source array of two-finger units, drain in the middle
# of each unit. pattern holds one letter a unit, A or B.
proc shared_columns {pattern source drain_a drain_b} {
    set columns [list $source]
    foreach unit [split $pattern ""] {
        lappend columns [expr {$unit eq "A" ? $drain_a : $drain_b}] $source
    }
    return $columns
}

# Separate two-finger units, one tile each
proc unit_tiles {pattern tile_a tile_b} {
    set tiles {}
    foreach unit [split $pattern ""] {
        lappend tiles [expr {$unit eq "A" ? $tile_a : $tile_b}]
    }
    return $tiles
}

# ------------------------------------------------------------------------------
# Floor plan, bottom to top
# ------------------------------------------------------------------------------

load amp
set axis 28.0

# decoupling
row decap below VSS {
    {cap 12 VCMI VSS}
    {cap 8 vbn VSS}
    {cap 6 vcmo VSS}
}

# resistors
row resistors below VSS {
    {res 1p41 0.52 1 cmsense CMFB}
    {res 0p69 21 1 VCM vcmo}
    {res 0p69 10 5 vcmi_low VSS}
    {res 0p69 22 5 vci_low VSS}
}

# bias references and replicas, NMOS
row nbias_low below VSS {
    {mos n 8 1 1 {VSS ibias_mid} ibias_in}
    {mos n 8 1 1 {VSS vcp} ibias_in}
    {mos n 8 1 1 {VSS vbp_low} ibias_in}
    {mos n 2 1 1 {VSS vcmo} ibias_in}
    {mos n 1 1.5 1 {VSS vcn_low} vcn}
    {mos n 9 1.5 1 {VSS vbn_low} vbn}
}
row nbias_high below VSS {
    {mos n 4 0.5 1 {ibias_mid ibias_in} vcn}
    {mos n 4 0.5 1 {vbp_low vbp} vcn}
    {mos n 9 0.75 1 {vcn_low vcn} vcn}
    {mos n 9 0.75 1 {vbn_low vbn} vcn}
    {mos n 5 0.15 1 {vcmi_low VCMI} VCMI}
    {mos n 5 0.25 1 {vci_low vci} vci}
}

# tail, 4 fingers, and the input cascodes, one finger each
row tail over VSS [list [list mos n 40 1 4 [shared_columns AA VSS tail tail] ibias_in] \
    {*}[unit_tiles ABBA {mos n 20 0.25 1 {drainn foldn} vci} {mos n 20 0.25 1 {drainp foldp} vci}]]

# Input pair: units ABBA ABBA about the centre, A = M1P, with a dummy
# finger at each end tied to the tail.
row pair over VSS [list [list mos n 5 0.15 18 \
    [list tail {*}[shared_columns ABBAABBA tail drainn drainp] tail] \
    {= INP INP INN INN INN INN INP INP INP INP INN INN INN INN INP INP =}]]

# sinks, all on the CMFB gate, and the NMOS output cascodes, one finger each
row sinks over VSS [list [list mos n 27 1.5 8 [shared_columns ABBA VSS sinkp sinkn] CMGATE] \
    {*}[unit_tiles ABBA {mos n 54 0.75 1 {sinkp OUTP} vcn} {mos n 54 0.75 1 {sinkn OUTN} vcn}]]

# Power-down switches and wake-up boosts, NMOS then PMOS. They stand above
# the sinks, so that the output trunks, which they join, stay clear of the
# INP and INN trunks.
row power_down_n below VSS {
    {mos n 1 0.15 1 {VSS pdb} PD}
    {mos n 4 0.15 1 {IBIAS ibias_in} pdb}
    {mos n 1 0.5 1 {VSS ibias_in} PD}
    {mos n 1 0.5 1 {VSS vcn} PD}
    {mos n 1 0.5 1 {VSS vbn} PD}
    {mos n 1 0.5 1 {VSS vci} PD}
    {mos n 1 0.5 1 {VSS VCMI} PD}
    {mos n 1 0.5 1 {VSS CMGATE} PD}
    {mos n 1 0.5 1 {VSS OUTP} PD}
    {mos n 1 0.5 1 {OUTN VSS} PD}
    {mos nl 1 0.5 1 {VCMI VDD} vci}
}
row power_down_p below VDD {
    {mos p 2 0.15 1 {VDD pdb} PD}
    {mos p 1 0.5 1 {VDD vbp} pdb}
    {mos p 1 0.5 1 {VDD vcp} pdb}
    {mos pl 1 0.35 1 {vbp VSS} vcp}
}

# CMFB, mirrored about the axis: OUTP side on the left
row cmfb_caps below VSS {
    {cap 4 OUTP cmsense}
    {cap 5.6 abank_ctlp abank_outp}
    {cap 5.6 bbank_ctlp bbank_outp}
    {cap 5.6 bbank_ctln bbank_outn}
    {cap 5.6 abank_ctln abank_outn}
    {cap 4 OUTN cmsense}
} $axis
# Switches of one bank, OUTP side first and mirrored on the OUTN side. The
# bank is refreshed to VCMO and VBN in one phase and shares its charge with
# the outputs and the sense node in the other.
proc bank_row {name power device bank refresh share} {
    set tiles {}
    foreach {terminals gate} [list \
        [list ${bank}_outp vcmo] $refresh  [list ${bank}_ctlp vbn] $refresh \
        [list ${bank}_outp OUTP] $share    [list ${bank}_ctlp cmsense] $share \
        [list cmsense ${bank}_ctln] $share [list OUTN ${bank}_outn] $share \
        [list vbn ${bank}_ctln] $refresh   [list vcmo ${bank}_outn] $refresh] {
        lappend tiles [list mos {*}$device $terminals $gate]
    }
    row $name below $power $tiles $::axis
}
bank_row bank_a_n VSS {nl 1 0.15 1} abank PHI1 PHI2
bank_row bank_a_p VDD {pl 1 0.35 1} abank PHI1B PHI2B
bank_row bank_b_n VSS {nl 1 0.15 1} bbank PHI2 PHI1
bank_row bank_b_p VDD {pl 1 0.35 1} bbank PHI2B PHI1B

# folding sources, 16 fingers, and the PMOS output cascodes
row folding over VDD [list [list mos p 49.9 1 16 [shared_columns ABBAABBA VDD foldp foldn] vbp] \
    {*}[unit_tiles ABBA {mos p 64.35 0.75 2 {foldp OUTP foldp} vcp} {mos p 64.35 0.75 2 {foldn OUTN foldn} vcp}]]

# bias references and replicas, PMOS
row pbias_low below VDD {
    {mos p 21.45 0.75 1 {vbp_high vbp} vcp}
    {mos p 21.45 0.75 1 {vbn_high vbn} vcp}
    {mos p 21.45 0.75 1 {vcmi_high VCMI} vcp}
    {mos p 21.45 0.75 1 {vci_high vci} vcp}
    {mos p 21.45 0.75 1 {vcn_high vcn} vcp}
    {mos p 21.45 0.75 1 {vcp_mid vcp} vcp}
}
row pbias_high below VDD {
    {mos p 17.5 1 1 {VDD vbp_high} vbp}
    {mos p 17.5 1 1 {VDD vbn_high} vbp}
    {mos p 17.5 1 1 {VDD vcmi_high} vbp}
    {mos p 17.5 1 1 {VDD vci_high} vbp}
    {mos p 3 1 1 {VDD vcn_high} vcp}
    {mos p 3 1 1 {VDD vcp_mid} vcp}
}

# The bank plates on the sense side are top plates, and their trunks stand at
# the caps. Every femtofarad from such a plate to a fixed node divides the
# CMFB's correction, so none of them runs to the channel.
set local [dict create]
foreach net {abank_ctlp bbank_ctlp bbank_ctln abank_ctln} {
    dict set local $net [lindex [dict get $terminal_x cmfb_caps,$net] 0]
}
channel $local

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

load amp
select top cell
set bbox [box values]
puts "amp bounding box (internal units): $bbox"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
