# ---------------------------------------------------------------------------
# mi_ota.tcl  layout of the three-input bulk-driven OTA
# ---------------------------------------------------------------------------

# ------------------------------------------------------------ device sizes
# Total width as in cells/mi_ota.spice, split evenly over the fingers.
# XMR is one back-to-back pair of a stack, two fingers on a shared drain
# with their gates apart, each finger one of the stack devices XMR1p1 to
# XMR3n6. The dummies at the ends of the stack rows are XMR cells too.

#          name      w (um)  l (um)  fingers
set sizes {
           XM13      16      8       4
           XM13c     40      1       4
           XM7       16      8       4
           XM7c      40      1       4
           XM8       16      8       4
           XM8c      40      1       4
           XM16      4       8       1
           XM16c     10      1       1
           XM17      4       8       1
           XM17c     10      1       1
           XM1a      4       0.5     1
           XM11a     2       0.5     1
           XM1b      4       0.5     1
           XM11b     2       0.5     1
           XM2a      4       0.5     1
           XM12a     2       0.5     1
           XM2b      4       0.5     1
           XM12b     2       0.5     1
           XM3       10      10      2
           XM4       10      10      2
           XM5       15      10      3
           XM5c      8       2       1
           XMa5      2.5     10      1
           XM6       15      10      3
           XM6c      8       2       1
           XMa6      2.5     10      1
           XM10      20      2       4
           XM10c     50      1       5
           XM9       20      2       4
           XM9c      50      1       5
           XCB1p     10.4    10.4    1
           XCB2p     10.4    10.4    1
           XCB3p     10.4    10.4    1
           XCB1n     10.4    10.4    1
           XCB2n     10.4    10.4    1
           XCB3n     10.4    10.4    1
           XMR       3.0     1.8     2
}

# ------------------------------------------------------------ connections
# drain gate source for every MOS, top and bottom plate for every MIM

set nets {
    XM13   {xp13 ib  vdd}     XM13c  {ib   ib  xp13}
    XM7    {xp7  ib  vdd}     XM7c   {s1   ib  xp7}
    XM8    {xp8  ib  vdd}     XM8c   {s2   ib  xp8}
    XM16   {xp16 ib  vdd}     XM16c  {g5   ib  xp16}
    XM17   {xp17 ib  vdd}     XM17c  {g6   ib  xp17}
    XM1a   {d1   vbg s1}      XM11a  {mid  vbg s1}
    XM1b   {d1   vbg s1}      XM11b  {mid  vbg s1}
    XM2a   {d2   vbg s2}      XM12a  {mid  vbg s2}
    XM2b   {d2   vbg s2}      XM12b  {mid  vbg s2}
    XM3    {d1   d1  vss}     XM4    {d2   d2  vss}
    XM5    {x5   d2  vss}     XM5c   {d5   g5  x5}     XMa5   {g5 x5 vss}
    XM6    {x6   d1  vss}     XM6c   {out  g6  x6}     XMa6   {g6 x6 vss}
    XM10   {xp10 d5  vdd}     XM10c  {d5   d5  xp10}
    XM9    {xp9  d5  vdd}     XM9c   {out  d5  xp9}
    XCB1p  {wp in1p}          XCB2p  {wp in2p}         XCB3p  {wp in3p}
    XCB1n  {wn in1n}          XCB2n  {wn in2n}         XCB3n  {wn in3n}
}

# Pairs XMRks12, XMRks34 and XMRks56 of input k on side s, input end
# first: outer node, shared drain and well, outer node. Each gate is tied
# to the outer node beside it. IN, R_n and BULK stand for in1p, r1p_n and
# wp on the first input of the p side.
set stack_pairs {
    12     {IN   R_1  R_2}
    34     {R_2  R_3  R_4}
    56     {R_4  R_5  BULK}
}

set nmos_names {XM3 XM4 XM5 XM6 XM5c XM6c XMa5 XMa6}
set ports      {in1p in1n in2p in2n in3p in3n out ib vbg wp wn vdd vss}

# nets of the two halves, in mirrored order
set p_side {wp in1p in2p in3p s1 d1 g6 x6}
set n_side {wn in1n in2n in3n s2 d2 g5 x5}

# ------------------------------------------------------------ floorplan rules
# All values in um.

set device_gap   1.2
set stub_width   0.3
set via_width    0.3
set track_pitch  0.7
set spine_pitch  0.7
set tie_height   0.6
set well_margin  0.5
set well_gap     3.0
set well_space   1.8
set centre       80.0

drc off
snap internal

