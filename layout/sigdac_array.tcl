set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
source [file join $build sigdac_params.tcl]

# Magic loads a saved cell of the same name before drawing, so views of an earlier run go first.
cd $build
foreach view [glob -nocomplain sigdac_*.mag] {file delete $view}

snap internal
drc off

# GRID
set px 5.0                         ;# unit pitch across; capm.11 keeps other metal3 1.34 um off a plate
set py 5.4                         ;# unit pitch up; leaves an m2 channel between the plates of two rows
set cols 14                        ;# 12 units and a dummy at each end
set rows 15                        ;# 12 switched rows, the fixed row and a dummy at each end
set middle 7                       ;# row of the fixed units
set track0 -0.5                    ;# lowest bottom-plate track, from the unit's capm corner
set track_pitch 0.44
set max_tracks 10

# Upper half of the switched grid, one entry per pair of cells (falling half left, rising right).
# The lower half is this pattern turned by 180 degrees about the array centre.
set pattern {
    {a1 a2 b2 b3 b1 a1}
    {b1 a1 a1 a3 a1 b1}
    {a1 a2 b1 a1 a2 a1}
    {b1 a1 b2 a1 a1 a3}
    {a1 b1 a2 a1 b1 a2}
    {a1 a2 a1 b2 a1 b1}
}

# HELPERS
proc u {x} {return [expr {round($x * 200.0)}]}

set flip 0
set axis 0.0
proc X {x} {
    global flip axis
    if {$flip} {return [expr {2.0 * $axis - $x}]}
    return $x
}

proc rect {layer x1 y1 x2 y2} {
    set a [X $x1]
    set b [X $x2]
    if {$a > $b} {lassign [list $b $a] a b}
    box values [u $a] [u $y1] [u $b] [u $y2]
    paint $layer
}

# Metals first, then the cut, so the contact is not painted over.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via4 {x y} {
    rect metal4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect metal5 [expr {$x - 0.71}] [expr {$y - 0.71}] [expr {$x + 0.71}] [expr {$y + 0.71}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make
}

proc place {cell x y} {
    global flip origin
    set ref [expr {[info exists origin($cell)] ? $origin($cell) : {0 0}}]
    if {$flip} {
        getcell $cell h child {*}$ref parent [u [X $x]] [u $y]
    } else {
        getcell $cell child {*}$ref parent [u $x] [u $y]
    }
}

proc measure {layers} {
    select top cell
    set whole [box values]
    select clear
    box values {*}$whole
    select area $layers
    set found [select bbox]
    select clear
    return [lmap v $found {expr {$v / 200.0}}]
}

# UNIT CELLS
# The generator's bottom-plate via3 and its m4 tab are removed: plates are reached from
# below through via2, so the m4 above carries the top plate alone.
proc mim_cell {name size} {
    global origin
    load $name -silent
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $size
    dict set p l $size
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    lassign [measure mimcap] x1 y1 x2 y2
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    box values [u [expr {$x2 + 0.65}]] $by1 $bx2 $by2
    erase metal3,via3,metal4
    set origin($name) [list [u $x1] [u $y1]]
    save $name
}

# DEVICE CELLS
# Every device is drawn once and measured; the wiring below works from those measures.
proc mos_cell {name kind params} {
    global dev
    load $name -silent
    box values 0 0 0 0
    set p [sky130::${kind}_defaults]
    foreach {k v} $params {dict set p $k $v}
    sky130::${kind}_draw $p
    save $name
    select top cell
    set cell [lmap v [box values] {expr {$v / 200.0}}]
    set d [dict create cell $cell nf [dict get $p nf] guard [dict get $p guard]]
    dict set d diff [measure ndiff,pdiff]
    dict set d cont [measure ndiffc,pdiffc]
    dict set d poly [measure polycont]
    if {[dict get $p guard]} {dict set d ring [measure psubdiff,nsubdiff]}
    set dev($name) $d
}

