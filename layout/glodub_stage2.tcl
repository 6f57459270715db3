# ============================================================================
# glodub_stage2.tcl  Magic drawing of the second doubler stage
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# One entry a schematic device. Units are drawn as separate single-finger
# devices of w/units each, which LVS merges back into one device.

#   name   device                       w     l     units  gate
set devices {
    XMNA   sky130_fd_pr__nfet_01v8      8     0.15  2      NGA
    XMNB   sky130_fd_pr__nfet_01v8      8     0.15  2      NGB
    XMPA   sky130_fd_pr__pfet_01v8      20    0.2   2      TB
    XMPB   sky130_fd_pr__pfet_01v8      20    0.2   2      TA
    XBYP   sky130_fd_pr__nfet_01v8_lvt  150   0.15  15     VIN
    XNBA   sky130_fd_pr__nfet_01v8      0.5   0.15  1      NGB
    XNBB   sky130_fd_pr__nfet_01v8      0.5   0.15  1      NGA
    XBLA   sky130_fd_pr__nfet_01v8      0.42  2     1      TA
    XBLB   sky130_fd_pr__nfet_01v8      0.42  2     1      TB
    XRSA   sky130_fd_pr__nfet_01v8      1     0.15  1      RG
    XRSB   sky130_fd_pr__nfet_01v8      1     0.15  1      RG
    XCU1   sky130_fd_pr__nfet_01v8      1     0.15  1      RG
    XCU2   sky130_fd_pr__nfet_01v8      1     0.15  1      RM
    XCD    sky130_fd_pr__nfet_01v8_lvt  0.42  0.15  1      VIN
    XRLA   sky130_fd_pr__nfet_01v8      0.42  0.5   1      NGA
    XRLB   sky130_fd_pr__nfet_01v8      0.42  0.5   1      NGB
    XP1A   sky130_fd_pr__pfet_01v8_hvt  4.5   0.15  1      DNAE_N
    XP2A   sky130_fd_pr__pfet_01v8_hvt  4.5   0.15  1      DNA_N
    XN1A   sky130_fd_pr__nfet_01v8      1     0.15  1      DNAE_N
    XN2A   sky130_fd_pr__nfet_01v8      1     0.15  1      DNA_N
    XP1B   sky130_fd_pr__pfet_01v8_hvt  4.5   0.15  1      DNBE_N
    XP2B   sky130_fd_pr__pfet_01v8_hvt  4.5   0.15  1      DNB_N
    XN1B   sky130_fd_pr__nfet_01v8      1     0.15  1      DNBE_N
    XN2B   sky130_fd_pr__nfet_01v8      1     0.15  1      DNB_N
    XPPA   sky130_fd_pr__pfet_01v8_hvt  1     0.15  1      UPA
    XPPA2  sky130_fd_pr__pfet_01v8_hvt  1     0.15  1      STOPB
    XNPA   sky130_fd_pr__nfet_01v8      1     0.15  1      UPA
    XNPA2  sky130_fd_pr__nfet_01v8      1     0.15  1      STOPB
    XPNA   sky130_fd_pr__pfet_01v8_hvt  1     0.15  1      DNA_N
    XPNA2  sky130_fd_pr__pfet_01v8_hvt  1     0.15  1      STOPL
    XNNA   sky130_fd_pr__nfet_01v8      1     0.15  1      DNA_N
    XNNA2  sky130_fd_pr__nfet_01v8      1     0.15  1      STOPL
    XWKA   sky130_fd_pr__nfet_01v8      0.42  1     1      STOP
    XPDA   sky130_fd_pr__pfet_01v8      12    0.2   2      GPA
    XNDA   sky130_fd_pr__nfet_01v8      4     0.15  1      GNA
    XPPB   sky130_fd_pr__pfet_01v8_hvt  1     0.15  1      UPB
    XPPB2  sky130_fd_pr__pfet_01v8_hvt  1     0.15  1      STOPB
    XNPB   sky130_fd_pr__nfet_01v8      1     0.15  1      UPB
    XNPB2  sky130_fd_pr__nfet_01v8      1     0.15  1      STOPB
    XPNB   sky130_fd_pr__pfet_01v8_hvt  1     0.15  1      DNB_N
    XPNB2  sky130_fd_pr__pfet_01v8_hvt  1     0.15  1      STOPL
    XNNB   sky130_fd_pr__nfet_01v8      1     0.15  1      DNB_N
    XNNB2  sky130_fd_pr__nfet_01v8      1     0.15  1      STOPL
    XPPA3  sky130_fd_pr__pfet_01v8_hvt  0.42  0.15  1      STOPB
    XPNA3  sky130_fd_pr__pfet_01v8_hvt  0.42  0.15  1      STOPL
    XPPB3  sky130_fd_pr__pfet_01v8_hvt  0.42  0.15  1      STOPB
    XPNB3  sky130_fd_pr__pfet_01v8_hvt  0.42  0.15  1      STOPL
    XWKB   sky130_fd_pr__nfet_01v8      0.42  1     1      STOP
    XSTP   sky130_fd_pr__pfet_01v8_hvt  1     0.15  1      STOP
    XSTN   sky130_fd_pr__nfet_01v8      0.5   0.15  1      STOP
    XSLP   sky130_fd_pr__pfet_01v8_hvt  1     0.15  1      STOP
    XSLN   sky130_fd_pr__nfet_01v8      0.42  8     1      STOP
    XSLC   sky130_fd_pr__nfet_01v8      2     2     1      STOPL
    XPDB   sky130_fd_pr__pfet_01v8      12    0.2   2      GPB
    XNDB   sky130_fd_pr__nfet_01v8      4     0.15  1      GNB
    XNEQ   sky130_fd_pr__nfet_01v8      4     0.15  1      EQ
    XPEQ   sky130_fd_pr__pfet_01v8_hvt  8     0.15  1      EQB
}