# ------------------------------------------------------------ drawing helpers

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hline {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# p+ or n+ tie strip with its contacts and Metal1
proc tie {kind x1 y1 x2 y2} {
    rect ${kind}d $x1 $y1 $x2 $y2
    rect ${kind}c [expr {$x1 + 0.1}] [expr {$y1 + 0.15}] [expr {$x2 - 0.1}] [expr {$y2 - 0.15}]
}

proc place {cell name x y {mirror 0}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    set instance [getcell $cell child 0 0]
    select cell $instance
    identify $name
    if {$mirror} {
        select cell $name
        sideways
    }
}

proc mirror_x {x} {
    global centre
    return [expr {2.0 * $centre - $x}]
}

# ------------------------------------------------------------ device cells
# Every cell is drawn before the top cell is opened, because the generator
# moves the edit cell. Pins are kept relative to the cell origin.

proc cell_box {cell} {
    load $cell
    select top cell
    return [box values]
}

proc label_position {name} {
    findlabel $name
    set position [box values]
    return [list [lindex $position 0] [lindex $position 1]]
}

# Fingers with separate gates get no gate via, because their gates are
# wired on Metal1 beside the cell.
proc mos_cell {name model {separate_gates 0}} {
    global sizes device
    set index [lsearch -exact $sizes $name]
    lassign [lrange $sizes [expr {$index + 1}] [expr {$index + 3}]] width length fingers
    set finger [expr {$width / $fingers}]
    # conn_gates must be off on a single finger, or the generator draws the
    # gate bar into the source and drain. Source and drain vias stop at 80 %
    # of the finger to keep their Metal2 0.21 um off the gate bar.
    set joined [expr {$fingers > 1 && !$separate_gates}]
    set options [list conn_gates $joined viasrc 80 viadrn 80]
    if {$finger < 0.5} {
        # A narrow finger puts the gate contact beside the source and drain
        # contacts, so the gate is contacted over a fifth of its length, and
        # without a gate via, to keep the metal on the bulk nodes small.
        lappend options polycov 20 viagate 0
    } elseif {$separate_gates} {
        lappend options viagate 0
    }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$model \
        w $finger l $length nf $fingers m 1 topc 1 botc 0 guard 0 \
        full_metal 1 doports 1 {*}$options]
    set bbox [cell_box $cell]
    if {$fingers == 1} {set drain D} else {set drain D0}
    if {$separate_gates} {set gate G0} else {set gate G}
    lassign [label_position $drain] drain_x column_y
    set gate_y [lindex [label_position $gate] 1]
    set pitch [expr {-2.0 * $drain_x / $fingers}]
    dict set device($name) cell $cell
    dict set device($name) bbox $bbox
    dict set device($name) fingers $fingers
    dict set device($name) pitch $pitch
    dict set device($name) gate_y $gate_y
    dict set device($name) column_y $column_y
    dict set device($name) finger $finger
    dict set device($name) narrow [expr {$finger < 0.5}]
}

proc cap_cell {name} {
    global sizes device
    set index [lsearch -exact $sizes $name]
    lassign [lrange $sizes [expr {$index + 1}] [expr {$index + 2}]] width length
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $width l $length doports 1]
    dict set device($name) cell $cell
    dict set device($name) bbox [cell_box $cell]
}

foreach name [dict keys $nets] {
    if {[string match XCB* $name]} {
        cap_cell $name
    } elseif {[lsearch -exact $nmos_names $name] >= 0} {
        mos_cell $name nmos
    } else {
        mos_cell $name pmos
    }
}
mos_cell XMR pmos 1

load mi_ota
box values 0 0 0 0

proc bbox_of {name} {
    global device
    return [dict get $device($name) bbox]
}

proc instance_box {name} {
    select cell $name
    return [box values]
}

# ------------------------------------------------------------ channel pins
# A pin reaches a routing channel either from the row above (on Metal2,
# stacked up to Metal4 at the channel top) or from the row below (on
# Metal2). Each net gets one Metal3 track in each channel it uses, and a
# Metal4 spine joins the tracks of a net that uses more than one channel.

set pins {}

proc pin {channel net side layer x y} {
    global pins
    lappend pins [list $channel $net $side $layer $x $y]
}

