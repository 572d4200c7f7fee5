#------------------------------------------------------------------------------
# hubshunt.tcl   whole rail clamp drawn in Magic
#------------------------------------------------------------------------------
# Lengths are in um. The array block, tap ring included, has its lower-left
# corner at (0, 0), and the gate side is the top, where the control strip
# lies.

#------------------------------------------------------------------------------
# Frame
#------------------------------------------------------------------------------
set columns    8
set rows       8
set pitch_x    6.0
set pitch_y    6.6
set margin_x   1.9
set ring_w     0.36
set bus_w      2.0
set strip_gap  10.0

# The four centre slots of the 8 x 8 grid stay empty, so the tree can be a
# full binary H-tree and still feed exactly 60 units.
set empty_slots {{3 3} {3 4} {4 3} {4 4}}

set array_w [expr {2 * $margin_x + $columns * $pitch_x}]
set array_h [expr {$rows * $pitch_y + $ring_w}]

#------------------------------------------------------------------------------
# Gate root and rail buses
#------------------------------------------------------------------------------
# Gate tree root, a met2 and met3 pad in the gap above the ring
set gate_root_x  [expr {$array_w / 2}]
set gate_root_y  [expr {$array_h + 2.0}]
set gate_root    [list [expr {$gate_root_x - 1.0}] [expr {$gate_root_y - 1.0}] \
                       [expr {$gate_root_x + 1.0}] [expr {$gate_root_y + 1.0}]]

# Rail buses on met3 beside the array and on met4, later extended to the
# strip's top
set vdd_bus  [list 0.0 0.0 $bus_w $array_h]
set vss_bus  [list [expr {$array_w - $bus_w}] 0.0 $array_w $array_h]

if {[info exists env(HUBSHUNT_LAYOUT_DIR)]} {
    set out_dir $env(HUBSHUNT_LAYOUT_DIR)
} else {
    set out_dir build/layout
}

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format "%.3fum" [on_grid $value]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Unit column and row centres, rows counted from the top
proc unit_x {column} {
    global margin_x pitch_x
    return [expr {$margin_x + ($column + 0.5) * $pitch_x}]
}

proc unit_y {row} {
    global rows pitch_y ring_w
    return [expr {$ring_w / 2 + ($rows - $row - 0.5) * $pitch_y}]
}

# Gap g lies left of column g; channel k lies above row k
proc gap_x {gap} {
    global margin_x pitch_x
    return [expr {$margin_x + $gap * $pitch_x}]
}

proc channel_y {channel} {
    global rows pitch_y ring_w
    return [expr {$ring_w / 2 + ($rows - $channel) * $pitch_y}]
}

proc wire_h {y x0 x1 width} {
    set half [expr {$width / 2.0}]
    rect metal2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc wire_v {x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect metal2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Contact regions of one cut each, centred in the rectangle. Large contact
# areas are not left to Magic, whose cut arrays from abutting tiles overlap.
array set cut_size  {via1 0.26 via2 0.28 via3 0.32}
array set cut_pitch {via1 0.32 via2 0.40 via3 0.40}

proc via_array {layer x0 y0 x1 y1} {
    global cut_size cut_pitch
    set size  $cut_size($layer)
    set pitch $cut_pitch($layer)
    set nx [expr {int(($x1 - $x0 - $size) / $pitch + 1e-6) + 1}]
    set ny [expr {int(($y1 - $y0 - $size) / $pitch + 1e-6) + 1}]
    set left   [expr {($x0 + $x1 - ($nx - 1) * $pitch - $size) / 2}]
    set bottom [expr {($y0 + $y1 - ($ny - 1) * $pitch - $size) / 2}]
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {$left + $i * $pitch}]
        for {set j 0} {$j < $ny} {incr j} {
            set y [expr {$bottom + $j * $pitch}]
            rect $layer $x $y [expr {$x + $size}] [expr {$y + $size}]
        }
    }
}

# Tap line with contacts down to met1, substrate (p) or n-well (n)
proc tap_line {x0 y0 x1 y1 {kind p}} {
    rect ${kind}sd $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set mid [expr {($y0 + $y1) / 2}]
        rect li        [expr {$x0 + 0.5}] [expr {$mid - 0.085}] [expr {$x1 - 0.5}] [expr {$mid + 0.085}]
        rect ${kind}sc [expr {$x0 + 0.6}] [expr {$mid - 0.085}] [expr {$x1 - 0.6}] [expr {$mid + 0.085}]
        rect mcon      [expr {$x0 + 0.6}] [expr {$mid - 0.085}] [expr {$x1 - 0.6}] [expr {$mid + 0.085}]
    } else {
        set mid [expr {($x0 + $x1) / 2}]
        rect li        [expr {$mid - 0.085}] [expr {$y0 + 0.5}] [expr {$mid + 0.085}] [expr {$y1 - 0.5}]
        rect ${kind}sc [expr {$mid - 0.085}] [expr {$y0 + 0.6}] [expr {$mid + 0.085}] [expr {$y1 - 0.6}]
        rect mcon      [expr {$mid - 0.085}] [expr {$y0 + 0.6}] [expr {$mid + 0.085}] [expr {$y1 - 0.6}]
    }
}

#------------------------------------------------------------------------------
# Unit template
#------------------------------------------------------------------------------
# One unit is drawn at the origin, moved aside and copied to every slot, so
# that every unit has the same orientation and the same wiring.
drc off
cellname create hubshunt
load hubshunt
box values 0 0 0 0
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    {w 5 l 0.15 nf 10 m 1 guard 0}]

# Stripe i at x = -2.4 + 0.48 i. Odd stripes are drains (VDD), even ones,
# the two outer ones included, are sources (VSS). Via2 sits over the other
# stripes of each half, between the via1 columns, so that no cut is stacked.
set stripe_pitch 0.48
for {set i 0} {$i <= 10} {incr i} {
    set x [expr {-2.4 + $i * $stripe_pitch}]
    rect metal1 [expr {$x - 0.13}] -2.5 [expr {$x + 0.13}] 2.5
    if {$i % 2} {
        via_array via1 [expr {$x - 0.13}] 0.15 [expr {$x + 0.13}] 2.4
        via_array via2 [expr {$x - 0.14}] -2.38 [expr {$x + 0.14}] -0.15
    } else {
        via_array via1 [expr {$x - 0.13}] -2.4 [expr {$x + 0.13}] -0.15
        via_array via2 [expr {$x - 0.14}] 0.15 [expr {$x + 0.14}] 2.38
    }
}

# Drain strap on the upper half, source strap on the lower half
rect metal2 -2.56 0.08 2.56 2.45
rect metal2 -2.56 -2.45 2.56 -0.08