#   name   w     l
set capacitor {31.5 31.5}

# ----------------------------------------------------------------------------
# Transistor row
# ----------------------------------------------------------------------------
# Each group shares one body net on its guard rings. A unit is
# {device left right}, the nets of its left and right diffusion, and the gap
# is the space from the previous group's ring. The matched pairs are
# A B B A, mirrored about their centre. The booster, bleeder and reset pairs
# and the boost clock gates are placed outside those units, A before B and
# mirrored as well. The reset gate's diode stack ends the p-well group.

#   group        body   gap   units
set groups {
    island_n     VIN    2.0   {{XMNA TA VIN} {XMNB TB VIN} {XMNB VIN TB} {XMNA VIN TA}
                               {XBYP VIN VOUT} {XBYP VOUT VIN} {XBYP VIN VOUT} {XBYP VOUT VIN}
                               {XBYP VIN VOUT} {XBYP VOUT VIN} {XBYP VIN VOUT} {XBYP VOUT VIN}
                               {XBYP VIN VOUT} {XBYP VOUT VIN} {XBYP VIN VOUT} {XBYP VOUT VIN}
                               {XBYP VIN VOUT} {XBYP VOUT VIN} {XBYP VIN VOUT}
                               {XNBA NGA VIN} {XNBB VIN NGB}
                               {XBLA NGA VIN} {XBLB VIN NGB} {XRSA NGA VIN} {XRSB VIN NGB}
                               {XRLA RG VIN} {XRLB VIN RG}
                               {XCD VIN RG} {XCU1 RG RM} {XCU2 RM VIN}}
    island_p     VOUT   1.5   {{XMPA TA VOUT} {XMPB TB VOUT} {XMPB VOUT TB} {XMPA VOUT TA}}
    boost_n      VSS    3.5   {{XN1A VSS KA} {XN2A KA VSS} {XN2B VSS KB} {XN1B KB VSS}}
    boost_p      VDD    2.5   {{XP1A VDD PKA} {XP2A PKA KA} {XP2B KB PKB} {XP1B PKB VDD}}
    driver_n     VSS    2.5   {{XNPA2 VSS MPA} {XNPA MPA GPA} {XNNA2 VSS MNA} {XNNA MNA GNA} {XWKA VSS BA}
                               {XNDA BA VSS} {XNEQ BA BB} {XNDB VSS BB} {XWKB BB VSS} {XNNB GNB MNB}
                               {XNNB2 MNB VSS} {XNPB GPB MPB} {XNPB2 MPB VSS} {XSTN STOPB VSS}
                               {XSLN STOPL VSS} {XSLC VSS VSS}}
    driver_p     VDD    2.5   {{XPPA3 MPA VDD} {XPNA3 VDD MNA}
                               {XPPA GPA VDD} {XPPA2 VDD GPA} {XPNA GNA VDD} {XPNA2 VDD GNA}
                               {XPEQ BA BB} {XPNB2 GNB VDD} {XPNB VDD GNB} {XPPB2 GPB VDD}
                               {XPPB VDD GPB} {XPNB3 MNB VDD} {XPPB3 VDD MPB}
                               {XSTP STOPB VDD} {XSLP STOPL VDD}}
    driver_pump  VPUMP  2.0   {{XPDA BA VPUMP} {XPDB BB VPUMP} {XPDB VPUMP BB} {XPDA VPUMP BA}}
}
set unit_gap 0.7