# place a MOS with its cell origin at x y, add its gate and column pins
proc mos {name x y channel_above channel_below {mirror 0}} {
    global device nets
    place [dict get $device($name) cell] $name $x $y $mirror
    lassign [dict get $nets $name] drain gate source
    set fingers [dict get $device($name) fingers]
    set pitch [dict get $device($name) pitch]
    if {$mirror} {set pitch [expr {-$pitch}]}
    # gate stub over a finger centre, clear of the gaps in the gate bar
    set gate_x [expr {$x + ($fingers % 2 == 0 ? $pitch / 2.0 : 0.0)}]
    pin $channel_above $gate below m2 $gate_x [expr {$y + [dict get $device($name) gate_y] + 0.01}]
    # Sources take the outer columns, as the junction areas of the netlist
    # assume; on the input pair this keeps the drain that leaks into wp small.
    for {set column 0} {$column <= $fingers} {incr column} {
        set column_x [expr {$x + ($column - $fingers / 2.0) * $pitch}]
        if {$column % 2 == 0} {set net $source} else {set net $drain}
        pin $channel_below $net above m2 $column_x $y
        if {[dict get $device($name) narrow]} {
            # the generator's Metal1 on a minimum contact is under the area rule
            rect m1 [expr {$column_x - 0.15}] [expr {$y - 0.3}] [expr {$column_x + 0.15}] [expr {$y + 0.1}]
        }
    }
}

# A row from x, tops aligned at y_top; returns its right end and bottom.
# Names in mirrored are flipped left to right.
proc mos_row {names x y_top channel_above channel_below {mirrored {}}} {
    global device_gap
    set height 0
    foreach name $names {
        lassign [bbox_of $name] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    foreach name $names {
        lassign [bbox_of $name] x1 y1 x2 y2
        set flip [expr {[lsearch -exact $mirrored $name] >= 0}]
        mos $name [expr {$x - $x1}] [expr {$y_top - $y2}] $channel_above $channel_below $flip
        set x [expr {$x + $x2 - $x1 + $device_gap}]
    }
    return [list [expr {$x - $device_gap}] [expr {$y_top - $height}]]
}

# width of a row of devices with the usual gaps
proc row_width {names} {
    global device_gap
    set width [expr {-$device_gap}]
    foreach name $names {
        lassign [bbox_of $name] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + $device_gap}]
    }
    return $width
}

# A row mirrored about the centre line: the left names from the outside
# in, the middle names, then the right names placed as mirror images of
# the left ones.
proc mirrored_row {left middle right y_top channel_above channel_below} {
    global centre device_gap
    set middle_width [row_width $middle]
    set side_width [row_width $left]
    set x [expr {$centre - $middle_width / 2.0 - $device_gap - $side_width}]
    if {$middle eq ""} {
        set x [expr {$centre - $device_gap / 2.0 - $side_width}]
    }
    set names [concat $left $middle [lreverse $right]]
    return [concat [list $x] [mos_row $names $x $y_top $channel_above $channel_below $right]]
}

# gap centres between neighbouring devices of a row, for tie pins
proc gaps {names} {
    set centres {}
    set previous ""
    foreach name $names {
        set here [instance_box $name]
        if {$previous ne ""} {
            lappend centres [expr {([lindex $previous 2] + [lindex $here 0]) / 2.0}]
        }
        set previous $here
    }
    return $centres
}

# ------------------------------------------------------------ input dividers
# Each half holds its three MIMs in a row and above them one row of XMR
# pairs, the three stacks with their input ends outwards and a dummy pair
# at each end of the row. Every pair has an n-well of its own, tied to its
# shared drain by an n+ tie under the middle column, and the wells follow
# one another at the 1.8 um that NW.b1 asks between wells on different
# nets. Every pair thus has the same neighbours, and as the XMR cell and
# its tie are symmetric, the n half is the mirror image of the p half with
# all cells in one orientation. The bulk node stays on the top plates, the
# TopMetal1 links between them and one drop in the gap on the bulk side of
# each MIM.

set cap_y        0.0
set row_bottom   6.0
set link_y      -8.05
set group_left_edge [expr {$centre - 16.1}]
set column_offset [expr {$group_left_edge - 1.0 - 2.6 - 0.6 - 5.8 - $centre}]

# Each stack sits inwards of its MIM, its bulk end about 1 um short of
# the next bottom plate, so that the rows stay close to the width of the
# PMOS rows. Every top plate drops to Metal4 beside its own MIM, 0.5 um
# clear of its bottom plate, and Metal4 runs on to the bulk end, so that
# the drops of all six stacks see their plates alike.
set bulk_end     14.4
set plate_drop   6.8

# pair row from the XMR cell
lassign [bbox_of XMR] row_x1 row_y1 row_x2 row_y2
set pair_pitch    [expr {$row_x2 - $row_x1 + $well_space}]
set cap_pitch     [expr {3 * $pair_pitch}]
set row_origin    [expr {$row_bottom - $row_y1}]
set row_top       [expr {$row_origin + $row_y2}]
set column_y      [expr {$row_origin + [dict get $device(XMR) column_y]}]
set gate_y        [expr {$row_origin + [dict get $device(XMR) gate_y]}]
set contact_x     [dict get $device(XMR) pitch]
set end_offset    [expr {$pair_pitch + $contact_x}]
set stack_shift   [expr {$bulk_end - $end_offset}]