proc finger_count {width} {
    # Fewest fingers of 3.06 um or less that split the width on the 10 nm grid. The limit keeps
    # every band, guard rings included, inside the 5.4 um row pitch.
    for {set nf 1} {$nf < 64} {incr nf} {
        set each [expr {double($width) / $nf}]
        if {$each <= 3.06 && abs($each * 100 - round($each * 100)) < 1e-6} {return $nf}
    }
    error "no finger split for $width um"
}

foreach {group spec} $groups {
    set nn [finger_count [dict get $spec wn]]
    set np [finger_count [dict get $spec wp]]
    # single fingers keep one gate contact, on top, so the source can leave downward
    set nbot [expr {$nn > 1}]
    mos_cell sigdac_pd_$group sky130_fd_pr__nfet_01v8 \
        [list w [expr {double([dict get $spec wn]) / $nn}] l 0.15 nf $nn botc $nbot viagb 100]
    mos_cell sigdac_pu_$group sky130_fd_pr__pfet_01v8 \
        [list w [expr {double([dict get $spec wp]) / $np}] l 0.15 nf $np botc [expr {$np > 1}] viagb 100]
    if {[dict get $spec sampled]} {
        # the input nfet's ring is a substrate tap only, with no metal of its own
        mos_cell sigdac_swn_$group sky130_fd_pr__nfet_01v8_lvt \
            [list w [dict get $spec swn] l 0.15 nf 1 botc 0]
        mos_cell sigdac_swp_$group sky130_fd_pr__pfet_01v8_lvt \
            [list w [dict get $spec swp] l [dict get $spec swl] nf 1 botc 0 viagt 100]
    }
}

mim_cell sigdac_unit $unit_um
if {$trim_um > 0} {mim_cell sigdac_trim $trim_um}

load sigdac_array -silent
box values 0 0 0 0

# NETS OF ONE SIDE
# Bands are the bottom-plate nets in driver order; each sits in the channel above one row.
set bands {}
foreach {group spec} $groups {
    lappend bands ${group}u ${group}l
}
set band_count [llength $bands]
if {$band_count + 1 > $rows - 2} {error "more bands than row channels"}

# cell net of every switched slot: upper half from the pattern, lower half turned about the centre
set switched_rows [expr {[llength $pattern] * 2}]
set switched_cols [expr {[llength [lindex $pattern 0]] * 2}]
for {set s 0} {$s < $switched_rows} {incr s} {
    for {set a 0} {$a < $switched_cols} {incr a} {
        if {$s >= $switched_rows / 2} {
            set ps [expr {$s - $switched_rows / 2}]
            set pa $a
        } else {
            set ps [expr {$switched_rows - 1 - $s - $switched_rows / 2}]
            set pa [expr {$switched_cols - 1 - $a}]
        }
        set group [lindex $pattern $ps [expr {$pa / 2}]]
        set half [expr {$pa % 2 ? "l" : "u"}]
        set row [expr {1 + $s + ($s >= $switched_rows / 2)}]
        set slot($row,[expr {1 + $a}]) $group$half
    }
}

# pattern against the generator's group table
foreach {group spec} $groups {
    foreach half {u l} {set count($group$half) 0}
}
foreach key [array names slot] {incr count($slot($key))}
foreach {group spec} $groups {
    foreach half {u l} {
        if {$count($group$half) != [dict get $spec units]} {
            error "pattern holds $count($group$half) units of $group$half, the netlist [dict get $spec units]"
        }
    }
}

# fixed units in the middle row, around the centre where the top-plate trunk runs
set fixed_count [expr {$fixed_whole + ($trim_um > 0)}]
set fixed_first [expr {7 - $fixed_count / 2}]
set fixed_last [expr {$fixed_first + $fixed_count - 1}]
for {set c 1} {$c <= $cols - 2} {incr c} {
    if {$c >= $fixed_first && $c <= $fixed_last} {
        set slot($middle,$c) [expr {$c == $fixed_last && $trim_um > 0 ? "trim" : "fixed"}]
    } else {
        set slot($middle,$c) dummy
    }
}

