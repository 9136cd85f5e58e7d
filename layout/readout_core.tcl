# ----------------------------------------------------------------------------
# readout_core.tcl  Magic layout of the readout core
# ----------------------------------------------------------------------------

# Units are microns. Each half holds one follower with the switches of its line. The right half
# is the left one mirrored, so BUSN and BUSP see the same wiring. Wires run in three layers:
# Metal2 from a terminal to its track, Metal3 tracks along a row, Metal4 spines across rows.

set top  readout_core
set half readout_half

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc fmt {v} { return [format "%.3fum" $v] }

proc rect {layer x1 y1 x2 y2} {
    box [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# One cut of Via1 to Via4 with 0.05 of metal around it on both layers
array set below {via1 metal1 via2 metal2 via3 metal3 via4 metal4}
array set above {via1 metal2 via2 metal3 via3 metal4 via4 metal5}
proc via {type x y} {
    square $::below($type) $x $y 0.3
    square $::above($type) $x $y 0.3
    square $type $x $y 0.2
}

# TopVia1 from Metal5 to TopMetal1, and TopVia2 from TopMetal1 to TopMetal2
proc topvia1 {x y} {
    square metal5 $x $y 0.8
    square metal6 $x $y 1.7
    square via5 $x $y 0.62
}

proc topvia2 {x y} {
    square metal6 $x $y 2.0
    square metal7 $x $y 2.0
    square via6 $x $y 2.0
}

proc vline {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hline {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [fmt $x] [fmt $y]
    identify $name
}

proc label_at {layer x y text} {
    box [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    label $text n $layer
    port make
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# Each transistor has its own guard ring and gate contacts on top only, so sources and drains
# leave downwards and gates upwards. The ring's centre line is the cell's fixed box. Rings keep
# 0.75 from the device on top and bottom, since the tap implant must stay 0.4 from a thick-oxide
# gate, and do not share sides, since their contact grids differ and would merge into bars.
proc transistor_cell {type w l nf} {
    set key "$type/$w/$l/$nf"
    if {[info exists ::cells($key)]} { return $::cells($key) }
    set finger [expr {double($w) / $nf}]
    box 0 0 0 0
    magic::gencell sg13g2::$type generated w $finger l $l nf $nf botc 0 guard 1 set_y_to_guard 0.75
    set cell [instance list celldef generated]
    select cell generated
    delete
    load $cell
    set fixed [property FIXED_BBOX]
    load $::edit_cell

    # Finger pitch is the gate length plus two contact spacings and a contact. The diffusion
    # sits 0.095 below the ring's centre, which leaves room for the gate contacts above.
    set pitch [expr {$l + 0.38}]
    set geometry [dict create cell $cell nf $nf w $finger \
        half_x [lindex $fixed 2] half_y [lindex $fixed 3] \
        sd_x [expr {-$nf * $pitch / 2.0}] pitch $pitch sd_y -0.095 \
        gate_x [expr {-($nf - 1) * $pitch / 2.0}] gate_y [expr {$finger / 2.0 + 0.125}]]
    set ::cells($key) $geometry
    return $geometry
}

# ----------------------------------------------------------------------------
# Half: one follower and the switches of its line
# ----------------------------------------------------------------------------

# Device: name type w l nf drain gate source. Generic net names stand for this side's line.
set nmos_row {
    {MBUSAN  sg13_hv_nmos 8   0.45 2 BUS  BUSA  CAPA}
    {MBUSBN  sg13_hv_nmos 8   0.45 2 BUS  BUSB  CAPB}
    {MFN     sg13_hv_nmos 6   0.45 1 OUT  FBUS  BUS}
    {MNO     sg13_hv_nmos 24  0.5  4 OUT  Y     VSS}
    {MN10    sg13_hv_nmos 8   1    1 ZB   YA    VSS}
    {MN12    sg13_hv_nmos 8   1    1 Y    VCN   ZB}
    {MN11    sg13_hv_nmos 8   1    1 YA   VCN   ZA}
    {MN9     sg13_hv_nmos 8   1    1 ZA   YA    VSS}
    {MN1     sg13_hv_nmos 4   0.5  1 XA   OUT   TN}
    {MN2     sg13_hv_nmos 4   0.5  1 XB   FOL   TN}
    {MNT     sg13_hv_nmos 4   1    1 TN   NS    VSS}
    {MNS     sg13_hv_nmos 4   1    1 NS   NS    VSS}
    {MNW2    sg13_hv_nmos 4   1    1 VSWM VSWM  VSS}
    {MNW1    sg13_hv_nmos 4   1    1 VSW  VSW   VSWM}
    {MNC     sg13_hv_nmos 1   3    1 VCN  VCN   VSS}
    {MNV     sg13_hv_nmos 1   3    1 VCP  VCN   VSS}
    {MRN     sg13_hv_nmos 1   0.45 1 FOL  FRST  VPRE}
    {MSELAN  sg13_hv_nmos 1   0.45 1 FOL  SELA  CAPA}
    {MSELBN  sg13_hv_nmos 1   0.45 1 FOL  SELB  CAPB}
    {MACQAN  sg13_hv_nmos 6   0.45 1 FILT ACQA  CAPA}
    {MACQBN  sg13_hv_nmos 6   0.45 1 FILT ACQB  CAPB}
}

set pmos_row {
    {MBUSAP  sg13_hv_pmos 20  0.45 4 BUS  BUSAB CAPA}
    {MBUSBP  sg13_hv_pmos 20  0.45 4 BUS  BUSBB CAPB}
    {MFP     sg13_hv_pmos 15  0.45 2 OUT  FBUSB BUS}
    {MPO     sg13_hv_pmos 104 1    8 OUT  IBIAS AVDD}
    {MP8     sg13_hv_pmos 8   1    1 Y    VCP   XB}
    {MP7     sg13_hv_pmos 8   1    1 YA   VCP   XA}
    {MP6     sg13_hv_pmos 12.8 1   2 XB   IBIAS AVDD}
    {MP5     sg13_hv_pmos 12.8 1   2 XA   IBIAS AVDD}
    {MPT     sg13_hv_pmos 12.8 1   2 TP   IBIAS AVDD}
    {MPW     sg13_hv_pmos 4   1    1 VSW  IBIAS AVDD}
    {MPC     sg13_hv_pmos 4   1    1 VCN  IBIAS AVDD}
    {MPB     sg13_hv_pmos 8   1    1 IBIAS IBIAS AVDD}
    {MPV     sg13_hv_pmos 1   4    1 VCP  VCP   AVDD}
    {MRP     sg13_hv_pmos 2   0.45 1 FOL  FRSTB VPRE}
    {MSELAP  sg13_hv_pmos 2   0.45 1 FOL  SELAB CAPA}
    {MSELBP  sg13_hv_pmos 2   0.45 1 FOL  SELBB CAPB}
    {MACQAP  sg13_hv_pmos 15  0.45 2 FILT ACQAB CAPA}
    {MACQBP  sg13_hv_pmos 15  0.45 2 FILT ACQBB CAPB}
}

# The input pair and its tail switch sit in their own well, tied to the tail
set pmos_tail_group {
    {MP1     sg13_hv_pmos 10  0.5  2 ZA   OUT   TP}
    {MP2     sg13_hv_pmos 10  0.5  2 ZB   FOL   TP}
    {MSW     sg13_hv_pmos 10  0.5  2 NS   VSW   TP}
}

# Nets that leave the half: at the bottom edge, or at the top edge for the sample caps and ground
set bottom_nets {AVDD VSS FILT VPRE IBIAS BUS FRST FRSTB FBUS FBUSB
                 ACQA ACQAB ACQB ACQBB SELA SELAB SELB SELBB BUSA BUSAB BUSB BUSBB}
set top_nets    {CAPA CAPB VSS}

# Geometry of the half
set track_pitch  0.6
set spine_pitch  0.8
set group_gap    4.0
set ring_gap     1.0
set band_gap     1.0
set edge_margin  3.0

# ----------------------------------------------------------------------------
# Half: placement
# ----------------------------------------------------------------------------

load $half
set edit_cell $half

# terminals(net) holds {band x y} for each Metal2 end that reaches a track
array unset terminals
set devices {}

proc place_row {groups base x0} {
    set x $x0
    set top_y $base
    foreach group $groups {
        lassign $group body list
        foreach device $list {
            lassign $device name type w l nf drain gate source
            set geometry [transistor_cell $type $w $l $nf]
            set half_x [dict get $geometry half_x]
            set half_y [dict get $geometry half_y]
            set cx [expr {$x + $half_x}]
            set cy [expr {$base + $half_y}]
            place [dict get $geometry cell] $name $cx $cy
            lappend ::devices [list $name $geometry $cx $cy $drain $gate $source $body]
            lappend ::body_taps [list $body $x $base]
            set x [expr {$x + 2 * $half_x + $::ring_gap}]
            set top_y [expr {max($top_y, $base + 2 * $half_y)}]
        }
        set x [expr {$x + $::group_gap}]
    }
    return [list $x $top_y]
}

set body_taps {}
set row_x0 [expr {$edge_margin + 2 * $spine_pitch}]

# Bands from the bottom: passives, nmos sources and drains, nmos, nmos gates, pmos sources and
# drains, pmos, pmos gates. Track counts are fixed before placing, so the bands do not move.
set passive_y0  2.0
set passive_h   28.0
set nmos_sd_tracks 10
set nmos_g_tracks  6
set pmos_sd_tracks 10
set pmos_g_tracks  6

set nmos_sd_top [expr {$passive_y0 + $passive_h + $nmos_sd_tracks * $track_pitch}]
set nmos_base   [expr {$nmos_sd_top + $band_gap}]
lassign [place_row [list [list VSS $nmos_row]] $nmos_base $row_x0] nmos_end nmos_top
set nmos_g_bottom [expr {$nmos_top + $band_gap}]
set pmos_sd_top [expr {$nmos_g_bottom + ($nmos_g_tracks + $pmos_sd_tracks) * $track_pitch + 3.0}]
set pmos_base   [expr {$pmos_sd_top + $band_gap + 1.0}]
lassign [place_row [list [list AVDD $pmos_row] [list TP $pmos_tail_group]] $pmos_base $row_x0] \
    pmos_end pmos_top
set pmos_g_bottom [expr {$pmos_top + $band_gap + 0.6}]

# ----------------------------------------------------------------------------
# Half: terminals to tracks
# ----------------------------------------------------------------------------

# Band names: nsd ng psd pg. Each terminal is a Metal2 line from the device to its band.
foreach device $devices {
    lassign $device name geometry cx cy drain gate source body
    set nf    [dict get $geometry nf]
    set pitch [dict get $geometry pitch]
    set w     [dict get $geometry w]
    set kind  [expr {[string match *nmos* [dict get $geometry cell]] ? "n" : "p"}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + [dict get $geometry sd_x] + $i * $pitch}]
        set y [expr {$cy + [dict get $geometry sd_y] - $w / 2.0 + 0.2}]
        set net [expr {$i % 2 == 0 ? $drain : $source}]
        lappend terminals($net) [list ${kind}sd $x $y]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$cx + [dict get $geometry gate_x] + $i * $pitch}]
        set y [expr {$cy + [dict get $geometry gate_y]}]
        lappend terminals($gate) [list ${kind}g $x $y]
    }
}

foreach tap $body_taps {
    lassign $tap net x y
    set band [expr {$net eq "VSS" ? "nsd" : "psd"}]
    square metal1 $x $y 0.3
    via via1 $x $y
    lappend terminals($net) [list $band $x $y]
}

# ----------------------------------------------------------------------------
# Half: passives
# ----------------------------------------------------------------------------

# The zero resistor stands upright left of the Miller cap. No via may sit under the cap, so its
# bottom plate reaches the resistor's spine through a Metal5 stub.
box 0 0 0 0
magic::gencell sg13g2::rppd generated w 1 l 25 bar 0 guard 0
set rppd_cell [instance list celldef generated]
select cell generated
delete
box 0 0 0 0
magic::gencell sg13g2::cap_cmim generated w 18.2 l 18.2
set miller_cell [instance list celldef generated]
select cell generated
delete

set rz_x  [expr {$row_x0 + 2.0}]
set rz_y  [expr {$passive_y0 + $passive_h / 2.0}]
place $rppd_cell XRZ $rz_x $rz_y
set rz_top    [expr {$rz_y + 12.78}]
set rz_bottom [expr {$rz_y - 12.78}]

set cc_x [expr {$rz_x + 3.0 + 9.7}]
set cc_y $rz_y
place $miller_cell XCC $cc_x $cc_y

# Fixed spines: OUT on the resistor's top end, CZ beside its lower end, Y right of the cap
set fixed_spine(OUT) $rz_x
set fixed_spine(CZ)  [expr {$rz_x + 1.6}]
set fixed_spine(Y)   [expr {$cc_x + 9.7 + 3.0}]

via via2 $rz_x $rz_top
via via3 $rz_x $rz_top
vline metal3 $rz_x [expr {$rz_top - 0.25}] [expr {$rz_top + 0.25}] 0.3
via via2 $rz_x $rz_bottom
hline metal3 $rz_bottom $rz_x $fixed_spine(CZ) 0.3
via via3 $fixed_spine(CZ) $rz_bottom
via via4 $fixed_spine(CZ) $cc_y
hline metal5 $cc_y [expr {$fixed_spine(CZ) - 0.15}] [expr {$cc_x - 9.0}] 0.3
vline metal4 $fixed_spine(CZ) $rz_bottom $cc_y 0.3

# Miller cap top plate out to the Y spine
hline metal6 $cc_y [expr {$cc_x + 8.0}] [expr {$fixed_spine(Y) + 0.85}] 1.7
topvia1 $fixed_spine(Y) $cc_y
via via4 $fixed_spine(Y) $cc_y

set spine_low(OUT) $rz_top
set spine_low(Y)   $cc_y

# ----------------------------------------------------------------------------
# Half: tracks and spines
# ----------------------------------------------------------------------------

set band_base(nsd) [expr {$nmos_sd_top - $track_pitch / 2.0}]
set band_base(ng)  [expr {$nmos_g_bottom + $track_pitch / 2.0}]
set band_base(psd) [expr {$pmos_sd_top - $track_pitch / 2.0}]
set band_base(pg)  [expr {$pmos_g_bottom + $track_pitch / 2.0}]
set band_step(nsd) [expr {-$track_pitch}]
set band_step(ng)  $track_pitch
set band_step(psd) [expr {-$track_pitch}]
set band_step(pg)  $track_pitch
set band_size(nsd) $nmos_sd_tracks
set band_size(ng)  $nmos_g_tracks
set band_size(psd) $pmos_sd_tracks
set band_size(pg)  $pmos_g_tracks

# Spines: a net that meets more than one band, or leaves the half, gets one Metal4 line
set used_spines {}
foreach net [array names fixed_spine] { lappend used_spines $fixed_spine($net) }
set half_width [expr {max($nmos_end, $pmos_end) + $edge_margin}]
foreach net [lsort [array names terminals]] {
    set bands [lsort -unique [lmap t $terminals($net) {lindex $t 0}]]
    set external [expr {$net in $bottom_nets || $net in $top_nets || [info exists fixed_spine($net)]}]
    if {[llength $bands] + $external < 2} { continue }
    if {[info exists fixed_spine($net)]} {
        set spine($net) $fixed_spine($net)
        continue
    }
    set xs [lsort -real [lmap t $terminals($net) {lindex $t 1}]]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    set slot [expr {round(($want - $edge_margin) / $spine_pitch)}]
    for {set k 0} {$k < 400} {incr k} {
        foreach candidate [list [expr {$slot + $k}] [expr {$slot - $k}]] {
            if {$candidate < 0} { continue }
            set x [expr {$edge_margin + $candidate * $spine_pitch}]
            set free 1
            foreach other $used_spines {
                if {abs($other - $x) < $spine_pitch - 0.01} { set free 0 }
            }
            if {$free} { break }
        }
        if {$free} { break }
    }
    if {!$free} { error "no spine slot for $net" }
    set spine($net) $x
    lappend used_spines $x
}

# Tracks: left-edge packing of each band's nets into its tracks
array unset track_y
foreach band {nsd ng psd pg} {
    set spans {}
    foreach net [array names terminals] {
        set xs {}
        foreach t $terminals($net) {
            if {[lindex $t 0] eq $band} { lappend xs [lindex $t 1] }
        }
        if {$xs eq {}} { continue }
        if {[info exists spine($net)]} { lappend xs $spine($net) }
        set xs [lsort -real $xs]
        lappend spans [list $net [lindex $xs 0] [lindex $xs end]]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set chosen -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 1.0 < $x1} { set chosen $k; break }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $x2
        } else {
            lset ends $chosen $x2
        }
        if {$chosen >= $band_size($band)} { error "band $band needs more than $band_size($band) tracks" }
        set y [expr {$band_base($band) + $chosen * $band_step($band)}]
        set track_y($net,$band) $y
        set grow [expr {max(0.15, (0.5 - ($x2 - $x1)) / 2.0)}]
        hline metal3 $y [expr {$x1 - $grow}] [expr {$x2 + $grow}] 0.3
    }
    puts "Band $band: [llength $ends] of $band_size($band) tracks"
}