# Gate ring joins the top and bottom poly contacts on both sides, which keeps
# the unit symmetric under a half turn: fed at the top or at the bottom
# centre, it presents the same resistance.
rect metal1 -2.9 2.66 2.9 2.96
rect metal1 -2.9 -2.96 2.9 -2.66
rect metal1 -2.9 -2.96 -2.67 2.96
rect metal1 2.67 -2.96 2.9 2.96

set template_x -200.0
set template_y -200.0
box values [um -3.2] [um -3.3] [um 3.2] [um 3.3]
select area
box values 0 0 0 0
move to [um $template_x] [um $template_y]
select clear

#------------------------------------------------------------------------------
# Units
#------------------------------------------------------------------------------
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[lsearch $empty_slots [list $row $column]] >= 0} {
            continue
        }
        box values [um [expr {$template_x - 3.2}]] [um [expr {$template_y - 3.3}]] \
                   [um [expr {$template_x + 3.2}]] [um [expr {$template_y + 3.3}]]
        select area
        box values [um $template_x] [um $template_y] [um $template_x] [um $template_y]
        copy to [um [unit_x $column]] [um [unit_y $row]]
        select clear
    }
}
box values [um [expr {$template_x - 3.2}]] [um [expr {$template_y - 3.3}]] \
           [um [expr {$template_x + 3.2}]] [um [expr {$template_y + 3.3}]]
select area
delete
select clear

#------------------------------------------------------------------------------
# Substrate taps
#------------------------------------------------------------------------------
# Ring around the block, and one strip in every channel between rows
tap_line 0 0 $array_w $ring_w
tap_line 0 [expr {$array_h - $ring_w}] $array_w $array_h
tap_line 0 0 $ring_w $array_h
tap_line [expr {$array_w - $ring_w}] 0 $array_w $array_h
for {set channel 1} {$channel < $rows} {incr channel} {
    set y [channel_y $channel]
    tap_line 0 [expr {$y - $ring_w / 2}] $array_w [expr {$y + $ring_w / 2}]
}

# Ring to the VSS bus
set x [expr {$array_w - $ring_w / 2}]
rect metal2 [expr {$array_w - $ring_w}] 0.3 $array_w [expr {$array_h - 0.3}]
via_array via1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] [expr {$array_h - 0.5}]
via_array via2 [expr {$x - 0.14}] 0.5 [expr {$x + 0.14}] [expr {$array_h - 0.5}]

#------------------------------------------------------------------------------
# Rail fingers and buses
#------------------------------------------------------------------------------
# Each row has a VDD finger over its drain straps and a VSS finger over its
# source straps, on met3 and met4 alike. Fingers stay 3.0 um tall, below the
# 3 um wide-metal spacing rule.
set finger_end [expr {$array_w - $bus_w - 0.3}]
for {set row 0} {$row < $rows} {incr row} {
    set y [unit_y $row]
    foreach layer {metal3 metal4} {
        rect $layer 0 [expr {$y + 0.15}] $finger_end [expr {$y + 3.15}]
        rect $layer [expr {$bus_w + 0.3}] [expr {$y - 3.15}] $array_w [expr {$y - 0.15}]
    }
    via_array via3 [expr {$bus_w + 0.3}] [expr {$y + 0.25}] [expr {$finger_end - 0.1}] [expr {$y + 3.05}]
    via_array via3 [expr {$bus_w + 0.4}] [expr {$y - 3.05}] [expr {$array_w - $bus_w - 0.3}] [expr {$y - 0.25}]
}

foreach bus [list $vdd_bus $vss_bus] {
    lassign $bus x0 y0 x1 y1
    rect metal3 $x0 $y0 $x1 $array_h
    rect metal4 $x0 $y0 $x1 $y1
    via_array via3 [expr {$x0 + 0.3}] 0.3 [expr {$x1 - 0.3}] [expr {$array_h - 0.3}]
}

#------------------------------------------------------------------------------
# Gate tree
#------------------------------------------------------------------------------
# H-tree on met2 in the channels and gaps. Every unit is reached through the
# same sequence of segments, so every path has the same length and width.
set level1_w 1.3
set level2_w 0.5
set level3_w 0.8
set level4_w 0.58
set level5_w 1.0
set trunk_w  0.58

# Level 1: one bar per column pair in each odd channel, filling the channel.
# Three cuts at each unit's centre land on the bottom ring strap of the unit
# above and on the top ring strap of the unit below.
for {set channel 1} {$channel < $rows} {incr channel 2} {
    set y [channel_y $channel]
    set top    [expr {$y + $level1_w / 2}]
    set bottom [expr {$y - $level1_w / 2}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [unit_x $column]
        if {$column % 2 == 0} {
            rect metal2 [expr {$x - 0.5}] $bottom [expr {[unit_x [expr {$column + 1}]] + 0.5}] $top
        }
        if {[lsearch $empty_slots [list [expr {$channel - 1}] $column]] < 0} {
            via_array via1 [expr {$x - 0.45}] [expr {$top - 0.29}] [expr {$x + 0.45}] [expr {$top - 0.03}]
        }
        if {[lsearch $empty_slots [list $channel $column]] < 0} {
            via_array via1 [expr {$x - 0.45}] [expr {$bottom + 0.03}] [expr {$x + 0.45}] [expr {$bottom + 0.29}]
        }
    }
}

# Level 2: odd gaps, joining channels 4m+1 and 4m+3
for {set gap 1} {$gap < $columns} {incr gap 2} {
    for {set channel 1} {$channel < $rows} {incr channel 4} {
        wire_v [gap_x $gap] [expr {[channel_y [expr {$channel + 2}]] - $level1_w / 2}] \
               [expr {[channel_y $channel] + $level1_w / 2}] $level2_w
    }
}

# Level 3: channels 2 and 6, joining gaps 4n+1 and 4n+3
for {set channel 2} {$channel < $rows} {incr channel 4} {
    for {set gap 1} {$gap < $columns} {incr gap 4} {
        wire_h [channel_y $channel] [expr {[gap_x $gap] - $level2_w / 2}] \
               [expr {[gap_x [expr {$gap + 2}]] + $level2_w / 2}] $level3_w
    }
}

# Level 4: gaps 2 and 6, joining channels 2 and 6
foreach gap {2 6} {
    wire_v [gap_x $gap] [expr {[channel_y 6] - $level3_w / 2}] \
           [expr {[channel_y 2] + $level3_w / 2}] $level4_w
}

# Level 5: channel 4, joining gaps 2 and 6
wire_h [channel_y 4] [expr {[gap_x 2] - $level4_w / 2}] \
       [expr {[gap_x 6] + $level4_w / 2}] $level5_w

# Trunk up gap 4 to the root pad
wire_v $gate_root_x [expr {[channel_y 4] - $level5_w / 2}] $gate_root_y $trunk_w
lassign $gate_root x0 y0 x1 y1
rect metal2 $x0 $y0 $x1 $y1
rect metal3 $x0 $y0 $x1 $y1
via_array via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]