# left edge of the deep n-well island, and the space from the last island
# ring to the island's edge
set island_x0  14.0
set island_end 1.5

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
# Metal 3 tracks above the row carry the gates, those below the diffusions
# and bodies. Nets in both channels are joined by metal 4 straps, NGA, NGB
# and RG by their capacitors' risers. Each track runs only between its
# outermost vias. NGA and NGB are kept apart, by VIN above the row and by KA
# and KB below it with each clock beside its own gate, to keep one gate's
# boost edge off the other.

set upper_nets {NGA VIN NGB TB TA UPA DNA_N UPB DNB_N DNAE_N DNBE_N EQ EQB GPA GNA GPB GNB RG RM STOP STOPB STOPL}
set lower_nets {TA TB VIN VOUT GPA GNA GPB GNB BA BB VDD VPUMP VSS PKA PKB NGA KA KB NGB RG RM STOP MPA MNA MPB MNB STOPB STOPL}
set straps     {VIN GPA GNA GPB GNB RM STOP STOPB STOPL}
set strap_gap  1.5
set track_y0   9.5
set track_step 1.0

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Two rows of four units, A B B A over B A A B. Top plates join on metal 5,
# TA above and below the rows and TB between them, so that neither bus
# crosses the other capacitor's plates. Bottom plates join on metal 4, BA
# between the rows and BB above and below them.

set cap_rows   {{A B B A} {B A A B}}
set cap_x0     30.0
set cap_pitch  35.0
set cap_y      {83.0 49.0}
set ta_x       6.0
set tb_x       166.5
set bb_x       10.0
set ba_x       170.5

# ----------------------------------------------------------------------------
# Boost capacitors
# ----------------------------------------------------------------------------
# XCBA and XCBB stand side by side below the substrate ring, centred under the
# boost clock gates, and the reset capacitor XCR one pitch to the left of XCBA.
# Each top plate rises on metal 4 to both of its tracks, and each bottom plate
# contact to its own lower track.

#   name   top   bottom  w    l    slot
set boost_units {
    XCBA   NGA   KA      9    9    -0.5
    XCBB   NGB   KB      9    9     0.5
    XCR    RG    STOP    3    3    -1.5
}
set boost_pitch 14.0
set boost_drop  8.5

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Vias are painted last, over the finished metal. Metal painted across a
# contact afterwards left its cuts short of their enclosure.

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

set vias {}
proc via {layer x0 y0 x1 y1} {
    global vias
    lappend vias [list $layer $x0 $y0 $x1 $y1]
}