# Terminal lines down or up to their tracks
foreach net [array names terminals] {
    foreach t $terminals($net) {
        lassign $t band x y
        set ty $track_y($net,$band)
        vline metal2 $x $y $ty 0.2
        via via2 $x $ty
    }
}

# Spines
set half_top [expr {$pmos_g_bottom + $pmos_g_tracks * $track_pitch + 2.0}]
foreach net [array names spine] {
    set x $spine($net)
    set ys {}
    foreach key [array names track_y "$net,*"] {
        lappend ys $track_y($key)
        via via3 $x $track_y($key)
    }
    if {[info exists spine_low($net)]} { lappend ys $spine_low($net) }
    if {$net in $bottom_nets} { lappend ys 0 }
    if {$net in $top_nets} { lappend ys $half_top }
    set ys [lsort -real $ys]
    vline metal4 $x [lindex $ys 0] [lindex $ys end] 0.3
}

# ----------------------------------------------------------------------------
# Sample caps
# ----------------------------------------------------------------------------

select top cell
set half_box [box values]
set edit_cell $top
load $top

box 0 0 0 0
magic::gencell sg13g2::cap_cmim generated w 40.77 l 40.77 lmax 50 wmax 50
set unit_cell [instance list celldef generated]
select cell generated
delete

# Common centroid: each net has one unit in each quadrant, point-symmetric. Set A fills the
# outer columns and set B the inner ones, so across every 3.6 gap a unit meets only its own set,
# and the caps of the two sets face each other only across the shielded channels. Row 0 is the
# top row.
set pattern {
    {A_BEF B_BEF B_BEF A_BEF}
    {A_AFT B_AFT B_AFT A_AFT}
    {A_AFT B_AFT B_AFT A_AFT}
    {A_BEF B_BEF B_BEF A_BEF}
}
set channel_nets {A_BEF A_AFT B_BEF B_AFT}