#------------------------------------------------------------------------------
# Control strip
#------------------------------------------------------------------------------
# Bias, detector, delay and driver, centred on the gate root above the array.
# Devices are placed from the tables below. Met2 tracks, their levels and the
# met3 trunks that join them are derived from the placement.
set tap_w        0.29
set ring_margin  0.45
set device_gap   0.35
set trunk_w      0.40
set power_w      0.80
set strap_w      1.60
set track_w      0.28
set metal3_space 0.35

# Met2 gap between two tracks on one level, measured from their crossings
set track_space  0.2

# Strip nets of a folded row, the shared net between drains
proc fold {shared drains} {
    set strips [list $shared]
    foreach drain $drains {
        lappend strips $drain $shared
    }
    return $strips
}

#------------------------------------------------------------------------------
# Device table
#------------------------------------------------------------------------------
# Kind, finger width, length, fingers, gate net and the nets of the source and
# drain strips from left to right (two nets alternate). Parallel schematic
# devices share one entry and series devices with one gate are fingers of one
# entry. The mirror row holds xp1, xp2, xp3, xpsense and the delay's xpup
# (drains pbias, nbias, nres, kickb, hold) as units of two 5 um fingers,
# mirrored about the row's centre, and det_pair holds xpdiode and xpres. The
# match row holds xn1, xn2a to xn2d and the detector's xnmirror as units of
# W = 2, with a shorted dummy at each end. det_reset holds xpresetb and
# xpreseta. The new detector and level devices are folded into fingers of
# 2 um or less, so that the second rows stay 2 um tall.
set devices [subst {
    mirror        pfet 5    0.5  40 pbias  {[fold VDD {
                      pbias nbias nres pullup nres kickb nres nbias pbias nres
                      nres pbias nbias nres kickb nres pullup nres nbias pbias}]}
    match01       nfet 2    2.5  1  VSS    {VSS VSS}
    match02       nfet 2    2.5  1  nbias  {pbias degen}
    match03       nfet 2    2.5  1  nbias  {pbias degen}
    match04       nfet 2    2.5  1  nbias  {pbias degen}
    match05       nfet 2    2.5  1  nbias  {pbias degen}
    match06       nfet 2    2.5  1  nbias  {nbias VSS}
    match07       nfet 2    2.5  1  nlocal {rbias VSS}
    match08       nfet 2    2.5  1  nlocal {rbias VSS}
    match09       nfet 2    2.5  1  nbias  {nbias VSS}
    match10       nfet 2    2.5  1  nbias  {pbias degen}
    match11       nfet 2    2.5  1  nbias  {pbias degen}
    match12       nfet 2    2.5  1  nbias  {pbias degen}
    match13       nfet 2    2.5  1  nbias  {pbias degen}
    match14       nfet 2    2.5  1  VSS    {VSS VSS}
    bias_xn3      nfet 0.5  20   2  nres   {degen n3mid VSS}
    bias_xn4      nfet 0.5  10   4  nres   {nres n4a n4b n4c VSS}
    bias_xnkick   nfet 0.5  20   2  kick   {pbias k1 VSS}
    bias_xnleak   nfet 1    0.15 1  VSS    {kickb VSS}
    bias_xninv    nfet 0.42 0.15 1  kickb  {kick VSS}
    bias_xpinv    pfet 0.42 0.15 1  kickb  {kick VDD}
    bias_xpkcap   pfet 3    2    1  kickb  {VSS VSS}
    det_pair      pfet 4    0.5  2  rbias  {rbias VDD clk}
    det_xpfollow  pfet 2    2    4  rbias  {VDD VDD}
    det_xcap      pfet 4    3    1  clk    {VSS VSS}
    det_xpleak    pfet 0.42 0.15 1  VDD    {clk VDD}
    det_xnfilter  nfet 0.42 4    1  VDD    {nlocal nbias}
    det_xnfcap    pfet 5    5    1  nlocal {VSS VSS}
    det_reset     pfet 1    8    2  oncopy {VDD reset clk}
    det_xnedge    nfet 2    0.15 2  VDD    {VDD esrc VDD}
    det_xpsense   pfet 2    0.18 2  clk    {esrc sense esrc}
    det_xnsink    nfet 2    2.5  2  nlocal {VSS sense VSS}
    det_xnbuf1    nfet 1    0.15 1  sense  {senseb VSS}
    det_xpbuf1    pfet 0.42 0.18 1  sense  {senseb VDD}
    det_xnbuf2    nfet 0.42 2    1  senseb {trig VSS}
    det_xpbuf2    pfet 1.5  0.18 2  senseb {VDD trig VDD}
    dly_xpchainsw pfet 2    0.18 1  clk    {chain VDD}
    dly_xnchaina  nfet 1    0.15 1  chain  {chain chain1}
    dly_xnchainb  nfet 1    0.15 1  chain1 {chain1 chain2}
    dly_xnmirror  nfet 0.5  0.15 1  chain2 {chain2 VSS}
    dly_xnsense   nfet 2    0.15 1  chain2 {lvb VSS}
    dly_xplpull   pfet 1    0.5  1  VSS    {lvb VDD}
    dly_xnhyst    nfet 1    0.15 1  chain2 {lvb hyst}
    dly_xnhsw     nfet 2    0.15 1  level  {hyst VSS}
    dly_xplevcap  pfet 4    0.75 1  level  {VSS VSS}
    dly_xponbcap  pfet 1    0.5  1  VDD    {onb onb}
    dly_xplcap    pfet 1    0.5  1  VDD    {lvb lvb}
    dly_xplinv    pfet 2    0.15 1  lvb    {level VDD}
    dly_xnlinv    nfet 0.42 0.5  1  lvb    {level VSS}
    dly_xnset     nfet 3    0.15 1  trig   {onb enable}
    dly_xnenable  nfet 3    0.15 1  level  {enable VSS}
    dly_xpassist  pfet 4    0.18 2  onb    {VDD assist VDD}
    dly_xnassist  nfet 0.42 0.15 1  onb    {assist VSS}
    dly_xnpull    nfet 4    0.15 1  assist {onb armed}
    dly_xnarm     nfet 4    0.15 1  trig   {armed enable}
    dly_xpa       pfet 0.42 0.35 1  onb    {on VDD}
    dly_xna       nfet 0.42 0.15 1  onb    {on VSS}
    dly_xpb       pfet 1    0.15 1  on     {onb VDD}
    dly_xnb       nfet 0.42 2    1  on     {onb VSS}
    dly_xpon      pfet 2    1    1  on     {VSS VSS}
    dly_xphold    pfet 5    1    2  hold   {VDD VDD}
    dly_xpleak    pfet 0.42 0.15 1  VDD    {hold VDD}
    dly_xnclear   nfet 2    0.15 1  trig   {hold VSS}
    dly_xnreset   nfet 4    0.15 2  hold   {VSS on}
    dly_xnring    nfet 2    0.15 1  level  {hold VSS}
    dly_xpcopy    pfet 0.42 1    1  onb    {oncopy VDD}
    dly_xncopy    nfet 0.42 1    1  onb    {oncopy VSS}
    dly_xpedge    pfet 0.42 0.5  1  clk    {edge VDD}
    dly_xnedge    nfet 2    2.5  1  nbias  {edge VSS}
    dly_xpedgeinv pfet 0.42 0.15 1  edge   {edgeb VDD}
    dly_xnedgeinv nfet 0.42 0.15 1  edge   {edgeb VSS}
    dly_xnsamplea nfet 0.42 0.15 1  edgeb  {nbias2 nbias}
    dly_xnsampleb nfet 0.42 0.15 1  onb    {nhold nbias2}
    dly_xpncap    pfet 5    2    1  nhold  {VSS VSS}
    dly_xnsink    nfet 2    2.5  2  nhold  {VSS hbias}
    dly_xnbackup  nfet 0.42 4    1  nbias  {hbias VSS}
    dly_xphdiode  pfet 5    0.5  4  hbias  {VDD hbias}
    dly_xpup      pfet 1.4  0.5  1  hbias  {hold VDD}
    dly_xpresetsw pfet 1    0.15 1  on     {hold pullup}
    drv_xp1       pfet 1    0.18 1  onb    {stage1 VDD}
    drv_xn1       nfet 2    0.15 1  onb    {stage1 VSS}
    drv_xp2       pfet 4    0.18 4  stage1 {VDD stage2}
    drv_xn2       nfet 4    0.15 1  stage1 {stage2 VSS}
    drv_xp3       pfet 5.2  0.18 30 stage2 {VDD gate}
    drv_xn3       nfet 5    0.15 12 stage2 {VSS gate}
}]