# The tie is one contact high and 0.44 um wide for the Activ area rule.
# It keeps 0.03 um off the pSD that overlaps the gates by 0.3 um, and the
# well covers it by 0.24 um in a tongue under the middle column.
set active_half   [expr {[dict get $device(XMR) finger] / 2.0}]
set pair_tie_top  [expr {$column_y - $active_half - 0.33}]
set pair_tie_bottom [expr {$pair_tie_top - 0.3}]
set tie_half      0.22
set tongue_half   [expr {$tie_half + 0.24}]
set tongue_bottom [expr {$pair_tie_bottom - 0.24}]

# drawn pair well, generator well plus tongue
set body_width    [expr {$row_x2 - $row_x1}]
set body_height   [expr {2 * ($active_half + 0.31)}]
set tongue_height [expr {$column_y - $active_half - 0.31 - $tongue_bottom}]
set pair_well     [list $body_width [expr {$body_height + $tongue_height}] \
    [expr {$body_width * $body_height + 2 * $tongue_half * $tongue_height}]]

proc net_label {net x y layer} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
}

# Metal2 of a column up to Metal4, with Metal3 over its area rule. The
# column's own Via1 is used, because a second one beside it breaks V1.b.
proc column_up {x y} {
    global via_width
    square via2 $x $y $via_width
    square via3 $x $y $via_width
    vline m3 $x $y [expr {$y - 0.3}] $via_width
}

# TopMetal1 down to Metal4
proc top_drop {x} {
    global cap_y via_width
    rect m5 [expr {$x - 0.5}] [expr {$cap_y - 0.7}] [expr {$x + 0.5}] [expr {$cap_y + 0.8}]
    square via5 $x [expr {$cap_y + 0.3}] 0.62
    square via4 $x [expr {$cap_y - 0.3}] $via_width
}