set plate        40.37
set plate_gap    3.63
set channel      34.0
set track_step   4.0
set row_pitch    [expr {$plate + $plate_gap}]
set column_x     [list 0.0 [expr {$plate + $channel}] \
                      [expr {2 * $plate + $channel + $plate_gap}] \
                      [expr {3 * $plate + 2 * $channel + $plate_gap}]]
set axis         [expr {([lindex $column_x 0] + [lindex $column_x 3]) / 2.0}]

# Halves below the array, mirrored about its axis
set half_gap   4.0
set bus_lines  16
set bus_pitch  0.8
set bus_y0     2.0
set half_y0    [expr {$bus_y0 + $bus_lines * $bus_pitch + 1.0}]
set half_top_y [expr {$half_y0 + $half_top}]
set left_x0    [expr {$axis - $half_gap / 2.0 - $half_width}]
set right_x0   [expr {$axis + $half_gap / 2.0 + $half_width}]
place $half XHALFBEF $left_x0 $half_y0

# Magic flips a cell about the centre of its box, so the mirrored half is placed off by its
# box first.
place $half XHALFAFT [expr {$right_x0 - [lindex $half_box 0] - [lindex $half_box 2]}] $half_y0
select cell XHALFAFT
sideways

# Distribution lines: the four sample nets between five grounded shields
set distribution_y0    [expr {$half_top_y + 3.0}]
set distribution_pitch 4.0
set distribution_index {A_BEF 1 B_AFT 3 B_BEF 5 A_AFT 7}