#------------------------------------------------------------------------------
# Band table
#------------------------------------------------------------------------------
# Bands from the bottom, regions from the left: ring kind (p tap ring, or
# n-well with its tap ring), ring net and device rows from the bottom. A
# number in a row leaves that much room between its neighbours. The
# detector's clk devices share the mirror well, because a well of their own
# doubled the wiring capacitance from clk to VDD. xplcap has a well of its own
# on lvb. A terminal on VDD or VSS outside a ring of that net runs to the
# nearest such ring in its band.
# The level detector and the trigger buffer face each other across the
# delay_n and driver_p boundary, and the room in driver_p's second row keeps
# xpsense beside xnedge and xnsink.
set bands {
    {
        {delay_cap     n VSS {{dly_xpon}}}
        {delay_n       p VSS {{dly_xnset dly_xnenable dly_xnpull dly_xnarm dly_xnassist
                               dly_xnclear dly_xnreset dly_xna dly_xnb}
                              {dly_xnsense dly_xnhyst dly_xnlinv dly_xnhsw det_xnbuf2 det_xnbuf1
                               det_xnfilter}}}
        {driver_p      n VDD {{drv_xp1 drv_xp2 drv_xp3}
                              {det_xpbuf1 det_xpbuf2 dly_xplinv dly_xplpull dly_xpchainsw
                               9.8 det_xpsense}}}
        {driver_n      p VSS {{drv_xn1 drv_xn2 drv_xn3}
                              {det_xnedge det_xnsink}}}
        {detector_cap  n VSS {{det_xnfcap dly_xplevcap}
                              {det_xcap bias_xpkcap}}}
    }
    {
        {delay_p       n VDD {{dly_xpleak dly_xphold dly_xpassist dly_xpb dly_xpa}
                              {dly_xphdiode dly_xpup dly_xpresetsw dly_xpcopy dly_xpedge
                               dly_xpedgeinv}}}
        {level_cap     n lvb {{dly_xplcap}}}
        {onb_cap       n onb {{dly_xponbcap}}}
        {mirror_p      n VDD {{bias_xpinv mirror det_pair det_xpleak}
                              {det_reset det_xpfollow}}}
    }
    {
        {bias_n        p VSS {{match01 match02 match03 match04 match05 match06 match07
                               match08 match09 match10 match11 match12 match13 match14}
                              {bias_xn3 bias_xnleak bias_xninv dly_xnring dly_xncopy
                               dly_xnedgeinv}
                              {bias_xn4 dly_xnchaina dly_xnchainb dly_xnsamplea dly_xnsampleb}
                              {bias_xnkick dly_xnmirror}
                              {dly_xnedge dly_xnsink dly_xnbackup}}}
        {hold_cap      n VSS {{dly_xpncap}}}
    }
}

# Tracks wider than the 0.28 default, by net or by device and power net. A
# device's power track runs across its ring, so the power trunks over the
# ring collect its current.
set wide_tracks {
    gate            1.2
    {drv_xp3 VDD}   0.8
    {drv_xn3 VSS}   0.8
}

# Fixed met3 trunks, from the strip's left edge. The gate trunk runs down the
# strip's centre to the tree root. Every other net met in more than one
# channel gets its trunk at the free place that adds the least track. rbias
# is held beside det_pair, because at that place it ran through the mirror's
# strip channel and cost a level there.
set trunk_x {
    rbias  47.00
}

# Power trunks of each ring, from the ring's left edge
set power_x {
    delay_cap     1.53
    delay_n       6.70
    driver_p      {3.30 11.16 16.50}
    driver_n      {2.42 7.27}
    detector_cap  1.78
    delay_p       4.43
    mirror_p      22.00
    bias_n        27.58
    hold_cap      2.50
}

#------------------------------------------------------------------------------
# Strip helpers
#------------------------------------------------------------------------------
# Ring spacing, wider between two n-wells
proc region_gap {kind1 kind2} {
    return [expr {$kind1 ne $kind2 ? 0.70 : ($kind1 eq "n" ? 1.70 : 0.60)}]
}