# rectangle from u1 to u2 along a stack that starts at x and runs to side
proc along {layer x side u1 y1 u2 y2} {
    set a [expr {$x + $side * $u1}]
    set b [expr {$x + $side * $u2}]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

# XMR cell at x with its tie and tongue, each gate joined to the outer
# column beside it
proc pair {name x {middle ""}} {
    global device row_origin row_y1 column_y gate_y contact_x
    global pair_tie_top pair_tie_bottom tie_half tongue_half tongue_bottom
    place [dict get $device(XMR) cell] $name $x $row_origin
    rect nwell [expr {$x - $tongue_half}] $tongue_bottom \
        [expr {$x + $tongue_half}] [expr {$row_origin + $row_y1 + 0.1}]
    rect nsd [expr {$x - $tie_half}] $pair_tie_bottom [expr {$x + $tie_half}] $pair_tie_top
    rect nsc [expr {$x - 0.15}] $pair_tie_bottom [expr {$x + 0.15}] $pair_tie_top
    rect m1 [expr {$x - 0.15}] $pair_tie_bottom [expr {$x + 0.15}] $column_y
    foreach side {-1 1} {
        set column_x [expr {$x + $side * $contact_x}]
        rect m1 [expr {$column_x - 0.15}] $column_y [expr {$column_x + 0.15}] [expr {$gate_y + 0.15}]
        hline m1 $gate_y $column_x [expr {$column_x - $side * 0.3}] 0.3
    }
    if {$middle ne ""} {
        net_label $middle $x $column_y m1
    }
}

# Three pairs centred on x from the input end, the outer columns of
# neighbouring pairs joined over the well gap at gate height
proc stack {index half x side} {
    global stack_pairs pair_pitch contact_x gate_y
    set map [list R r$index$half IN in$index$half BULK w$half]
    set position -1
    foreach {fingers nodes} $stack_pairs {
        lassign [string map $map $nodes] outer middle
        set pair_x [expr {$x + $side * $position * $pair_pitch}]
        pair XMR$index$half$fingers $pair_x $middle
        if {$position > -1} {
            hline m1 $gate_y [expr {$pair_x - $side * $contact_x}] \
                [expr {$pair_x - $side * ($pair_pitch - $contact_x)}] 0.3
            net_label $outer [expr {$pair_x - $side * $pair_pitch / 2.0}] $gate_y m1
        }
        incr position
    }
}

proc divider_column {index side} {
    global centre cap_pitch column_offset cap_y column_y plate_drop stack_shift end_offset
    global device nets via_width
    set half [expr {$side > 0 ? "p" : "n"}]
    set cap XCB$index$half
    set x [expr {$centre + $side * ($column_offset - (3 - $index) * $cap_pitch)}]
    place [dict get $device($cap) cell] $cap $x $cap_y
    set stack_x [expr {$x + $side * $stack_shift}]
    stack $index $half $stack_x $side

    # bottom plate to the input end
    set input [lindex [dict get $nets $cap] 1]
    set input_x [expr {$stack_x - $side * $end_offset}]
    set plate_x [expr {$x - $side * 5.5}]
    set plate_y [expr {$cap_y + 5.5}]
    square via4 $plate_x $plate_y $via_width
    hline m4 $plate_y $plate_x $input_x $via_width
    vline m4 $input_x $plate_y $column_y $via_width
    column_up $input_x $column_y
    net_label $input [expr {($plate_x + $input_x) / 2.0}] $plate_y m4
    port make

    # top plate through TopVia1 beside the MIM, on to the bulk end
    set drop_x [expr {$x + $side * $plate_drop}]
    set bulk_x [expr {$stack_x + $side * $end_offset}]
    along m6 $x $side 4.0 [expr {$cap_y - 1.0}] [expr {$plate_drop + 1.0}] [expr {$cap_y + 1.0}]
    top_drop $drop_x
    hline m4 [expr {$cap_y - 0.3}] $drop_x $bulk_x $via_width
    vline m4 $bulk_x [expr {$cap_y - 0.3}] $column_y $via_width
    column_up $bulk_x $column_y
    return $x
}

set columns {}
foreach side {1 -1} {
    foreach index {1 2 3} {
        dict set columns $side $index [divider_column $index $side]
    }
}

# top plate links along each row of MIMs
foreach side {1 -1} {
    foreach index {1 2} {
        set a [dict get $columns $side $index]
        set b [dict get $columns $side [expr {$index + 1}]]
        rect m6 [expr {min($a, $b) + 4.0}] [expr {$cap_y - 1.0}] [expr {max($a, $b) - 4.0}] [expr {$cap_y + 1.0}]
    }
}

# dummy pairs at the row ends, all on vdd, with the vdd track above
set vdd_track_y [expr {$row_top + 0.6}]
foreach side {1 -1} {
    set half [expr {$side > 0 ? "p" : "n"}]
    set outer_x [expr {[dict get $columns $side 1] + $side * ($stack_shift - 2 * $pair_pitch)}]
    set inner_x [expr {[dict get $columns $side 3] + $side * ($stack_shift + 2 * $pair_pitch)}]
    foreach dummy_x [list $outer_x $inner_x] number {1 2} {
        pair XMR${half}_dummy$number $dummy_x
        rect m1 [expr {$dummy_x - 0.15}] $column_y [expr {$dummy_x + 0.15}] $gate_y
        hline m1 $gate_y [expr {$dummy_x - $contact_x}] [expr {$dummy_x + $contact_x}] 0.3
        pin top vdd below m2 $dummy_x $column_y
    }
}

# ------------------------------------------------------------ input group
# Four equal wells A B B A (wp wn wn wp), each holding one XM1x or XM2x
# with its XM11x or XM12x and an n+ tie. The wp wells have their tie at
# the foot and the wn wells at the head, so the wp strap runs under the
# group and the wn strap over it. Both straps have the same length and
# width, and each side meets its link at the outer end of its strap.

set group_wells {{XM1a XM11a wp} {XM2a XM12a wn} {XM2b XM12b wn} {XM1b XM11b wp}}
set ring_width 0.6
set ring_gap   2.0
set well_height 6.78

# wells placed so that both links are equally long
set wn_rise 3.2
set wp_fall 1.0
set group_top [expr {$link_y + $well_height / 2.0 + ($wp_fall - $wn_rise) / 2.0}]
set group_bottom [expr {$group_top - $well_height}]
set vbg_y [expr {$group_top + 0.7}]
set strap_wn_y [expr {$group_top + $wn_rise}]
set strap_wp_y [expr {$group_bottom - $wp_fall}]
set group_tracks {s1 d1 mid d2 s2}
set first_track_y [expr {$strap_wp_y - 3.0}]
set channels {}
set tracks {}
set y $first_track_y
foreach net $group_tracks {
    dict set tracks $net $y
    set y [expr {$y - $track_pitch}]
}
dict set channels g top [expr {$first_track_y + 1.0}]
dict set channels g tracks $tracks

set x $group_left_edge
set strap_ends {}
set well_boxes {}
foreach well $group_wells {
    lassign $well large small bulk
    set well_left $x
    set well_right [expr {$x + 5.8}]
    if {$bulk eq "wp"} {
        set device_top [expr {$group_top - $well_margin}]
        set tie_top [expr {$device_top - 4.68 - 0.5}]
    } else {
        set tie_top [expr {$group_top - $well_margin}]
        set device_top [expr {$tie_top - $tie_height - 0.5}]
    }
    set tie_bottom [expr {$tie_top - $tie_height}]
    mos_row [list $large $small] [expr {$x + $well_margin}] $device_top vbg g
    set tie_x [lindex [gaps [list $large $small]] 0]
    tie ns [expr {$tie_x - 0.6}] $tie_bottom [expr {$tie_x + 0.6}] $tie_top
    rect nwell $well_left $group_bottom $well_right $group_top
    lappend well_boxes [list $well_left $group_bottom $well_right $group_top]
    set tie_y [expr {($tie_bottom + $tie_top) / 2.0}]
    square via1 $tie_x $tie_y 0.3
    lappend strap_ends [list $bulk $tie_x $tie_y]
    set x [expr {$well_right + $well_gap}]
}
set group_right_edge [expr {$x - $well_gap}]
# Each strap runs from its link to the tie of the far well of its side,
# so both have the same length.
set strap_left [expr {$group_left_edge - 0.6}]
set strap_right [expr {$group_right_edge + 0.6}]
set tie_xs [lmap end $strap_ends {lindex $end 1}]
set strap_span(wp) [list $strap_left [lindex $tie_xs 3]]
set strap_span(wn) [list [lindex $tie_xs 0] $strap_right]

proc strap {net y} {
    global strap_span stub_width
    hline m4 $y {*}$strap_span($net) $stub_width
}

foreach end $strap_ends {
    lassign $end bulk tie_x tie_y
    set strap_y [set strap_${bulk}_y]
    vline m2 $tie_x $tie_y $strap_y $stub_width
    square via2 $tie_x $strap_y $via_width
    square via3 $tie_x $strap_y $via_width
    hline m3 $strap_y $tie_x [expr {$tie_x + 0.3}] $via_width
}
strap wn $strap_wn_y
strap wp $strap_wp_y

# links from the straps to the top plate drops of the inner MIMs
set p_end [expr {[dict get $columns 1 3] + $plate_drop}]
set n_end [expr {[dict get $columns -1 3] - $plate_drop}]
foreach end_x [list $p_end $n_end] {
    vline m4 $end_x $link_y $cap_y $stub_width
}
hline m4 $link_y $p_end $strap_left $stub_width
vline m4 $strap_left $link_y $strap_wp_y $stub_width
hline m4 $link_y $n_end $strap_right $stub_width
vline m4 $strap_right $link_y $strap_wn_y $stub_width
foreach {net x} [list wp [expr {($p_end + $strap_left) / 2.0}] wn [expr {($n_end + $strap_right) / 2.0}]] {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$link_y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$link_y + 0.1}]]um
    label $net c m4
    port make
}