proc distribution_y {index} {
    return [expr {$::distribution_y0 + $index * $::distribution_pitch}]
}

# Dummy ring: 12 wide cap_cmim strips at the units' own 3.23 spacing, top plates on ground.
# Every unit then meets MIM across three of its sides and a channel across the fourth.
set mim          40.77
set mim_gap      [expr {$row_pitch - $mim}]
set dummy_width  12.0
set dummy_offset [expr {$mim / 2.0 + $mim_gap + $dummy_width / 2.0}]
set sheet_margin 5.0
set sheet_bottom [expr {[distribution_y 8] + 4.0}]
set array_y3     [expr {$sheet_bottom + $sheet_margin + $dummy_width + $mim_gap + $mim / 2.0}]

proc unit_x {column} {
    return [expr {$::axis - ([lindex $::column_x 3] - [lindex $::column_x 0]) / 2.0 \
        + [lindex $::column_x $column]}]
}

proc unit_y {row} {
    return [expr {$::array_y3 + (3 - $row) * $::row_pitch}]
}

foreach row {0 1 2 3} {
    foreach column {0 1 2 3} {
        set net [lindex $pattern $row $column]
        place $unit_cell XC${net}_${row}${column} [unit_x $column] [unit_y $row]
    }
}

proc dummy_cell {width height} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim generated w $width l $height
    set cell [instance list celldef generated]
    select cell generated
    delete
    return $cell
}
set dummy_side   [dummy_cell $dummy_width $mim]
set dummy_end    [dummy_cell $mim $dummy_width]
set dummy_corner [dummy_cell $dummy_width $dummy_width]