# via1 with met1 extended along a strip and met2 along a track
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 and via2 on a horizontal ring side, metals extended along it
proc ring_stack {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}]  [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}]  [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}]  [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}]  [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# The kit's generators always paint at the origin of the edit cell, so each
# device is painted in a scratch cell and flattened into place later. Its
# geometry is measured there, relative to the lower-left corner of the
# diffusion, because the generator centres a device on its whole outline
# (pfets half a grid step off).
proc device_shape {kind w l nf} {
    global shape
    set cell [string map {. p} "strip_${kind}_${w}_${l}_${nf}"]
    if {[info exists shape($cell)]} {
        return $cell
    }
    load $cell -silent
    # min_allc 0 keeps every gate contact at the bottom at short lengths
    sky130::sky130_fd_pr__${kind}_01v8_draw [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] \
        [dict create w $w l $l nf $nf m 1 guard 0 topc 0 botc 1 min_allc 0 \
             viasrc 100 viadrn 100 viagate 100]]
    select top cell
    set outline [box values]
    select clear
    select area [expr {$kind eq "nfet" ? "ndiff,nfet,ndc" : "pdiff,pfet,pdc"}]
    lassign [select bbox] x0 y0 x1 y1
    box values {*}$outline
    select clear
    select area pc
    set contacts [select bbox]
    select clear

    set unit [cif scale out]
    set relative {}
    foreach {x y} [concat $outline $contacts] {
        lappend relative [expr {($x - $x0) * $unit}] [expr {($y - $y0) * $unit}]
    }
    set width [expr {($x1 - $x0) * $unit}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {0.145 + $k * ($width - 0.29) / $nf}]
    }
    set shape($cell) [dict create width $width height [expr {($y1 - $y0) * $unit}] \
        outline [lrange $relative 0 3] gate [lrange $relative 4 7] strips $strips]
    return $cell
}

proc region_middle {name} {
    global region
    return [expr {([dict get $region($name) x1] + [dict get $region($name) x2]) / 2}]
}

# Ring whose power track a VDD or VSS terminal at x joins: its own ring if
# the net matches, else the nearest ring of that net in the band
proc power_ring {net ring x} {
    global region
    if {[dict get $region($ring) net] eq $net} {
        return $ring
    }
    set best {}
    set band [dict get $region($ring) band]
    foreach name [lsort [array names region]] {
        if {[dict get $region($name) band] != $band || [dict get $region($name) net] ne $net} {
            continue
        }
        set distance [expr {max(0.0, [dict get $region($name) x1] - $x, $x - [dict get $region($name) x2])}]
        if {$best eq {} || $distance < $nearest} {
            set best $name
            set nearest $distance
        }
    }
    if {$best eq {}} {
        error "no $net ring in the band of $ring for a terminal at x = $x"
    }
    return $best
}

# Track that a terminal at x joins. A terminal on its ring's net joins a
# power track of that ring, which runs from the terminals to the nearer ring
# side. It runs across the ring when it is wide, or when the ring is on a
# signal net.
proc track_of {channel net ring x} {
    global across region
    if {$net in {VDD VSS}} {
        set ring [power_ring $net $ring $x]
    } elseif {$net ne [dict get $region($ring) net]} {
        return [list $channel $net]
    }
    if {[info exists across([list $channel $net $ring])] || $net ni {VDD VSS}} {
        set side across
    } else {
        set side [expr {$x < [region_middle $ring] ? "left" : "right"}]
    }
    return [list $channel $net $ring $side]
}

# Track of a terminal, made on first use
proc join_track {channel net ring x} {
    global track wide_tracks track_w across
    set id [track_of $channel $net $ring $x]
    if {![info exists track($id)]} {
        set width $track_w
        if {[llength $id] > 2 && [info exists across([lrange $id 0 2])]} {
            set width $across([lrange $id 0 2])
        } elseif {[dict exists $wide_tracks $net]} {
            set width [dict get $wide_tracks $net]
        }
        set track($id) [dict create width $width points {}]
    }
    dict lappend track($id) points $x
}

proc track_y {id} {
    global track level_y
    return [lindex $level_y([lindex $id 0]) [dict get $track($id) level]]
}

# Trunk over a track: both metals and an array of via2. Returns the trunk's
# reach about the track.
proc crossing {x half id} {
    global track
    set y [track_y $id]
    set width [dict get $track($id) width]
    set box [list [expr {$x - $half}] [expr {$y - $width / 2}] [expr {$x + $half}] [expr {$y + $width / 2}]]
    rect metal2 {*}$box
    rect metal3 {*}$box
    via_array via2 {*}$box
    set reach [expr {max(0.165, $width / 2)}]
    return [list [expr {$y - $reach}] [expr {$y + $reach}]]
}

# Whether a power trunk at x over the channels in reach lands on a track
proc power_crosses {x reach id} {
    global track
    set channel [lindex $id 0]
    return [expr {$channel >= [lindex $reach 0] && $channel <= [lindex $reach 1] &&
                  $x >= [dict get $track($id) x1] - 0.01 && $x <= [dict get $track($id) x2] + 0.01}]
}

# Name of a placed met3 bar that a vertical bar at x over channels low to
# high would come too near, or nothing. Bars are kept as
# {name x half first_channel last_channel}.
proc met3_clash {x half low high} {
    global met3_bars metal3_space
    foreach bar $met3_bars {
        lassign $bar name other other_half other_low other_high
        if {$low <= $other_high && $other_low <= $high &&
                abs($x - $other) < $half + $other_half + $metal3_space} {
            return $name
        }
    }
    return {}
}

# Trunk of a net: the gate's at the tree root, a fixed one from the table,
# else the best free place
proc place_trunk {net low high} {
    global gate_root_x strip_x0 trunk_x trunk_w met3_bars trunk
    set half [expr {$net eq "gate" ? 0.6 : $trunk_w / 2}]
    if {$net eq "gate"} {
        set x $gate_root_x
        set low -1
    } elseif {[dict exists $trunk_x $net]} {
        set x [expr {$strip_x0 + [dict get $trunk_x $net]}]
    } else {
        set x [trunk_place $net $half $low $high]
    }
    set clash [met3_clash $x $half $low $high]
    if {$clash ne {}} {
        error "$net trunk clashes with $clash"
    }
    lappend met3_bars [list $net $x $half $low $high]
    set trunk($net) $x
}

# Free x for the trunk of a net that adds the least length to its tracks,
# the nearest to the median of its terminals among equals
proc trunk_place {net half low high} {
    global track net_points strip_x0 strip_x1
    set spans {}
    foreach id [array names track] {
        if {[lindex $id 1] eq $net} {
            set points [concat [dict get $track($id) points] [dict get $track($id) ends]]
            lappend spans [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]
        }
    }
    set points [lsort -real $net_points($net)]
    set middle [lindex $points [expr {[llength $points] / 2}]]
    set best {}
    for {set x [on_grid [expr {$strip_x0 + 0.6}]]} {$x <= $strip_x1 - 0.6} {set x [on_grid [expr {$x + 0.05}]]} {
        if {[met3_clash $x $half $low $high] ne {}} {
            continue
        }
        set cost 0.0
        foreach {left right} $spans {
            set cost [expr {$cost + max(0.0, $left - $x) + max(0.0, $x - $right)}]
        }
        set cost [expr {$cost + 0.01 * abs($x - $middle)}]
        if {$best eq {} || $cost < $best_cost} {
            set best $x
            set best_cost $cost
        }
    }
    if {$best eq {}} {
        error "no room for the $net trunk"
    }
    return $best
}