proc via_at {layer x y half} {
    via $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc track {channel net} {
    global upper_nets lower_nets track_y0 track_step
    if {$channel eq "upper"} {
        return [expr {$track_y0 + $track_step * [lsearch $upper_nets $net]}]
    }
    return [expr {-$track_y0 - $track_step * [lsearch $lower_nets $net]}]
}

set spans {}
proc reach {channel net x} {
    global spans
    set key "$channel $net"
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] x0 x1
        dict set spans $key [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

# metal 2 from a terminal at height y to its net's track, via to metal 3
proc wire {channel net x0 x1 y} {
    set yt [track $channel $net]
    set xc [expr {($x0 + $x1) / 2.0}]
    if {$y > $yt} {
        rect m2 $x0 [expr {$yt - 0.21}] $x1 $y
    } else {
        rect m2 $x0 $y $x1 [expr {$yt + 0.21}]
    }
    rect m2 [expr {$xc - 0.16}] [expr {$yt - 0.21}] [expr {$xc + 0.16}] [expr {$yt + 0.21}]
    via_at via2 $xc $yt 0.16
    reach $channel $net $xc
}

# well or substrate tie: li pad at (x, y), via to metal 2 on the side dir
proc tie {net x y dir} {
    set y0 [expr {$y - 0.25 * $dir}]
    set y1 [expr {$y + 1.5 * $dir}]
    rect li [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect m1 [expr {$x - 0.25}] [expr {min($y0, $y1)}] [expr {$x + 0.25}] [expr {max($y0, $y1)}]
    via_at mcon $x $y 0.15
    set ya [expr {$y + 0.7 * $dir}]
    set yb [expr {$y + 1.4 * $dir}]
    via via1 [expr {$x - 0.18}] [expr {min($ya, $yb)}] [expr {$x + 0.18}] [expr {max($ya, $yb)}]
    wire lower $net [expr {$x - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.67 * $dir}]
}

# metal 3 up to a metal 5 line of width 1.6 at x
proc stack5 {channel net x} {
    set xc [expr {$x + 0.8}]
    set y [track $channel $net]
    via_at via4 $xc $y 0.59
    via_at via3 $xc $y 0.2
    reach $channel $net $xc
}

set cells {}
proc device_cell {device w l} {
    global cells
    set key "$device $w $l"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::$device \
            w $w l $l nf 1 botc 0]
    }
    return [dict get $cells $key]
}

proc device_spec {name} {
    global devices
    return [lrange $devices [expr {[lsearch $devices $name] + 1}] end]
}

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

snap internal
cellname create glodub_stage2
load glodub_stage2
box 0 0 0 0

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# The generator draws each unit with its diffusion centre 0.155 um (nfet) or
# 0.18 um (pfet) below the cell origin once the lower gate contact is left
# off, and its gate contact 0.16 um or 0.205 um above the diffusion. Ring
# half-width is l/2 + 0.8 um.

set count {}
set x $island_x0
set edges {}
foreach {group body gap units} $groups {
    set left [expr {$x + $gap}]
    set x $left
    set tallest 0
    foreach unit $units {
        lassign $unit name net_left net_right
        lassign [device_spec $name] device w l fingers gate
        set wu [expr {double($w) / $fingers}]
        set tallest [expr {max($tallest, $wu)}]
        set half [expr {$l / 2.0 + 0.8}]
        set cx [expr {$x + $half}]
        if {[string match *pfet* $device]} {
            set offset 0.18
            set gap_pad 0.205
        } else {
            set offset 0.155
            set gap_pad 0.16
        }

        dict incr count $name
        box 0 0 0 0
        getcell [device_cell $device $wu $l] child 0 0 parent [um $cx] [um $offset]
        identify ${name}_[dict get $count $name]

        # diffusion strips, widened outward to take a via
        set top [expr {$wu / 2.0}]
        set inner [expr {$l / 2.0 + 0.03}]
        set outer [expr {$l / 2.0 + 0.29}]
        foreach {side net} [list -1 $net_left 1 $net_right] {
            set xa [expr {$cx + $side * $inner}]
            set xb [expr {$cx + $side * $outer}]
            set x0 [expr {min($xa, $xb)}]
            set x1 [expr {max($xa, $xb)}]
            rect m1 $x0 -$top $x1 $top
            rect m2 $x0 -$top $x1 $top
            via via1 $x0 [expr {-$top + 0.03}] $x1 [expr {$top - 0.03}]
            wire lower $net $x0 $x1 [expr {-$top + 0.03}]
        }

        # gate contact
        set pad [expr {$top + $gap_pad}]
        via via1 [expr {$cx - 0.145}] $pad [expr {$cx + 0.145}] [expr {$pad + 0.32}]
        wire upper $gate [expr {$cx - 0.145}] [expr {$cx + 0.145}] $pad

        set x [expr {$cx + $half + $unit_gap}]
    }
    set right [expr {$x - $unit_gap}]
    set x $right
    dict set edges $group [list $left $right $tallest]

    # body tie beside the group's ring
    rect li [expr {$left - 0.45}] -0.35 $left 0.35
    tie $body [expr {$left - 0.45}] 0 -1

    # one well a PMOS group
    if {[string match *pfet* $device]} {
        rect nwell [expr {$left - 0.2}] [expr {-$tallest / 2.0 - 0.9}] \
            [expr {$right + 0.2}] [expr {$tallest / 2.0 + 1.25}]
    }
}

# ----------------------------------------------------------------------------
# Deep n-well island
# ----------------------------------------------------------------------------
# The PMOS well runs on to the island's ring, both on VOUT.

lassign [dict get $edges island_n] - - pwell_tallest
lassign [dict get $edges island_p] nwell_left nwell_right nwell_tallest
set tallest [expr {max($pwell_tallest, $nwell_tallest)}]
set ix0 $island_x0
set ix1 [expr {$nwell_right + $island_end}]
set iy0 [expr {-$tallest / 2.0 - 2.4}]
set iy1 [expr {$tallest / 2.0 + 2.75}]
box [um $ix0] [um $iy0] [um $ix1] [um $iy1]
sky130::deep_nwell_draw
rect nwell [expr {$nwell_left - 0.2}] [expr {$iy0 + 0.5}] [expr {$ix1 + 0.1}] [expr {$iy1 - 0.5}]
set tie_x [expr {$ix0 + 0.6}]
set tie_y [expr {$iy0 - 0.085 - 0.6}]
rect li [expr {$tie_x - 0.2}] $tie_y [expr {$tie_x + 0.2}] [expr {$iy0 - 0.085}]
tie VOUT $tie_x $tie_y -1

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

lassign [dict get $edges driver_pump] - pump_right
set sx0 [expr {$ix0 - 2.0}]
set sx1 [expr {$pump_right + 1.5}]
set sy0 [expr {[track lower [lindex $lower_nets end]] - 1.5}]
set sy1 [expr {[track upper [lindex $upper_nets end]] + 1.5}]
box [um $sx0] [um $sy0] [um $sx1] [um $sy1]
sky130::subconn_guard_draw
set tie_x [expr {$sx0 + 1.0}]
set tie_y [expr {$sy0 - 0.085 - 0.6}]
rect li [expr {$tie_x - 0.2}] $tie_y [expr {$tie_x + 0.2}] [expr {$sy0 - 0.085}]
tie VSS $tie_x $tie_y 1

# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------

set x [expr {$sx1 + $strap_gap}]
foreach net $straps {
    set yu [track upper $net]
    set yl [track lower $net]
    rect m4 $x [expr {$yl - 0.25}] [expr {$x + 0.5}] [expr {$yu + 0.25}]
    via_at via3 [expr {$x + 0.25}] $yu 0.2
    via_at via3 [expr {$x + 0.25}] $yl 0.2
    reach upper $net [expr {$x + 0.25}]
    reach lower $net [expr {$x + 0.25}]
    set x [expr {$x + $strap_gap}]
}

# ----------------------------------------------------------------------------
# Boost capacitor units
# ----------------------------------------------------------------------------
# Unit geometry as for the pump units below, at each unit's own size.

lassign [dict get $edges boost_n] boost_left
lassign [dict get $edges boost_p] - boost_right
set centre [expr {($boost_left + $boost_right) / 2.0}]
set by [expr {$sy0 - $boost_drop}]
set boost_cells {}

foreach {name top bottom bw bl slot} $boost_units {
    if {![dict exists $boost_cells "$bw $bl"]} {
        dict set boost_cells "$bw $bl" [magic::gencell_makecell \
            sky130::sky130_fd_pr__cap_mim_m3_1 w $bw l $bl nx 1 ny 1]
    }
    set riser0 [expr {$bw / 2.0 - 2.5}]
    set riser1 [expr {$bw / 2.0 - 2.0}]
    set contact0 [expr {$bw / 2.0 + 0.43}]
    set contact1 [expr {$bw / 2.0 + 0.93}]
    set contact_y [expr {$bl / 2.0 + 0.14}]

    set cx [expr {$centre + $slot * $boost_pitch}]
    box 0 0 0 0
    getcell [dict get $boost_cells "$bw $bl"] child 0 0 parent [um $cx] [um $by]
    identify $name

    # top plate to both of its tracks
    set xr [expr {$cx + ($riser0 + $riser1) / 2.0}]
    rect m4 [expr {$cx + $riser0}] $by [expr {$cx + $riser1}] [expr {[track upper $top] + 0.25}]
    foreach channel {upper lower} {
        via_at via3 $xr [track $channel $top] 0.2
        reach $channel $top $xr
    }

    # bottom plate contact to its track
    set xr [expr {$cx + ($contact0 + $contact1) / 2.0}]
    rect m4 [expr {$cx + $contact0}] [expr {$by + $contact_y - 0.5}] \
        [expr {$cx + $contact1}] [expr {[track lower $bottom] + 0.25}]
    via_at via3 $xr [track lower $bottom] 0.2
    reach lower $bottom $xr
}

# ----------------------------------------------------------------------------
# Capacitor units
# ----------------------------------------------------------------------------
# Unit geometry about the generator's origin: top plate metal 4 from
# -(w/2 + 0.535) to w/2 - 0.925, and the bottom plate's metal 4 contact from
# w/2 + 0.43 to w/2 + 0.91, reaching l/2 + 0.14 up and down.

lassign $capacitor cw cl
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $cw l $cl nx 1 ny 1]
set strip0 [expr {$cw / 2.0 + 0.43}]
set strip1 [expr {$cw / 2.0 + 0.91}]
set reach_y [expr {$cl / 2.0 + 0.14}]
set plate0 [expr {-$cw / 2.0 + 2.0}]
set plate1 [expr {$cw / 2.0 - 3.0}]