# Each dummy's top plate leaves outwards on TopMetal1 and drops to the sheet beyond the MIM
set ring_left   [expr {[unit_x 0] - $dummy_offset}]
set ring_right  [expr {[unit_x 3] + $dummy_offset}]
set ring_top    [expr {[unit_y 0] + $dummy_offset}]
set ring_bottom [expr {[unit_y 3] - $dummy_offset}]
set tie_reach   [expr {$dummy_width / 2.0 + 3.5}]
set dummies {}
foreach row {0 1 2 3} {
    lappend dummies [list $dummy_side $ring_left  [unit_y $row] -1 0]
    lappend dummies [list $dummy_side $ring_right [unit_y $row] 1 0]
}
foreach column {0 1 2 3} {
    lappend dummies [list $dummy_end [unit_x $column] $ring_top 0 1]
    lappend dummies [list $dummy_end [unit_x $column] $ring_bottom 0 -1]
}
foreach x [list $ring_left $ring_right] {
    foreach y [list $ring_top $ring_bottom] {
        lappend dummies [list $dummy_corner $x $y [expr {$x < $axis ? -1 : 1}] 0]
    }
}
set count 0
foreach dummy $dummies {
    lassign $dummy cell x y dx dy
    place $cell XDUMMY$count $x $y
    set tx [expr {$x + $dx * $tie_reach}]
    set ty [expr {$y + $dy * $tie_reach}]
    if {$dx != 0} { hline metal6 $y $x $tx 2.0 } else { vline metal6 $x $y $ty 2.0 }
    topvia1 $tx $ty
    incr count
}