#------------------------------------------------------------------------------
# Placement
#------------------------------------------------------------------------------
# Device shapes
foreach {name kind w l nf gate strips} $devices {
    if {[llength $strips] == 2 && $nf > 1} {
        set pair $strips
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [lindex $pair [expr {$k % 2}]]
        }
    }
    if {[llength $strips] != $nf + 1} {
        error "$name needs [expr {$nf + 1}] strip nets"
    }
    set device($name) [dict create gate $gate strips $strips cell [device_shape $kind $w $l $nf]]
    foreach net [concat $strips [list $gate]] {
        incr uses($net)
    }
}
foreach net {VDD VSS gate} {
    incr uses($net)
}
load hubshunt

# Regions side by side in each band, bands centred on the widest. The ends
# keep room for the well overhang.
set band_w {}
for {set band 0} {$band < [llength $bands]} {incr band} {
    set x 0.18
    set previous {}
    set band_rows($band) 0
    foreach spec [lindex $bands $band] {
        lassign $spec name kind net rows
        if {$previous ne {}} {
            set x [expr {$x + [region_gap $previous $kind]}]
        }
        set widest 0.0
        foreach row $rows {
            set width [expr {-$device_gap}]
            foreach item $row {
                if {[string is double -strict $item]} {
                    set width [expr {$width + $item}]
                    continue
                }
                if {![info exists device($item)]} {
                    error "band entry $item is not in the device table"
                }
                if {[info exists placed($item)]} {
                    error "$item is placed twice"
                }
                set placed($item) $name
                set cell [dict get $device($item) cell]
                set width [expr {$width + $device_gap + [dict get $shape($cell) width]}]
            }
            set widest [expr {max($widest, $width)}]
        }
        set x2 [expr {$x + $widest + 2 * ($ring_margin + $tap_w)}]
        set region($name) [dict create kind $kind net $net band $band rows $rows x1 $x x2 $x2]
        lappend members($band) $name
        set band_rows($band) [expr {max($band_rows($band), [llength $rows])}]
        set x $x2
        set previous $kind
    }
    lappend band_w [expr {$x + 0.18}]
}
foreach name [array names device] {
    if {![info exists placed($name)]} {
        error "$name is in no band"
    }
}
set strip_w  [tcl::mathfunc::max {*}$band_w]
set strip_x0 [on_grid [expr {$gate_root_x - $strip_w / 2}]]
set strip_x1 [expr {$strip_x0 + $strip_w}]
set strip_y0 [expr {$array_h + $strip_gap}]

# Devices abutted by their measured widths, two channels a row
set channel 0
for {set band 0} {$band < [llength $bands]} {incr band} {
    set shift [on_grid [expr {$strip_x0 + ($strip_w - [lindex $band_w $band]) / 2}]]
    for {set row 0} {$row < $band_rows($band)} {incr row} {
        set channel_of($band,$row) $channel
        incr channel 2
    }
    foreach name $members($band) {
        foreach side {x1 x2} {
            dict set region($name) $side [expr {[dict get $region($name) $side] + $shift}]
        }
        set row 0
        foreach items [dict get $region($name) rows] {
            set x [expr {[dict get $region($name) x1] + $tap_w + $ring_margin}]
            foreach item $items {
                if {[string is double -strict $item]} {
                    set x [expr {$x + $item}]
                    continue
                }
                set x [on_grid $x]
                dict set device($item) x $x
                dict set device($item) channel $channel_of($band,$row)
                dict set device($item) ring $name
                set x [expr {$x + [dict get $shape([dict get $device($item) cell]) width] + $device_gap}]
            }
            incr row
        }
    }
}
set last_channel [expr {$channel - 1}]

#------------------------------------------------------------------------------
# Tracks and trunks
#------------------------------------------------------------------------------
# Wide power tracks by channel
dict for {key width} $wide_tracks {
    if {[llength $key] == 2} {
        lassign $key name net
        set channel [dict get $device($name) channel]
        if {$net ne [dict get $device($name) gate]} {
            incr channel
        }
        set across([list $channel $net [dict get $device($name) ring]]) $width
    }
}

# Terminals: gate stubs below each row, source and drain strips above it.
# Nets that meet one strip only get no track.
foreach name [lsort [array names device]] {
    dict with device($name) {
        lassign [dict get $shape($cell) gate] left bottom right
        join_track $channel $gate $ring [on_grid [expr {$x + ($left + $right) / 2}]]
        foreach net $strips offset [dict get $shape($cell) strips] {
            if {$uses($net) > 1} {
                join_track [expr {$channel + 1}] $net $ring [on_grid [expr {$x + $offset}]]
            }
        }
    }
}

# Power tracks end on their ring's sides
foreach id [lsort [array names track]] {
    lassign $id channel net ring side
    set ends {}
    if {$ring ne {} && $side ne "right"} {
        lappend ends [expr {[dict get $region($ring) x1] + $tap_w / 2}]
    }
    if {$ring ne {} && $side ne "left"} {
        lappend ends [expr {[dict get $region($ring) x2] - $tap_w / 2}]
    }
    dict set track($id) ends $ends
}

# Trunk of each net met in more than one channel, the fixed ones placed
# before the power trunks and the others after, longest first
foreach id [array names track] {
    lassign $id channel net
    if {$net ni {VDD VSS}} {
        lappend net_channels($net) $channel
        lappend net_points($net) {*}[dict get $track($id) points]
    }
}
set trunk_order {}
foreach net [lsort [array names net_channels]] {
    set channels [lsort -integer -unique $net_channels($net)]
    if {[llength $channels] > 1 || [dict exists $trunk_x $net] || $net eq "gate"} {
        set span [expr {[lindex $channels end] - [lindex $channels 0]}]
        set fixed [expr {[dict exists $trunk_x $net] || $net eq "gate"}]
        lappend trunk_order [list $net $fixed $span [lindex $channels 0] [lindex $channels end]]
    }
}
set trunk_order [lsort -integer -decreasing -index 2 $trunk_order]
set met3_bars {}
foreach entry $trunk_order {
    lassign $entry net fixed span low high
    if {$fixed} {
        place_trunk $net $low $high
    }
}