# gate track over the group
foreach entry $pins {
    lassign $entry index net side layer x y
    if {$index eq "vbg"} {
        vline m2 $x $y $vbg_y $stub_width
        square via2 $x $vbg_y $via_width
        lappend vbg_xs $x
    }
}
hline m3 $vbg_y [tcl::mathfunc::min {*}$vbg_xs] [tcl::mathfunc::max {*}$vbg_xs] $stub_width
set x [tcl::mathfunc::min {*}$vbg_xs]
box values [grid [expr {$x - 0.1}]]um [grid [expr {$vbg_y - 0.1}]]um \
    [grid [expr {$x + 0.1}]]um [grid [expr {$vbg_y + 0.1}]]um
label vbg c m3
port make
set pins [lsearch -all -inline -not -index 0 $pins vbg]

# group pins reach their tracks straight down on Metal2
set pins [lmap entry $pins {
    if {[lindex $entry 0] eq "g"} {lset entry 2 below}
    set entry
}]

# dummy gates beside the outer wells, outside every well
set dummy_top [expr {$group_top - $well_margin - 1.0}]
foreach dummy_x [list [expr {$group_left_edge - 1.6}] [expr {$group_right_edge + 1.6}]] {
    rect poly [expr {$dummy_x - 0.5}] [expr {$dummy_top - 4.0}] [expr {$dummy_x + 0.5}] $dummy_top
}