# Bottom plates: one Metal5 sheet under the array and its ring, which also grounds the shields
# and the dummies' top plates
set edge_reach   [expr {$dummy_width / 2.0 + $sheet_margin}]
set sheet_left   [expr {$ring_left - $edge_reach}]
set sheet_right  [expr {$ring_right + $edge_reach}]
set shield_top   [expr {$ring_top + $edge_reach}]
rect metal5 $sheet_left $sheet_bottom $sheet_right $shield_top

# Channel lines alternate shield and sample net, so no two sample nets run side by side. Each
# channel is 34 wide: nine TopMetal2 lines at the minimum width and space.
proc channel_x {channel_index position} {
    set left_edge [expr {[unit_x [expr {2 * $channel_index}]] + $::plate / 2.0}]
    return [expr {$left_edge + 1.0 + $position * $::track_step}]
}

# Each set's tracks lie on its own side of a channel, so no top-plate tab passes under a track
# of the other set. The second channel is the first one mirrored.
set channel_position {
    0 {A_BEF 1 A_AFT 3 B_BEF 5 B_AFT 7}
    1 {B_AFT 1 B_BEF 3 A_AFT 5 A_BEF 7}
}

proc channel_track {channel_index net} {
    return [channel_x $channel_index [dict get $::channel_position $channel_index $net]]
}