# Power trunks reach from their ring to their strap: a VDD trunk down to the
# strap below the first band, a VSS trunk up to the strap above the last. One
# that would clash with another moves to the nearest free place in its ring.
set power_trunks {}
dict for {name offsets} $power_x {
    set net  [dict get $region($name) net]
    set band [dict get $region($name) band]
    if {$net eq "VDD"} {
        set reach [list -1 [expr {$channel_of($band,[expr {$band_rows($band) - 1}]) + 1.5}]]
    } else {
        set reach [list [expr {$channel_of($band,0) - 0.5}] [expr {$last_channel + 1}]]
    }
    foreach offset $offsets {
        set x {}
        set want [expr {[dict get $region($name) x1] + $offset}]
        for {set step 0} {$step < 400} {incr step} {
            set try [on_grid [expr {$want + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.05}]]
            if {$try > [dict get $region($name) x1] + 0.6 && $try < [dict get $region($name) x2] - 0.6 &&
                    [met3_clash $try [expr {$power_w / 2}] {*}$reach] eq {}} {
                set x $try
                break
            }
        }
        if {$x eq {}} {
            error "no room for the power trunk of $name at $offset"
        }
        lappend met3_bars [list $name $x [expr {$power_w / 2}] {*}$reach]
        lappend power_trunks [list $name $x $reach]
    }
}

# Signal trunks placed after the power trunks
foreach entry $trunk_order {
    lassign $entry net fixed span low high
    if {!$fixed} {
        place_trunk $net $low $high
    }
}

# Track ends: the terminals, the net's trunk and the ring sides
foreach id [array names track] {
    lassign $id channel net
    set points [concat [dict get $track($id) points] [dict get $track($id) ends]]
    if {[info exists trunk($net)]} {
        lappend points $trunk($net)
    }
    dict set track($id) x1 [tcl::mathfunc::min {*}$points]
    dict set track($id) x2 [tcl::mathfunc::max {*}$points]
}

# Met2 reach of each track: the track, and the trunk crossings on it
foreach id [array names track] {
    lassign $id channel net
    set left  [expr {[dict get $track($id) x1] - 0.19}]
    set right [expr {[dict get $track($id) x2] + 0.19}]
    if {[info exists trunk($net)]} {
        set half [expr {$net eq "gate" ? 0.6 : $trunk_w / 2}]
        set left  [expr {min($left, $trunk($net) - $half)}]
        set right [expr {max($right, $trunk($net) + $half)}]
    }
    foreach entry $power_trunks {
        lassign $entry name x reach
        if {[dict get $region($name) net] eq $net && [power_crosses $x $reach $id]} {
            set left  [expr {min($left, $x - $power_w / 2)}]
            set right [expr {max($right, $x + $power_w / 2)}]
        }
    }
    dict set track($id) reach [list $left $right]
}

# Levels of each channel, lowest free level first in order of x
for {set channel 0} {$channel <= $last_channel} {incr channel} {
    set level_w($channel) {}
    set level_end($channel) {}
}
set by_start {}
foreach id [array names track] {
    lappend by_start [list $id [lindex [dict get $track($id) reach] 0]]
}
foreach entry [lsort -real -index 1 [lsort -index 0 $by_start]] {
    lassign $entry id start
    set channel [lindex $id 0]
    set level 0
    foreach end $level_end($channel) {
        if {$end + $track_space <= $start} {
            break
        }
        incr level
    }
    set width [dict get $track($id) width]
    if {$level == [llength $level_end($channel)]} {
        lappend level_end($channel) 0.0
        lappend level_w($channel) $width
    }
    lset level_end($channel) $level [lindex [dict get $track($id) reach] 1]
    lset level_w($channel) $level [expr {max([lindex $level_w($channel) $level], $width)}]
    dict set track($id) level $level
}

#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------
# Rows from the bottom: gate levels, gate bar, devices, source and drain
# levels. The VDD strap and the gate landing lie below the first band.
set vdd_y1 $strip_y0
set vdd_y2 [expr {$vdd_y1 + $strap_w}]
set land_y1 [expr {$vdd_y2 + 0.35}]
set land_y2 [expr {$land_y1 + 0.4}]
set y [on_grid [expr {$land_y1 + 0.1}]]
for {set band 0} {$band < [llength $bands]} {incr band} {
    set band_low($band) $y
    set cursor [expr {$y + $tap_w + 0.2}]
    for {set row 0} {$row < $band_rows($band)} {incr row} {
        foreach side {0 1} {
            set channel [expr {$channel_of($band,$row) + $side}]
            if {$side == 1} {
                set row_top $cursor
                foreach name [array names device] {
                    if {[dict get $device($name) channel] == $channel - 1} {
                        set geometry $shape([dict get $device($name) cell])
                        lassign [dict get $geometry gate] left bottom right top
                        set base [on_grid [expr {$gate_y - ($bottom + $top) / 2}]]
                        dict set device($name) y $base
                        set row_top [expr {max($row_top, $base + [dict get $geometry height])}]
                    }
                }
                set cursor [expr {$row_top + 0.06}]
            }
            set level_y($channel) {}
            foreach width $level_w($channel) {
                set half [expr {max(0.14, $width / 2)}]
                set centre [on_grid [expr {$cursor + $half}]]
                lappend level_y($channel) $centre
                set cursor [expr {$centre + $half + 0.16}]
            }
            if {$side == 1} {
                set cursor [expr {$cursor + 0.1}]
            } elseif {$level_y($channel) eq {}} {
                set gate_y [on_grid [expr {$cursor + 0.3}]]
            } else {
                set gate_y [on_grid [expr {$centre + $half + 0.28}]]
            }
        }
    }
    set band_high($band) [on_grid [expr {$cursor + 0.1 + $tap_w}]]

    # Well spacing to the next band, over the regions that overlap
    set gap 0.6
    foreach lower $members($band) {
        foreach upper [lindex [array get members [expr {$band + 1}]] 1] {
            set below $region($lower)
            set above $region($upper)
            if {[dict get $below x2] > [dict get $above x1] && [dict get $above x2] > [dict get $below x1]} {
                set gap [expr {max($gap, [region_gap [dict get $below kind] [dict get $above kind]])}]
            }
        }
    }
    set y [on_grid [expr {$band_high($band) + $gap}]]
}
set vss_y1 [on_grid [expr {$band_high([expr {[llength $bands] - 1}]) - 0.3}]]
set vss_y2 [expr {$vss_y1 + $strap_w}]
set strip_h [expr {$vss_y2 - $strip_y0}]

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------
# Devices, each with a gate bar over the generator's contacts, a stub down
# to its gate track and its strips up to their tracks
foreach name [array names device] {
    dict with device($name) {
        lassign [dict get $shape($cell) outline] left bottom
        box values [um [expr {$x + $left}]] [um [expr {$y + $bottom}]] \
                   [um [expr {$x + $left}]] [um [expr {$y + $bottom}]]
        getcell $cell
        flatten -doinplace
        select clear

        lassign [dict get $shape($cell) gate] left bottom right top
        set left   [expr {$x + $left}]
        set right  [expr {$x + $right}]
        set bottom [expr {$y + $bottom}]
        set top    [expr {$y + $top}]
        rect poly   [expr {$left - 0.08}] [expr {$bottom - 0.08}] [expr {$right + 0.08}] [expr {$top + 0.08}]
        rect li     [expr {$left - 0.08}] $bottom [expr {$right + 0.08}] $top
        rect metal1 [expr {$left - 0.06}] [expr {$bottom - 0.03}] [expr {$right + 0.06}] [expr {$top + 0.03}]
        set point [on_grid [expr {($left + $right) / 2}]]
        set level [track_y [track_of $channel $gate $ring $point]]
        rect metal1 [expr {$point - 0.13}] [expr {$level - 0.18}] \
                    [expr {$point + 0.13}] [expr {($bottom + $top) / 2}]
        via1 $point $level

        set top [expr {$y + [dict get $shape($cell) height]}]
        foreach net $strips offset [dict get $shape($cell) strips] {
            if {$uses($net) > 1} {
                set point [on_grid [expr {$x + $offset}]]
                set level [track_y [track_of [expr {$channel + 1}] $net $ring $point]]
                rect metal1 [expr {$point - 0.13}] [expr {$top - 0.1}] \
                            [expr {$point + 0.13}] [expr {$level + 0.18}]
                via1 $point $level
            }
        }
    }
}
foreach cell [array names shape] {
    cellname delete $cell
}