# substrate ring around the group
set ring_left [expr {$group_left_edge - 2.6 - $ring_width}]
set ring_right [expr {$group_right_edge + 2.6 + $ring_width}]
set ring_top [expr {$strap_wn_y + $ring_gap + $ring_width}]
set ring_bottom [expr {[dict get $tracks s2] - 1.2 - $ring_width}]
tie ps $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top
tie ps $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}]
tie ps $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top
tie ps [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top
set ring_pin_x [expr {$ring_left + $ring_width / 2.0}]
set ring_pin_y [expr {$ring_bottom + $ring_width / 2.0}]
square via1 $ring_pin_x $ring_pin_y 0.3
pin 3 vss above m2 $ring_pin_x $ring_pin_y

# ------------------------------------------------------------ channels

# Tracks from the channel top down; returns the channel bottom. A pair
# of mirrored nets shares one track height, one half on each side.
proc channel {index y_top nets_here} {
    global channels track_pitch
    set tracks {}
    set y [expr {$y_top - 1.6}]
    foreach slot $nets_here {
        foreach net $slot {
            dict set tracks $net $y
        }
        set y [expr {$y - $track_pitch}]
    }
    dict set channels $index top $y_top
    dict set channels $index tracks $tracks
    return [expr {$y + $track_pitch - 0.8}]
}

dict set channels top top [expr {$vdd_track_y + 1.0}]
dict set channels top tracks [list vdd $vdd_track_y]

# track order, top first
set c3 {vss ib}
set c4 {vdd xp13 ib {xp7 xp8} {s1 s2} {g6 g5} {xp17 xp16} d5}
set c5 {vdd {xp9 xp10} {out d5} {d1 d2} {g6 g5} {x6 x5}}
set c6 {{d1 d2} {x6 x5} {g6 g5} {out d5} vss}

set y [expr {$ring_bottom - 0.6}]
set y [channel 3 $y $c3]

# ------------------------------------------------------------ PMOS rows
# Sources and cascodes in one vdd well, the output mirror in another.

proc pmos_row {left middle right y_top channel_above channel_below} {
    global tie_height well_margin
    lassign [mirrored_row $left $middle $right [expr {$y_top - $well_margin}] $channel_above $channel_below] x right_end bottom
    set tie_top [expr {$bottom - 0.6}]
    set tie_bottom [expr {$tie_top - $tie_height}]
    tie ns $x $tie_bottom $right_end $tie_top
    rect nwell [expr {$x - $well_margin}] [expr {$tie_bottom - $well_margin}] \
        [expr {$right_end + $well_margin}] $y_top
    set pin_y [expr {($tie_bottom + $tie_top) / 2.0}]
    foreach gap_x [gaps [concat $left $middle [lreverse $right]]] {
        square via1 $gap_x $pin_y 0.3
        pin $channel_below vdd above m2 $gap_x $pin_y
    }
    return [expr {$tie_bottom - $well_margin - 0.6}]
}

set y [pmos_row {XM17 XM17c XM7 XM7c} {XM13c XM13} {XM16 XM16c XM8 XM8c} [expr {$y - 0.6}] 3 4]
set y [channel 4 $y $c4]
set y [pmos_row {XM9c XM9} {} {XM10c XM10} [expr {$y - 0.6}] 4 5]
set y [channel 5 $y $c5]

# ------------------------------------------------------------ NMOS row
# p+ tie strips above and below the row keep every n+ area well inside
# the 20 um latch-up reach.

set tie_top [expr {$y - 0.6}]
set tie_bottom [expr {$tie_top - $tie_height}]
set nmos_left  {XM6c XMa6 XM6 XM3}
set nmos_right {XM5c XMa5 XM5 XM4}
lassign [mirrored_row $nmos_left {} $nmos_right [expr {$tie_bottom - 0.8}] 5 6] left right bottom
set low_top [expr {$bottom - 0.8}]
set low_bottom [expr {$low_top - $tie_height}]
set tie_left [expr {$left - 1.6}]
tie ps $tie_left $tie_bottom $right $tie_top
tie ps $tie_left $low_bottom $right $low_top
set pin_y [expr {($low_bottom + $low_top) / 2.0}]
foreach gap_x [gaps [concat $nmos_left [lreverse $nmos_right]]] {
    square via1 $gap_x $pin_y 0.3
    pin 6 vss above m2 $gap_x $pin_y
}
set link_x [expr {$tie_left + 0.5}]
set upper_tie_y [expr {($tie_bottom + $tie_top) / 2.0}]
square via1 $link_x $upper_tie_y 0.3
square via1 $link_x $pin_y 0.3
vline m2 $link_x $upper_tie_y $pin_y $stub_width
set y [channel 6 [expr {$low_bottom - 0.6}] $c6]

# ------------------------------------------------------------ routing
# Stubs first, then tracks from their outer pins to the spine. The
# spines of each half run close to the centre line on their own side,
# clear of every stacked stub. The output spine runs west, and the other
# shared nets keep theirs east.

select top cell
lassign [box values] west - east -
set track_spans {}
set channel_of_net {}
set stacks {}

foreach entry $pins {
    lassign $entry index net side layer x y
    set top [dict get $channels $index top]
    set track_y [dict get $channels $index tracks $net]
    if {$side eq "below"} {
        vline m2 $x $y $track_y $stub_width
        square via2 $x $track_y $via_width
    } else {
        set stack_y [expr {$top - 0.35}]
        vline m2 $x $y $stack_y $stub_width
        square via2 $x $stack_y $via_width
        square via3 $x $stack_y $via_width
        vline m3 $x $stack_y [expr {$stack_y - 0.3}] $via_width
        vline m4 $x $stack_y $track_y $stub_width
        square via3 $x $track_y $via_width
        dict lappend stacks $index $x
    }
    dict lappend track_spans "$index $net" $x
    dict lappend channel_of_net $net $index
}

proc channel_order {index} {
    return [lsearch -exact {g 3 4 5 6} $index]
}

# first spine position from x outwards that no stacked stub or other
# spine in the channels from first to last comes near
proc free_spine {x step used first last} {
    global stacks channels
    while 1 {
        set clear 1
        foreach index [dict keys $channels] {
            set order [channel_order $index]
            if {$order < $first || $order > $last || ![dict exists $stacks $index]} continue
            foreach stub [dict get $stacks $index] {
                if {abs($stub - $x) < 0.9} {set clear 0}
            }
        }
        foreach other $used {
            if {abs($other - $x) < 0.65} {set clear 0}
        }
        if {$clear} {return $x}
        set x [expr {$x + $step}]
    }
}

set spines {}
set used {}
set spine_x [expr {$east + 2.0}]
set west_x [expr {$west - 2.0}]
foreach net [lsort [dict keys $channel_of_net]] {
    set used_channels [lsort -unique [dict get $channel_of_net $net]]
    if {[llength $used_channels] < 2 && [lsearch -exact $ports $net] < 0} continue
    set orders [lmap index $used_channels {channel_order $index}]
    set first [tcl::mathfunc::min {*}$orders]
    set last [tcl::mathfunc::max {*}$orders]
    if {[lsearch -exact $p_side $net] >= 0} {
        set x [free_spine [expr {$centre - 8.1}] -0.7 $used $first $last]
    } elseif {[lsearch -exact $n_side $net] >= 0} {
        set x [free_spine [expr {$centre + 8.1}] 0.7 $used $first $last]
    } elseif {$net eq "out"} {
        set x $west_x
        set west_x [expr {$west_x - $spine_pitch}]
    } else {
        set x $spine_x
        set spine_x [expr {$spine_x + $spine_pitch}]
    }
    dict set spines $net $x
    lappend used $x
}

# Under the group each track of a half also covers the mirror image of
# its partner's span, so that both halves see the same neighbours.
foreach {net partner} {s1 s2 d1 d2 s2 s1 d2 d1} {
    foreach x [dict get $track_spans "g $partner"] {
        lappend group_span($net) [mirror_x $x]
    }
}
foreach net {s1 d1 s2 d2} {
    dict lappend track_spans "g $net" {*}$group_span($net)
}

foreach key [dict keys $track_spans] {
    lassign $key index net
    set xs [dict get $track_spans $key]
    set track_y [dict get $channels $index tracks $net]
    if {[dict exists $spines $net]} {
        lappend xs [dict get $spines $net]
        square via3 [dict get $spines $net] $track_y $via_width
    }
    hline m3 $track_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $stub_width
}

dict for {net x} $spines {
    set ys {}
    foreach index [lsort -unique [dict get $channel_of_net $net]] {
        lappend ys [dict get $channels $index tracks $net]
    }
    set top [tcl::mathfunc::max {*}$ys]
    # a port in one channel still needs a spine above the Metal4 area rule
    set bottom [expr {min([tcl::mathfunc::min {*}$ys], $top - 0.6)}]
    vline m4 $x $bottom $top $stub_width
}

# ------------------------------------------------------------ port labels
# The divider and group ports are labelled where they are drawn.

foreach net {out ib vdd vss} {
    set x [dict get $spines $net]
    set index [lindex [dict get $channel_of_net $net] 0]
    set y [dict get $channels $index tracks $net]
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c m4
    port make
}

# ------------------------------------------------------------ output

select top cell
puts "mi_ota: bounding box [box values] um"
foreach well $well_boxes {
    lassign $well x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    puts [format "mi_ota: input well %.3f x %.3f um, area %.3f um2, perimeter %.3f um" \
        $width $height [expr {$width * $height}] [expr {2 * ($width + $height)}]]
}
lassign $pair_well width height area
puts [format "mi_ota: pair well %.3f x %.3f um, area %.3f um2, perimeter %.3f um" \
    $width $height $area [expr {2 * ($width + $height)}]]
file mkdir build/gds
gds write build/gds/mi_ota.gds
quit -noprompt