# Metal5 wider than 30 needs slits except under a MIM, so the sheet leaves the channels open
# between its bands above and below the ring.
foreach channel_index {0 1} {
    set x1 [channel_x $channel_index 0]
    box [fmt [expr {$x1 - 0.2}]] [fmt [expr {$ring_bottom - $dummy_width / 2.0}]] \
        [fmt [expr {$x1 + 32.2}]] [fmt [expr {$ring_top + $dummy_width / 2.0}]]
    erase metal5
}

# Top plates: TopMetal1 tabs into the two channels
foreach row {0 1 2 3} {
    set y [unit_y $row]
    foreach column {0 1 2 3} {
        set net [lindex $pattern $row $column]
        set cx [unit_x $column]
        set channel_index [expr {$column / 2}]
        set tx [channel_track $channel_index $net]
        set ty [expr {$column == 0 || $column == 3 ? $y + 8.0 : $y - 8.0}]
        set edge [expr {$column % 2 == 0 ? $cx + $plate / 2.0 - 0.5 : $cx - $plate / 2.0 + 0.5}]
        hline metal6 $ty $edge $tx 2.0
        topvia2 $tx $ty
    }
}

# Channel tracks through the whole distribution, so that every track crosses every line
set highest [expr {[unit_y 0] + 8.0}]
foreach channel_index {0 1} {
    foreach net $channel_nets {
        set tx [channel_track $channel_index $net]
        vline metal7 $tx [expr {[distribution_y 0] - 1.0}] [expr {$highest + 1.0}] 2.0
        topvia2 $tx [distribution_y [dict get $distribution_index $net]]
    }
}

# Shields: TopMetal2 in the channels, TopMetal1 in the distribution, tied at each crossing
set distribution_left  [channel_x 0 0]
set distribution_right [channel_x 1 8]
set distribution_from  [expr {min($distribution_left, $left_x0) - 1.0}]
set distribution_to    [expr {max($distribution_right, $right_x0) + 1.0}]
for {set index 0} {$index <= 8} {incr index} {
    hline metal6 [distribution_y $index] $distribution_from $distribution_to 2.0
}

# Each follower's half joins the before caps of both sets (or both after caps), which couples
# A-before to B-before and A-after to B-after there. Gaps in the shields between A-before and
# B-after and between B-before and A-after, midway between the channels and at both ends, add
# the same coupling to the other two pairs. The lengths were set on the extracted core by the
# coupling bench.
set balance_middle 60.0
set balance_end    30.0
foreach index {2 6} {
    set y [distribution_y $index]
    foreach {x1 x2} [list [expr {$axis - $balance_middle / 2.0}] [expr {$axis + $balance_middle / 2.0}] \
                          $distribution_from [expr {$distribution_from + $balance_end}] \
                          [expr {$distribution_to - $balance_end}] $distribution_to] {
        box [fmt $x1] [fmt [expr {$y - 1.0}]] [fmt $x2] [fmt [expr {$y + 1.0}]]
        erase metal6
    }
}