lassign $cap_y ry1 ry2
set ba_y [expr {($ry1 + $ry2) / 2.0}]
set bb_top [expr {$ry1 + $reach_y + 1.0}]
set bb_bottom [expr {$ry2 - $reach_y - 1.0}]

set ta_top [expr {$ry1 + $reach_y + 3.0}]
set ta_bottom [expr {$ry2 - $reach_y - 3.0}]
set tb_y $ba_y

set unit_count {A 0 B 0}
set bus_ends {}
foreach row $cap_rows y $cap_y {
    set col 0
    foreach side $row {
        set cx [expr {$cap_x0 + $cap_pitch * $col}]
        dict incr unit_count $side
        box 0 0 0 0
        getcell $cap_cell child 0 0 parent [um $cx] [um $y]
        identify XC${side}[dict get $unit_count $side]

        # top plate to its metal 5 bus, TA outside the rows and TB between
        if {$side eq "B"} {
            set bus $tb_y
        } elseif {$y == $ry1} {
            set bus $ta_top
        } else {
            set bus $ta_bottom
        }
        set yp [expr {$bus > $y ? $y + 8.0 : $y - 8.0}]
        rect m5 [expr {$cx + $plate0}] [expr {$yp - 2.0}] [expr {$cx + $plate1}] [expr {$yp + 2.0}]
        rect m5 [expr {$cx - 1.5}] [expr {min($yp, $bus)}] [expr {$cx + 1.5}] [expr {max($yp, $bus)}]
        via via4 [expr {$cx + $plate0}] [expr {$yp - 1.7}] [expr {$cx + $plate1}] [expr {$yp + 1.7}]
        dict lappend bus_ends $bus $cx

        # bottom plate contact to its metal 4 bus
        set xs0 [expr {$cx + $strip0}]
        set xs1 [expr {$cx + $strip1}]
        if {$side eq "A" && $y == $ry1} {
            rect m4 $xs0 [expr {$ba_y - 0.5}] $xs1 [expr {$y - $reach_y + 0.1}]
        } elseif {$side eq "A"} {
            rect m4 $xs0 [expr {$y + $reach_y - 0.1}] $xs1 [expr {$ba_y + 0.5}]
        } elseif {$y == $ry1} {
            rect m4 $xs0 [expr {$y + $reach_y - 0.1}] $xs1 [expr {$bb_top + 0.5}]
        } else {
            rect m4 $xs0 [expr {$bb_bottom - 0.5}] $xs1 [expr {$y - $reach_y + 0.1}]
        }
        incr col
    }
}