# X POSITIONS OF ONE SIDE
set array_right [expr {($cols - 1) * $px + 3.0}]
set bus0 [expr {$array_right + 1.6}]
proc bus_x {k} {global bus0; return [expr {$bus0 + 0.2 + 0.8 * $k}]}
set x_vss [expr {[bus_x $band_count] + 0.6}]
set x_nmos [expr {$x_vss + 1.2}]
set nmos_width 0
set pmos_width 0
set swn_width 0
set swp_width 0
foreach {group spec} $groups {
    lassign [dict get $dev(sigdac_pd_$group) cell] x1 y1 x2 y2
    set nmos_width [expr {max($nmos_width, $x2 - $x1)}]
    lassign [dict get $dev(sigdac_pu_$group) cell] x1 y1 x2 y2
    set pmos_width [expr {max($pmos_width, $x2 - $x1)}]
    if {[dict get $spec sampled]} {
        lassign [dict get $dev(sigdac_swn_$group) cell] x1 y1 x2 y2
        set swn_width [expr {max($swn_width, $x2 - $x1)}]
        lassign [dict get $dev(sigdac_swp_$group) cell] x1 y1 x2 y2
        set swp_width [expr {max($swp_width, $x2 - $x1)}]
    }
}
set x_vref [expr {$x_nmos + $nmos_width + 0.9}]
set x_pmos [expr {$x_vref + 0.9}]
set x_swn [expr {$x_pmos + $pmos_width + 1.0}]
set x_swp [expr {$x_swn + $swn_width + 1.5}]
set x_vin [expr {$x_swp + $swp_width + 1.5}]
set axis [expr {$x_vin + 2.4}]
set rail(vin) $x_vin
set rail(smpb) [expr {$axis - 1.2}]
set rail(vdd) $axis
set rail(smp) [expr {$axis + 1.2}]

# DEVICE WIRING
# Places a device with its diffusion top at ytop and wires its fingers: drains up to an m2 bar
# under the top edge, sources to an m2 bar at the bottom, gates to m1 bars. Returns the
# numbers the band needs.
proc mos {name xleft ytop} {
    global dev
    set d $dev($name)
    lassign [dict get $d cell] cx1 cy1 cx2 cy2
    lassign [dict get $d diff] dx1 dy1 dx2 dy2
    lassign [dict get $d cont] sx1 sy1 sx2 sy2
    lassign [dict get $d poly] gx1 gy1 gx2 gy2
    set nf [dict get $d nf]
    set ox [expr {$xleft - $cx1}]
    set oy [expr {$ytop - $dy2}]
    place $name $ox $oy
    set top $ytop
    set bot [expr {$oy + $dy1}]
    set first [expr {$ox + $sx1 + 0.085}]
    set last [expr {$ox + $sx2 - 0.085}]
    set pitch [expr {($last - $first) / $nf}]
    set small [expr {$top - $bot < 0.9}]
    if {$small && $nf > 1} {error "$name: narrow fingers need a single finger"}
    set r [dict create first $first last $last top $top bot $bot]

    # Strips that take a via are widened to the via's metal over their whole length, which
    # leaves no notch between the via and the generator's narrower strip.
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$first + $i * $pitch}]
        rect metal1 [expr {$x - 0.13}] $bot [expr {$x + 0.13}] $top
    }

    # drains, odd strips
    for {set i 1} {$i <= $nf} {incr i 2} {
        via1 [expr {$first + $i * $pitch}] [expr {$top - 0.22}]
    }
    set dlast [expr {$first + ($nf % 2 ? $nf : $nf - 1) * $pitch}]
    rect metal2 [expr {$first + $pitch - 0.16}] [expr {$top - 0.38}] [expr {$dlast + 0.16}] [expr {$top - 0.06}]

    # sources, even strips
    set ys [expr {$small ? $top - 0.70 : $bot + 0.22}]
    for {set i 0} {$i <= $nf} {incr i 2} {
        set x [expr {$first + $i * $pitch}]
        if {$small} {rect metal1 [expr {$x - 0.13}] [expr {$ys - 0.16}] [expr {$x + 0.13}] $bot}
        via1 $x $ys
    }
    set slast [expr {$first + ($nf % 2 ? $nf - 1 : $nf) * $pitch}]
    rect metal2 [expr {$first - 0.16}] [expr {$ys - 0.16}] [expr {$slast + 0.16}] [expr {$ys + 0.16}]
    dict set r ys $ys
    dict set r slast $slast

    # gates: top bar, and for alternating contacts a bottom bar and a link on the right
    set gtop [expr {$oy + $gy2}]
    set gbot [expr {$oy + $gy1}]
    set right $last
    if {$nf > 1} {
        set right [expr {$last + 0.45}]
        rect metal1 [expr {$last + 0.28}] [expr {$gbot - 0.03}] $right [expr {$gtop + 0.03}]
        rect metal1 $first [expr {$gbot - 0.03}] $right [expr {$gbot + 0.2}]
    }
    rect metal1 $first [expr {$gtop - 0.2}] $right [expr {$gtop + 0.03}]
    dict set r gate_right $right
    dict set r gate_y [expr {$gtop - 0.085}]

    # body ring, bottom side in m1 (top side for the input pfet)
    if {[dict get $d guard]} {
        lassign [dict get $d ring] rx1 ry1 rx2 ry2
        dict set r ring_bottom [expr {$oy + $ry1 + 0.085}]
        dict set r ring_top [expr {$oy + $ry2 - 0.085}]
        dict set r ring_right [expr {$ox + $rx2}]
    }
    return $r
}