foreach channel_index {0 1} {
    foreach position {0 2 4 6 8} {
        set sx [channel_x $channel_index $position]
        vline metal7 $sx [expr {[distribution_y 0] - 1.0}] $shield_top 2.0
        foreach index {0 2 4 6 8} {
            topvia2 $sx [distribution_y $index]
        }
        topvia2 $sx [expr {$shield_top - 1.5}]
        topvia1 $sx [expr {$shield_top - 1.5}]
    }
}

# ----------------------------------------------------------------------------
# Connections of the halves
# ----------------------------------------------------------------------------

proc half_x {side x} {
    if {$side eq "BEF"} { return [expr {$::left_x0 + $x}] }
    return [expr {$::right_x0 - $x}]
}

# Sample caps up through the whole distribution, like the tracks, and ground up to the sheet
foreach side {BEF AFT} {
    foreach {generic net} [list CAPA A_$side CAPB B_$side] {
        set x [half_x $side $spine($generic)]
        set dy [distribution_y [dict get $distribution_index $net]]
        vline metal4 $x $half_top_y [distribution_y 8] 0.3
        via via4 $x $dy
        topvia1 $x $dy
    }
    set x [half_x $side $spine(VSS)]
    vline metal4 $x $half_top_y [expr {$sheet_bottom + 1.0}] 0.3
    via via4 $x [expr {$sheet_bottom + 1.0}]
}

# Shared controls and supplies on Metal3 lines under both halves
array set port_name {
    FILT FILT VPRE VPRE AVDD AVDD VSS VSS FRST FRST FRSTB FRSTB FBUS FBUS FBUSB FBUSB
    SELA SEL_A SELAB SEL_AB SELB SEL_B SELBB SEL_BB BUSA BUS_A BUSAB BUS_AB BUSB BUS_B BUSBB BUS_BB
}
set shared [lsort [array names port_name]]
set line 0
foreach generic $shared {
    set y [expr {$bus_y0 + $line * $bus_pitch}]
    set xl [half_x BEF $spine($generic)]
    set xr [half_x AFT $spine($generic)]
    hline metal3 $y [expr {$xl - 0.15}] [expr {$xr + 0.15}] 0.3
    foreach x [list $xl $xr] {
        vline metal4 $x $y $half_y0 0.3
        via via3 $x $y
    }
    label_at metal3 [expr {($xl + $xr) / 2.0}] $y $port_name($generic)
    incr line
}
if {$line > $bus_lines} { error "more shared nets than bus lines" }

# Ports of one side on their spines at the bottom edge
array set side_port {
    BEF {ACQA ACQ_A_BEF ACQAB ACQ_A_BEFB ACQB ACQ_B_BEF ACQBB ACQ_B_BEFB IBIAS IB_FOLN BUS BUSN}
    AFT {ACQA ACQ_A_AFT ACQAB ACQ_A_AFTB ACQB ACQ_B_AFT ACQBB ACQ_B_AFTB IBIAS IB_FOLP BUS BUSP}
}
foreach side {BEF AFT} {
    foreach {generic name} $side_port($side) {
        set x [half_x $side $spine($generic)]
        vline metal4 $x 0.0 $half_y0 0.3
        label_at metal4 $x 0.2 $name
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# Magic's own rules, for the log. Sign-off runs the kit's KLayout deck on the GDS.
select top cell
drc check
drc catchup
set violations [drc listall why]
puts "Magic DRC: [expr {[llength $violations] / 2}] rules violated"
foreach {why boxes} $violations { puts "Magic DRC: $why, [llength $boxes] at [lindex $boxes 0]" }
writeall force
gds write $top.gds
quit -noprompt