# top plate buses, TA to the left and TB to the right
foreach bus [list $ta_top $ta_bottom] {
    set xs [lsort -real [dict get $bus_ends $bus]]
    rect m5 $ta_x [expr {$bus - 1.0}] [expr {[lindex $xs end] + 1.5}] [expr {$bus + 1.0}]
}
set xs [lsort -real [dict get $bus_ends $tb_y]]
rect m5 [expr {[lindex $xs 0] - 1.5}] [expr {$tb_y - 1.0}] [expr {$tb_x + 1.6}] [expr {$tb_y + 1.0}]
set bottom [expr {[track lower TB] - 1.0}]
rect m5 $ta_x $bottom [expr {$ta_x + 1.6}] [expr {$ta_top + 1.0}]
rect m5 $tb_x $bottom [expr {$tb_x + 1.6}] [expr {$tb_y + 1.0}]
foreach channel {upper lower} {
    stack5 $channel TA $ta_x
    stack5 $channel TB $tb_x
}

# bottom plate buses
set ba_track [track lower BA]
set bb_track [track lower BB]
rect m4 [expr {$cap_x0 + $strip0}] [expr {$ba_y - 0.5}] [expr {$ba_x + 1.0}] [expr {$ba_y + 0.5}]
rect m4 $ba_x [expr {$ba_track - 0.25}] [expr {$ba_x + 1.0}] [expr {$ba_y + 0.5}]
via_at via3 [expr {$ba_x + 0.5}] $ba_track 0.2
reach lower BA [expr {$ba_x + 0.5}]
rect m4 $bb_x [expr {$bb_top - 0.5}] [expr {$cap_x0 + $cap_pitch * 2 + $strip1}] [expr {$bb_top + 0.5}]
rect m4 $bb_x [expr {$bb_bottom - 0.5}] [expr {$cap_x0 + $cap_pitch * 3 + $strip1}] [expr {$bb_bottom + 0.5}]
rect m4 $bb_x [expr {$bb_track - 0.25}] [expr {$bb_x + 1.0}] [expr {$bb_top + 0.5}]
via_at via3 [expr {$bb_x + 0.5}] $bb_track 0.2
reach lower BB [expr {$bb_x + 0.5}]

# ----------------------------------------------------------------------------
# Tracks and vias
# ----------------------------------------------------------------------------

dict for {key span} $spans {
    lassign $key channel net
    lassign $span x0 x1
    set y [track $channel $net]
    rect m3 [expr {$x0 - 0.4}] [expr {$y - 0.25}] [expr {$x1 + 0.4}] [expr {$y + 0.25}]
}

foreach item $vias {
    lassign $item layer x0 y0 x1 y1
    rect $layer $x0 $y0 $x1 $y1
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Labels on the left end of each port's track, in the schematic's order.

set index 0
foreach {net channel} {VIN upper VOUT lower UPA upper UPB upper DNA_N upper
                       DNB_N upper DNAE_N upper DNBE_N upper EQ upper EQB upper
                       STOP lower VPUMP lower VDD lower VSS lower} {
    set x0 [expr {[lindex [dict get $spans "$channel $net"] 0] - 0.4}]
    set y [track $channel $net]
    box [um $x0] [um [expr {$y - 0.25}]] [um [expr {$x0 + 0.5}]] [um [expr {$y + 0.25}]]
    label $net c m3
    port make [incr index]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/glodub_stage2.gds
quit -noprompt