# tie the source bar to the device's own ring at the first strip
proc ring_tie {r} {
    set x [dict get $r first]
    set yr [dict get $r ring_bottom]
    set ys [dict get $r ys]
    if {$ys - $yr < 0.6} {
        rect metal1 [expr {$x - 0.13}] $yr [expr {$x + 0.13}] $ys
    } else {
        via1 $x $yr
        rect metal2 [expr {$x - 0.16}] $yr [expr {$x + 0.16}] $ys
    }
}

# A SIDE
# Draws the unit array, its bus, drivers and switches; labels use the side's letter.
proc side {name top vin} {
    global px py cols rows middle track0 track_pitch max_tracks slot bands band_count groups
    global dev x_vss x_nmos x_vref x_pmos x_swn x_swp rail axis fixed_first fixed_last
    set side [string toupper $name]

    # units, dummies and plates
    for {set j 0} {$j < $rows} {incr j} {
        for {set c 0} {$c < $cols} {incr c} {
            set x [expr {$c * $px}]
            set y [expr {$j * $py}]
            set kind [expr {[info exists slot($j,$c)] ? $slot($j,$c) : "ring"}]
            if {$kind eq "trim"} {
                global trim_um
                set inset [expr {(3.0 - $trim_um) / 2.0}]
                place sigdac_trim [expr {$x + $inset}] [expr {$y + $inset}]
            } else {
                place sigdac_unit $x $y
            }
            rect metal3 [expr {$x - 0.2}] [expr {$y - 0.7}] [expr {$x + 3.65}] [expr {$y + 3.7}]
            if {$kind eq "ring"} {
                # dummy: bottom plate shorted to the top plate, both on the VSS ring
                via3 [expr {$x + 3.46}] [expr {$y + 1.5}]
                rect metal4 [expr {$x + 0.2}] [expr {$y + 0.85}] [expr {$x + 3.65}] [expr {$y + 2.15}]
            }
        }
    }

    # VSS ring in m4
    set ring_left 0.85
    set ring_right [expr {($cols - 1) * $px + 2.15}]
    set ring_top [expr {($rows - 1) * $py + 2.15}]
    foreach j [list 0 [expr {$rows - 1}]] {
        rect metal4 0.2 [expr {$j * $py + 0.85}] [expr {$x_vss + 0.3}] [expr {$j * $py + 2.15}]
        via3 $x_vss [expr {$j * $py + 1.5}]
    }
    foreach c [list 0 [expr {$cols - 1}]] {
        rect metal4 [expr {$c * $px + 0.85}] 0.85 [expr {$c * $px + 2.15}] $ring_top
    }

    # top plate: m4 strip along each row, m5 trunk down the centre
    set trunk [expr {($cols / 2 - 0.5) * $px + 1.5}]
    rect metal5 [expr {$trunk - 0.8}] [expr {$py + 0.5}] [expr {$trunk + 0.8}] [expr {($rows - 1) * $py + 2.5}]
    pin $top metal5 $trunk [expr {($rows - 1) * $py + 2.0}]
    for {set j 1} {$j < $rows - 1} {incr j} {
        set y [expr {$j * $py}]
        if {$j == $middle} {
            set left [expr {min($fixed_first * $px, $trunk - 0.8)}]
            set right [expr {max($fixed_last * $px + 3.0, $trunk + 0.8)}]
            rect metal4 [expr {$left + 0.2}] [expr {$y + 0.85}] [expr {$right - 0.2}] [expr {$y + 2.15}]
            # dummies either side, their top plates on the ring
            if {$fixed_first > 1} {
                rect metal4 $ring_left [expr {$y + 0.85}] [expr {($fixed_first - 1) * $px + 2.8}] [expr {$y + 2.15}]
            }
            if {$fixed_last < $cols - 2} {
                rect metal4 [expr {($fixed_last + 1) * $px + 0.2}] [expr {$y + 0.85}] $ring_right [expr {$y + 2.15}]
            }
        } else {
            rect metal4 [expr {$px + 0.2}] [expr {$y + 0.85}] [expr {($cols - 2) * $px + 2.8}] [expr {$y + 2.15}]
        }
        via4 $trunk [expr {$y + 1.5}]
    }

    # bottom-plate tracks under each row, to the bus columns
    for {set j 1} {$j < $rows - 1} {incr j} {
        set y [expr {$j * $py}]
        set nets {}
        for {set c 1} {$c < $cols - 1} {incr c} {
            set net $slot($j,$c)
            if {$net in {fixed trim dummy}} {set net vss}
            if {$net ni $nets} {lappend nets $net}
        }
        set nets [lsort -command [list apply {{order a b} {
            expr {[lsearch $order $a] - [lsearch $order $b]}}} [concat $bands vss]] $nets]
        if {[llength $nets] > $max_tracks} {error "row $j needs [llength $nets] tracks"}
        set i 0
        foreach net $nets {
            set yt [expr {$y + $track0 + $track_pitch * $i}]
            set xs {}
            for {set c 1} {$c < $cols - 1} {incr c} {
                set here $slot($j,$c)
                if {$here in {fixed trim dummy}} {set here vss}
                if {$here eq $net} {
                    set xv [expr {$c * $px + 3.44}]
                    via2 $xv $yt
                    lappend xs $xv
                }
            }
            if {$net eq "vss"} {
                set xend $x_vss
            } else {
                set k [lsearch $bands $net]
                set xend [bus_x $k]
                lappend bus_y($k) $yt
            }
            rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$yt - 0.14}] [expr {$xend + 0.2}] [expr {$yt + 0.14}]
            via2 $xend $yt
            incr i
        }
    }

    # drivers, one band per bottom-plate net
    set vss_low [expr {0.85}]
    set vss_high [expr {($rows - 1) * $py + 3.3}]
    set vref_high 0
    set mid_low 1e9
    set mid_high -1e9
    for {set k 0} {$k < $band_count} {incr k} {
        set net [lindex $bands $k]
        set group [string range $net 0 end-1]
        set half [string index $net end]
        set spec [dict get $groups $group]
        set yd [expr {($k + 1) * $py + 4.18}]
        set ytop [expr {$yd + 0.22}]
        set stem "${side}_[string toupper $group$half]"

        set n [mos sigdac_pd_$group $x_nmos $ytop]
        ring_tie $n
        rect metal2 [expr {$x_vss - 0.2}] [expr {[dict get $n ys] - 0.16}] [dict get $n first] [expr {[dict get $n ys] + 0.16}]
        via2 $x_vss [dict get $n ys]

        set p [mos sigdac_pu_$group $x_pmos $ytop]
        ring_tie $p
        rect metal2 [expr {$x_vref - 0.2}] [expr {[dict get $p ys] - 0.16}] [dict get $p first] [expr {[dict get $p ys] + 0.16}]
        via2 $x_vref [dict get $p ys]
        set vref_high [expr {max($vref_high, [dict get $p ys] + 0.3)}]
        set right [dict get $p last]

        if {[dict get $spec sampled]} {
            pin PD_$stem metal1 [expr {[dict get $n first] + 0.1}] [dict get $n gate_y]
            pin PU_$stem metal1 [expr {[dict get $p first] + 0.1}] [dict get $p gate_y]

            # input nfet: gate up to an m2 line over the band, to SMP
            set sn [mos sigdac_swn_$group $x_swn $ytop]
            set xg [expr {([dict get $sn first] + [dict get $sn last]) / 2.0}]
            set yg [expr {[dict get $sn gate_y] + 0.185}]
            via1 $xg $yg
            set yh [expr {$ytop + 1.6}]
            rect metal2 [expr {$xg - 0.16}] $yg [expr {$xg + 0.16}] [expr {$yh + 0.16}]
            rect metal2 [expr {$xg - 0.16}] [expr {$yh - 0.16}] [expr {[X $rail(smp)] + 0.2}] [expr {$yh + 0.16}]
            via2 [X $rail(smp)] $yh

            # input pfet: gate bar to SMPB, well ring to VDD
            set sp [mos sigdac_swp_$group $x_swp $ytop]
            set yb [dict get $sp gate_y]
            rect metal1 [dict get $sp last] [expr {$yb - 0.115}] [expr {[X $rail(smpb)] - 0.3}] [expr {$yb + 0.115}]
            via1 [expr {[X $rail(smpb)] - 0.5}] $yb
            rect metal2 [expr {[X $rail(smpb)] - 0.5}] [expr {$yb - 0.13}] [X $rail(smpb)] [expr {$yb + 0.13}]
            via2 [X $rail(smpb)] $yb
            set yr [dict get $sp ring_top]
            rect metal1 [expr {[dict get $sp ring_right] - 0.3}] [expr {$yr - 0.115}] [expr {[X $rail(vdd)] - 0.3}] [expr {$yr + 0.115}]
            via1 [expr {[X $rail(vdd)] - 0.5}] $yr
            rect metal2 [expr {[X $rail(vdd)] - 0.5}] [expr {$yr - 0.13}] [X $rail(vdd)] [expr {$yr + 0.13}]
            via2 [X $rail(vdd)] $yr

            # sources to the input
            foreach s [list $sn $sp] {
                set ys [dict get $s ys]
                rect metal2 [dict get $s first] [expr {$ys - 0.16}] [expr {$rail(vin) + 0.2}] [expr {$ys + 0.16}]
                via2 $rail(vin) $ys
                set mid_low [expr {min($mid_low, $ys)}]
            }
            set mid_high [expr {max($mid_high, $yh, $yr)}]
            set right [dict get $sp last]
        } else {
            # one gate for both devices
            rect metal1 [expr {[dict get $n gate_right] - 0.1}] [expr {$ytop + 0.2}] [expr {[dict get $p first] + 0.1}] [expr {$ytop + 0.43}]
            pin G_$stem metal1 [expr {[dict get $n first] + 0.1}] [dict get $n gate_y]
        }

        # output: one m2 bar over every drain of the band, to its bus column
        rect metal2 [expr {[bus_x $k] - 0.2}] [expr {$yd - 0.16}] [expr {$right + 0.16}] [expr {$yd + 0.16}]
        via2 [bus_x $k] $yd
        lappend bus_y($k) $yd
    }

    # bus columns
    for {set k 0} {$k < $band_count} {incr k} {
        set ys [lsort -real $bus_y($k)]
        rect metal3 [expr {[bus_x $k] - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {[bus_x $k] + 0.2}] [expr {[lindex $ys end] + 0.2}]
    }

    # supply rails of the side
    rect metal3 [expr {$x_vss - 0.3}] $vss_low [expr {$x_vss + 0.3}] $vss_high
    rect metal3 [expr {$x_vref - 0.3}] 1.2 [expr {$x_vref + 0.3}] $vref_high
    via2 $x_vref 1.5
    via2 $x_vss [expr {($rows - 1) * $py + 3.0}]

    # nwells: one over the driver pfets at VREF, one over the input pfets at VDD
    set nlow 1e9
    set nhigh -1e9
    set slow 1e9
    set shigh -1e9
    for {set k 0} {$k < $band_count} {incr k} {
        set group [string range [lindex $bands $k] 0 end-1]
        set ytop [expr {($k + 1) * $py + 4.4}]
        lassign [dict get $dev(sigdac_pu_$group) cell] x1 y1 x2 y2
        lassign [dict get $dev(sigdac_pu_$group) diff] d1 d2 d3 d4
        set nlow [expr {min($nlow, $ytop - $d4 + $y1)}]
        set nhigh [expr {max($nhigh, $ytop - $d4 + $y2)}]
        if {[dict get $groups $group sampled]} {
            lassign [dict get $dev(sigdac_swp_$group) cell] x1 y1 x2 y2
            lassign [dict get $dev(sigdac_swp_$group) diff] d1 d2 d3 d4
            set slow [expr {min($slow, $ytop - $d4 + $y1)}]
            set shigh [expr {max($shigh, $ytop - $d4 + $y2)}]
        }
    }
    rect nwell $x_pmos $nlow [expr {$x_pmos + $::pmos_width}] $nhigh
    rect nwell $x_swp $slow [expr {$x_swp + $::swp_width}] $shigh
    pin $vin metal3 $rail(vin) $mid_low
    rect metal3 [expr {$rail(vin) - 0.3}] [expr {$mid_low - 0.3}] [expr {$rail(vin) + 0.3}] [expr {$mid_high + 0.3}]
    return [list $mid_low $mid_high]
}

# DRAW BOTH SIDES
set flip 0
lassign [side p TOPP VINP] low high
set flip 1
side n TOPN VINN
set flip 0

# SHARED RAILS
foreach name {smpb vdd smp} {
    rect metal3 [expr {$rail($name) - 0.3}] [expr {$low - 0.3}] [expr {$rail($name) + 0.3}] [expr {$high + 0.3}]
    pin [string toupper $name] metal3 $rail($name) $high
}
set x_vref_n [expr {2.0 * $axis - $x_vref}]
set x_vss_n [expr {2.0 * $axis - $x_vss}]
rect metal2 [expr {$x_vref - 0.2}] 1.34 [expr {$x_vref_n + 0.2}] 1.66
set y_join [expr {($rows - 1) * $py + 3.0}]
rect metal2 [expr {$x_vss - 0.2}] [expr {$y_join - 0.16}] [expr {$x_vss_n + 0.2}] [expr {$y_join + 0.16}]
pin VREF metal3 $x_vref 2.0
pin VSS metal3 $x_vss [expr {$y_join - 0.6}]

# WRITE
select top cell
puts "sigdac_array: [lmap v [box values] {expr {$v / 200.0}}] um"
save sigdac_array
gds write sigdac_array.gds
quit -noprompt