# Tracks, a power track with via1 onto its ring sides
foreach id [array names track] {
    set y [track_y $id]
    dict with track($id) {
        rect metal2 [expr {$x1 - 0.19}] [expr {$y - $width / 2}] [expr {$x2 + 0.19}] [expr {$y + $width / 2}]
        foreach end $ends {
            via1 $end $y
        }
    }
}

# Signal trunks over every track of their net, the gate trunk down to its
# landing
foreach net [array names trunk] {
    set half [expr {$net eq "gate" ? 0.6 : $trunk_w / 2}]
    set ys {}
    foreach id [array names track] {
        if {[lindex $id 1] eq $net} {
            lappend ys {*}[crossing $trunk($net) $half $id]
        }
    }
    if {$net eq "gate"} {
        lappend ys $land_y1
    }
    set trunk_y($net) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    rect metal3 [expr {$trunk($net) - $half}] [lindex $trunk_y($net) 0] \
                [expr {$trunk($net) + $half}] [lindex $trunk_y($net) 1]
}

# Power trunks land on both horizontal sides of their own ring and run to
# their strap, joining the power tracks of their net on the way
foreach entry $power_trunks {
    lassign $entry name x reach
    set net  [dict get $region($name) net]
    set band [dict get $region($name) band]
    set ys [list [expr {$net eq "VDD" ? $vdd_y2 : $vss_y1}]]
    foreach id [array names track] {
        lassign $id channel track_net
        if {$track_net eq $net && [power_crosses $x $reach $id]} {
            lappend ys {*}[crossing $x [expr {$power_w / 2}] $id]
        }
    }
    foreach y [list [expr {$band_low($band) + $tap_w / 2}] [expr {$band_high($band) - $tap_w / 2}]] {
        ring_stack $x $y
        lappend ys [expr {$y - 0.165}] [expr {$y + 0.165}]
    }
    rect metal3 [expr {$x - $power_w / 2}] [tcl::mathfunc::min {*}$ys] \
                [expr {$x + $power_w / 2}] [tcl::mathfunc::max {*}$ys]
}

# Tap rings and wells
foreach name [array names region] {
    dict with region($name) {
        set y0 $band_low($band)
        set y1 $band_high($band)
        tap_line $x1 $y0 $x2 [expr {$y0 + $tap_w}] $kind
        tap_line $x1 [expr {$y1 - $tap_w}] $x2 $y1 $kind
        tap_line $x1 $y0 [expr {$x1 + $tap_w}] $y1 $kind
        tap_line [expr {$x2 - $tap_w}] $y0 $x2 $y1 $kind
        if {$kind eq "n"} {
            rect nwell [expr {$x1 - 0.18}] [expr {$y0 - 0.18}] [expr {$x2 + 0.18}] [expr {$y1 + 0.18}]
        }
    }
}

# Straps with via3 to the rail buses, the buses up to the top strap, and the
# gate landing down to the tree root
rect metal3 $strip_x0 $vdd_y1 $strip_x1 $vdd_y2
rect metal3 $strip_x0 $vss_y1 $strip_x1 $vss_y2
foreach bus_name {vdd_bus vss_bus} {
    lset $bus_name 3 $vss_y2
    lassign [set $bus_name] x0 y0 x1 y1
    rect metal4 $x0 $array_h $x1 $y1
}
foreach {bus y0 y1} [list $vdd_bus $vdd_y1 $vdd_y2 $vss_bus $vss_y1 $vss_y2] {
    via_array via3 [expr {[lindex $bus 0] + 0.2}] [expr {$y0 + 0.1}] \
                   [expr {[lindex $bus 2] - 0.2}] [expr {$y1 - 0.1}]
}
rect metal2 [expr {$gate_root_x - 0.6}] $gate_root_y [expr {$gate_root_x + 0.6}] $land_y2
via_array via2 [expr {$gate_root_x - 0.6}] $land_y1 [expr {$gate_root_x + 0.6}] $land_y2

#------------------------------------------------------------------------------
# Labels and ports
#------------------------------------------------------------------------------
# Each rail pin covers its bus on met3 beside the array and on met4 to the top.
# Magic keeps only one of two equal labels at one place, so the rectangles
# differ.
foreach {name index bus} [list VDD 1 $vdd_bus VSS 3 $vss_bus] {
    lassign $bus bx0 by0 bx1 by1
    box values [um $bx0] [um $by0] [um $bx1] [um $array_h]
    label $name c metal3
    port make $index
    box values [um $bx0] [um $by0] [um $bx1] [um $by1]
    label $name c metal4
    port make $index
}
lassign $gate_root x0 y0 x1 y1
box values [um $x0] [um $y0] [um $x1] [um $y1]
label gate c metal3
port make 2

# Probed nets of the control strip at the middle of their trunks, or of their
# one track
foreach net {trig nbias pbias onb clk on hold level} {
    if {[info exists trunk($net)]} {
        set x $trunk($net)
        set y [expr {([lindex $trunk_y($net) 0] + [lindex $trunk_y($net) 1]) / 2}]
        set layer metal3
    } else {
        set id [lsearch -inline -index 1 [array names track] $net]
        if {$id eq {}} {
            error "no track of $net to label"
        }
        set x [on_grid [expr {([dict get $track($id) x1] + [dict get $track($id) x2]) / 2}]]
        set y [track_y $id]
        set layer metal2
    }
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
}

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------
file mkdir $out_dir
select top cell
gds write [file join $out_dir hubshunt.gds]
quit -noprompt
