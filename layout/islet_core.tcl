# ==============================================================================
# islet_core.tcl : ISLET core layout, drawn by coordinates
# ==============================================================================

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
# One row for each kind of drawn unit: type, width over all fingers and length
# (um), fingers, then the nets of the even contacts, the gate and the odd
# contacts, counted from the first contact of the generated cell. Multi-finger
# units put the quieter net on the outer contacts, so out sits on the inner
# drains of XM2 and XM3 and x on the middle contact of XM1. A schematic device
# drawn as several units in parallel has its width split over them, so XKR,
# XKO, XKP, XP0, XP1, XD1 and XD2 are two units each. XK0 to XK3 stand for
# the schematic pairs XK0a/XK0b to XK3a/XK3b, one of each pair on either side
# of the tail array's centre.

set units {
    XM1           nmos  1.8   0.13  2   {agnd   in     x}
    input_dummy   nmos  0.9   0.13  1   {agnd   agnd   agnd}
    XM2           nmos  48    1     12  {x      icas   out}
    XD1           nmos  6     1     1   {dp     fb     dt}
    XD2           nmos  6     1     1   {dn     vth    dt}
    disc_dummy    nmos  6     1     1   {agnd   agnd   agnd}
    XDT           nmos  10    2     5   {dt     idisc  agnd}
    XDD           nmos  1     2     1   {idisc  idisc  agnd}
    XM3           pmos  5     3     10  {avdd   vpf    out}
    XM4           pmos  0.5   3     1   {ipa    ipa    avdd}
    XM5           nmos  1.2   48    1   {icas   icas   agnd}
    XP3           pmos  0.15  72    1   {vcp    vcp    avdd}
    XK0           nmos  2     20    1   {ikrum  ikrum  agnd}
    XK1           nmos  2     20    1   {tail   ikrum  agnd}
    XK2           nmos  1     20    1   {trep   ikrum  agnd}
    XK3           nmos  1     20    1   {vcp    ikrum  agnd}
    tail_dummy    nmos  2     20    1   {agnd   agnd   agnd}
    XKR           nmos  0.15  16    1   {in     vref   tail}
    XKO           nmos  0.15  16    1   {slow   fb     tail}
    XKP           nmos  0.15  16    1   {vkp    vref   trep}
    pair_dummy    nmos  0.15  16    1   {agnd   agnd   agnd}
    XP0           pmos  1     20    1   {vkp    vkp    avdd}
    XP1           pmos  1     20    1   {slow   vkp    avdd}
    mirror_dummy  pmos  1     20    1   {avdd   avdd   avdd}
    XPS           pmos  0.15  20    1   {ycas   slow   avdd}
    XMR           pmos  0.15  20    1   {ipa    agnd   vpf}
    XPC           pmos  0.5   2     1   {in     vcp    ycas}
}

# ------------------------------------------------------------------------------
# Stacks, wells and matched groups
# ------------------------------------------------------------------------------
# A stack is placed with its west edge (tracks included) at x, next to the
# stack before it, or so that its track of a net continues the track of
# another stack, and with its lowest ring at y. It piles its patterns from
# south to north, one unit above the other in the order written, and puts a
# tap ring around each section (substrate ties for nmos, an n-well with its
# ties on the named net for pmos). Native and mirrored sections keep the
# channels along x, with drains west or east and gate tracks over the middle,
# and take single-finger units only. Turned sections rotate every unit by a
# quarter turn, so fingers lie one above the other, with the gates west
# (turned) or east (turned_east) and the sources and drains on the other side.
#
# Section options:
#   gap     space between units (um)
#   head    half-length of the gate contact row of long units (um)
#   orient  in place of the stack's own
#   align   east: the section keeps to the east edge of the stack
#   ring    side of the track that takes the ring's net, or none
#   join    a stack whose ring lends this ring its net through a Metal1 link
#   margin  space from the units to the ring (um)
#   beside  ring to ring space (um) east of the section before, in its row
#
# Every matched array is symmetric about its centre for each member, with a
# dummy at each end. The slow-node MIM is centred on the tail array and
# covers all of it, and no other MIM lies over a matched array.
#
# The cascode XPC sits in an n-well on its own source ycas, in a row with the
# source device XPS, so that ycas is one Metal2 link and takes no track. Its
# ring is 2.6 um from the avdd ring of XPS and starts at 17.6 um, which keeps
# the n-wells 1.8 um apart (NW.b1) there and from the long stack's well. A
# margin of 0.3 um is the least that keeps the gate contacts of XPC clear of
# its ring (Gat.d). The cascode stack comes last because it is placed from
# the in track of the pair and no stack may be placed next to it.

set stacks {
    long    {1.0   6.4}   native {
        {nmos agnd {{XM5}} {ring west}}
        {pmos avdd {{XP3}} {ring west}}
    }
    tail    {4.0   16.7}  mirrored {
        {nmos agnd {{tail_dummy XK0 XK1 XK2 XK3 XK3 XK2 XK1 XK0 tail_dummy}} {gap 0.3}}
        {pmos avdd {{mirror_dummy XP0 XP1 XP1 XP0 mirror_dummy} {XMR}}
            {head 2.1 orient native}}
    }
    pair    {next  22.68} mirrored {
        {nmos agnd {{pair_dummy XKR XKP XKO XKO XKP XKR pair_dummy}} {gap 1.0 head 1.45}}
    }
    front   {next  17.0}  turned {
        {nmos agnd {{XM2} {input_dummy XM1 input_dummy}}}
    }
    load    {next  17.0}  turned_east {
        {pmos avdd {{XM4} {XM3}}}
    }
    disc    {pair fb 43.0} turned {
        {nmos agnd {{disc_dummy XD2 XD1 XD1 XD2 disc_dummy}} {join pair}}
    }
    bias    {next  43.0}  turned_east {
        {nmos agnd {{XDT XDD}} {join disc}}
    }
    cascode {pair in 17.6} mirrored {
        {pmos avdd {{XPS}} {margin 0.3 join long}}
        {pmos ycas {{XPC}} {margin 0.3 beside 2.6 ring none}}
    }
}

# ------------------------------------------------------------------------------
# Track order
# ------------------------------------------------------------------------------
# Slots beside a stack, from the units outward, and over it, from the middle
# out west and east in turn; a dash leaves a slot empty, and nets joined by a
# slash share a slot at heights apart. Nets not named take the next free
# slots in the order met.

set track_order {
    tail   over  {ikrum agnd - vkp slow avdd}
    pair   over  {- - vref fb agnd}
    tail   east  {tail - - trep - ikrum vcp}
    tail   west  {vkp - slow - ipa}
    pair   west  {tail - - trep}
    pair   east  {in - - - - vkp slow}
    front  west  {in icas}
    front  east  {x - - out}
    disc   west  {fb - - vth}
}

# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------
# Width and length (um), top and bottom plate nets, centre (um; x may be
# counted from the middle of a stack's units, y from the middle of its first
# section), and the side on which each plate
# leaves: the bottom plate by a Metal5 tab from its west or east edge, the
# top plate by a TopMetal1 lead out of the east or west edge. Both come down
# (or up) to their net's bus or strap.

set capacitors {
    XCS  32    32    slow  avdd  tail+0.0  tail+0.0  west  east
    XCP  11.5  11.5  vpf   avdd  76.0      10.0      west  east
    XCF  1.83  1.83  in    fb    pair+6.0  40.1      west  east
    XCK  4     4     vkp   avdd  48.0      11.0      west  east
}

# ------------------------------------------------------------------------------
# Straps and bus band
# ------------------------------------------------------------------------------
# Nets with a strap join their tracks and plates by a short Metal4 run at the
# given height. Every other net with more than one track or a plate gets a
# Metal4 bus in the band along the south of the core, in the order written
# from the south.

set straps {
    in     34.3
    fb     38.2
    out    27.0
    slow   16.3
    tail   30.0
    trep   33.4
    dt     47.0
    idisc  59.5
}

set band_order {agnd avdd ikrum vref vcp icas ipa vpf vkp}
set ports {in out fb vref vth dp dn ipa icas ikrum idisc avdd agnd}

# ports on a lone track are labelled at its north end
set north_labels {vth dp dn}

# ------------------------------------------------------------------------------
# Spacings (um)
# ------------------------------------------------------------------------------

set track_pitch   0.6
set unit_gap      0.5
set group_gap     1.0
set ring_margin   1.0
set section_gap   2.5
set stack_gap     1.5
set head_length   0.9

# ==============================================================================
# Drawing procedures
# ==============================================================================

# Magic internal units are 5 nm on this kit
proc internal {um} {
    return [expr {int(round($um * 200.0))}]
}

proc microns {value} {
    return [expr {$value / 200.0}]
}

proc box_um {x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
               [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# The kit's via procedures draw on a 0.2 um box and add the metals around it
proc via {level x y} {
    box_um [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    sg13g2::via${level}_draw
}

proc label_um {text layer x y} {
    box_um $x $y $x $y
    label $text c $layer
}

# ------------------------------------------------------------------------------
# Unit cells from the kit's generators
# ------------------------------------------------------------------------------
# Returns the cell, its bounding box and the contact and gate positions in the
# cell's own frame. Contacts alternate drain and source from the west.

proc label_point {name} {
    findlabel $name
    lassign [box values] x y
    return [list [microns $x] [microns $y]]
}

proc make_unit {type width length fingers head} {
    global unit_cells
    set finger [expr {$width / double($fingers)}]

    # Below 0.5 um the kit's source and drain vias break M1.b and M1.d, so
    # those units get their vias here, on Metal1 arms.
    set narrow [expr {$finger < 0.5}]
    set vias [expr {$narrow ? 0 : 100}]

    # Long gates get contacts on a short middle stretch of the poly and no
    # Metal2, so the gate net does not carry a Metal1 and Metal2 strip along
    # the whole channel. Their gate vias are drawn here.
    set long [expr {$fingers == 1 && $length >= 4}]
    set options {}
    if {$long} {
        set cover [expr {int(ceil(200.0 * ($head - 0.05) / $length))}]
        set options [list polycov $cover viagate 0]
    }
    set key "$type $width $length $fingers $options"
    if {[info exists unit_cells($key)]} {
        return $unit_cells($key)
    }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $finger l $length \
                  nf $fingers topc 1 botc 0 viasrc $vias viadrn $vias {*}$options]
    load $cell
    select top cell
    set bbox {}
    foreach value [box values] {lappend bbox [microns $value]}
    if {$fingers == 1} {
        lassign [label_point D] first contact_y
        lassign [label_point S] second
        lassign [label_point G] gate_x gate_y
    } else {
        lassign [label_point D0] first contact_y
        lassign [label_point S1] second
        lassign [label_point G0] gate_x gate_y
    }
    set pitch [expr {$second - $first}]
    set contacts {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend contacts [expr {$first + $k * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [expr {$gate_x + $k * $pitch}]
    }
    if {$narrow} {
        lassign $bbox x1 y1 x2 y2
        set bbox [list [expr {$x1 - 0.6}] $y1 [expr {$x2 + 0.6}] $y2]
    }
    set pad [expr {$long ? $head - 0.05 : $length / 2.0 - 0.11}]
    set unit_cells($key) [list $cell $bbox $contacts $contact_y $gates $gate_y $pad $narrow $long]
    return $unit_cells($key)
}

# native: as generated; mirrored: drains east; turned: gates west;
# turned_east: gates east
proc turn {orient x y} {
    switch $orient {
        native      {return [list $x $y]}
        mirrored    {return [list [expr {-$x}] $y]}
        turned      {return [list [expr {-$y}] $x]}
        turned_east {return [list $y [expr {-$x}]]}
    }
}

array set rotation {native 0 mirrored h turned 270 turned_east 90}

proc turn_box {orient bbox} {
    lassign $bbox x1 y1 x2 y2
    lassign [turn $orient $x1 $y1] a b
    lassign [turn $orient $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] \
                 [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

proc shift_box {box dx} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
}

# ------------------------------------------------------------------------------
# Stack plan in its own frame
# ------------------------------------------------------------------------------
# Lists the placements, terminals, tap rings and Metal1 fills of one stack,
# with the units centred on x = 0 unless a section is aligned to an edge or
# set beside another. A terminal on its section's well net goes to the ring
# beside it, and one on the well net of another section in its row goes
# straight to that ring. Any other reaches a Metal3 track west or east
# through a Metal2 stub, or from a track right over its gate contacts.

proc plan_section {orient section y} {
    global unit_table unit_gap group_gap ring_margin head_length
    lassign $section type well groups options
    set gap [expr {[dict exists $options gap] ? [dict get $options gap] : $unit_gap}]
    set head [expr {[dict exists $options head] ? [dict get $options head] : $head_length}]
    set margin [expr {[dict exists $options margin] ? [dict get $options margin] : $ring_margin}]
    set places {}
    set terminals {}
    set fills {}
    set west 1e9
    set east -1e9
    set bottom $y
    foreach group $groups {
        foreach name $group {
            lassign [dict get $unit_table $name] unit_type width length fingers nets
            lassign $nets even gate odd
            if {$fingers > 1 && $orient ni {turned turned_east}} {
                error "$name has $fingers fingers, which only a turned stack can wire"
            }
            lassign [make_unit $unit_type $width $length $fingers $head] \
                cell bbox contacts contact_y gates gate_y pad narrow long
            if {$long && $orient in {turned turned_east}} {
                error "$name has a long gate, which only a native or mirrored stack can wire"
            }
            lassign [turn_box $orient $bbox] x1 y1 x2 y2
            set dy [expr {$y - $y1}]
            lappend places [list $name $cell $orient 0.0 $dy]
            set west [expr {min($west, $x1)}]
            set east [expr {max($east, $x2)}]
            set k 0
            foreach cx $contacts {
                set net [expr {$k % 2 == 0 ? $even : $odd}]
                switch $orient {
                    native      {set side [expr {$k % 2 == 0 ? "west" : "east"}]}
                    mirrored    {set side [expr {$k % 2 == 0 ? "east" : "west"}]}
                    turned      {set side east}
                    turned_east {set side west}
                }
                if {$narrow} {
                    # via 0.45 um outward of the contact, on a Metal1 arm
                    set out [expr {$k == 0 ? -1 : 1}]
                    set vx [expr {$cx + $out * 0.45}]
                    lassign [turn_box $orient [list $cx [expr {$contact_y - 0.15}] \
                        [expr {$vx + $out * 0.15}] [expr {$contact_y + 0.15}]]] bx1 by1 bx2 by2
                    set arm [list $bx1 [expr {$by1 + $dy}] $bx2 [expr {$by2 + $dy}]]
                    lassign [turn $orient $vx $contact_y] tx ty
                    lappend terminals [list $net $side $tx [expr {$ty + $dy}] arm $arm]
                } else {
                    lassign [turn $orient $cx $contact_y] tx ty
                    lappend terminals [list $net $side $tx [expr {$ty + $dy}] contact {}]
                }
                incr k
            }
            foreach gx $gates {
                lassign [turn $orient $gx $gate_y] tx ty
                switch $orient {
                    turned      {set side west}
                    turned_east {set side east}
                    default     {set side over}
                }
                lappend terminals [list $gate $side $tx [expr {$ty + $dy}] \
                    [expr {$long ? "long_gate" : "gate"}] $pad]
            }

            # Short fingers leave their gate contacts 0.08 um apart (M1.b),
            # so the Metal1 between them is filled.
            if {$fingers > 1 && $length < 0.42} {
                lassign [turn_box $orient [list [lindex $gates 0] [expr {$gate_y - 0.105}] \
                    [lindex $gates end] [expr {$gate_y + 0.105}]]] bx1 by1 bx2 by2
                lappend fills [list metal1 $bx1 [expr {$by1 + $dy}] $bx2 [expr {$by2 + $dy}]]
            }
            set y [expr {$y + ($y2 - $y1) + $gap}]
        }
        set y [expr {$y + $group_gap - $gap}]
    }
    set top [expr {$y - $group_gap}]
    set ring [list [expr {$west - $margin}] [expr {$bottom - $margin}] \
                   [expr {$east + $margin}] [expr {$top + $margin}]]
    return [list $places $terminals $fills $ring $top $west $east]
}

proc plan_stack {orient sections} {
    global ring_margin section_gap
    set planned {}
    set shifts {}
    set rows {}
    set row -1
    set ring_top -1e9
    set west 1e9
    set east -1e9
    foreach section $sections {
        set options [lindex $section 3]
        set section_orient [expr {[dict exists $options orient] ? [dict get $options orient] : $orient}]
        set margin [expr {[dict exists $options margin] ? [dict get $options margin] : $ring_margin}]

        # a section beside the one before shares its row and its ring bottom
        if {[dict exists $options beside]} {
            set y [expr {$row_bottom + $margin}]
        } else {
            incr row
            set y [expr {$row == 0 ? 0.0 : $ring_top + $section_gap + $margin}]
            set row_bottom [expr {$y - $margin}]
        }
        set result [plan_section $section_orient $section $y]
        lassign $result places terminals fills ring top swest seast
        set dx 0.0
        if {[dict exists $options beside]} {
            set dx [expr {[lindex $planned end 3 2] + [lindex $shifts end] \
                          + [dict get $options beside] - [lindex $ring 0]}]
        }
        lappend planned $result
        lappend shifts $dx
        lappend rows $row
        set west [expr {min($west, [lindex $ring 0] + $dx)}]
        set east [expr {max($east, [lindex $ring 2] + $dx)}]
        set ring_top [expr {max($ring_top, [lindex $ring 3])}]
    }

    # sections aligned to an edge of the stack move along x
    set moved {}
    foreach section $sections result $planned dx $shifts {
        if {[dict exists [lindex $section 3] align]} {
            set dx [expr {$east - [lindex $result 3 2]}]
        }
        lappend moved $dx
    }
    set shifts $moved

    # well rings of each row, for contacts that go straight to a neighbour
    set row_rings {}
    foreach section $sections result $planned dx $shifts row $rows {
        lassign $section type well
        dict lappend row_rings $row [list $well [shift_box [lindex $result 3] $dx]]
    }

    set places {}
    set terminals {}
    set fills {}
    set rings {}
    foreach section $sections result $planned dx $shifts row $rows {
        lassign $section type well groups options
        lassign $result splaces sterminals sfills ring top swest seast
        set ring [shift_box $ring $dx]
        lassign $ring rx1 ry1 rx2 ry2
        foreach place $splaces {
            lassign $place name cell unit_orient ux uy
            lappend places [list $name $cell $unit_orient [expr {$ux + $dx}] $uy]
        }
        foreach fill $sfills {
            lassign $fill layer fx1 fy1 fx2 fy2
            lappend fills [list $layer [expr {$fx1 + $dx}] $fy1 [expr {$fx2 + $dx}] $fy2]
        }
        foreach terminal $sterminals {
            lassign $terminal net side x y kind extra
            set x [expr {$x + $dx}]
            if {$kind eq "arm"} {
                set extra [shift_box $extra $dx]
            }
            set neighbour {}
            foreach entry [dict get $row_rings $row] {
                lassign $entry other box
                if {$other eq $net && $other ne $well} {
                    set neighbour $box
                }
            }
            if {$net eq $well && $side in {west east}} {
                set rx [expr {$side eq "west" ? $rx1 : $rx2}]
                lappend terminals [list $net ring $x $y $kind [list $extra $rx]]
            } elseif {$neighbour ne {} && $side in {west east}} {
                lassign $neighbour nx1 ny1 nx2 ny2
                set rx [expr {$x < $nx1 ? $nx1 : $nx2}]
                lappend terminals [list $net ring $x $y $kind [list $extra $rx]]
            } else {
                lappend terminals [list $net $side $x $y $kind $extra $dx $ring $well]
            }
        }
        set section_orient [expr {[dict exists $options orient] ? [dict get $options orient] : $orient}]
        set ring_side [expr {$section_orient eq "mirrored" ? "west" : "east"}]
        if {[dict exists $options ring]} {
            set ring_side [dict get $options ring]
        }
        set join {}
        if {[dict exists $options join]} {
            set join [dict get $options join]
        } elseif {$ring_side eq "west"} {
            lappend terminals [list $well west $rx1 $ry1 ring {} 0.0 $ring $well]
        } elseif {$ring_side eq "east"} {
            lappend terminals [list $well east $rx2 $ry1 ring {} 0.0 $ring $well]
        }
        lappend rings [list $type $well $ring $join]
    }
    return [list $places $terminals $rings $fills]
}

proc slot_of {slots net} {
    set n 0
    foreach entry $slots {
        if {$net in [split $entry /]} {
            return $n
        }
        incr n
    }
    return -1
}

# Assigns one Metal3 track to each net on each side of a stack
proc plan_tracks {stack terminals rings} {
    global track_pitch track_order
    set west 1e9
    set east -1e9
    foreach ring $rings {
        lassign [lindex $ring 2] x1 y1 x2 y2
        set west [expr {min($west, $x1)}]
        set east [expr {max($east, $x2)}]
    }
    set slots(west) {}
    set slots(east) {}
    set over_slots {}
    foreach {name side order} $track_order {
        if {$name eq $stack} {
            set slots($side) $order
        }
    }
    set tracks {}
    foreach terminal $terminals {
        lassign $terminal net side x y kind pad dx
        if {$side eq "ring" || [dict exists $tracks "$side $net"]} {
            continue
        }
        switch $side {
            west - east {
                set n [slot_of $slots($side) $net]
                if {$n < 0} {
                    set n [llength $slots($side)]
                    lappend slots($side) $net
                }
                if {$side eq "west"} {
                    set tx [expr {$west - 0.8 - $n * $track_pitch}]
                } else {
                    set tx [expr {$east + 0.8 + $n * $track_pitch}]
                }
            }
            over {
                # sections moved to an edge count their own gate slots
                if {![dict exists $over_slots $dx]} {
                    dict set over_slots $dx [expr {$dx == 0.0 && [info exists slots(over)] ? $slots(over) : {}}]
                }
                set list [dict get $over_slots $dx]
                set n [lsearch -exact $list $net]
                if {$n < 0} {
                    set n [llength $list]
                    dict lappend over_slots $dx $net
                }
                set step [expr {($n + 1) / 2}]
                set sign [expr {$n % 2 == 0 ? 1 : -1}]
                set tx [expr {$dx + $sign * $step * $track_pitch}]
            }
        }
        dict set tracks "$side $net" $tx
    }
    foreach terminal $terminals {
        lassign $terminal net side x y kind pad dx
        if {$side eq "over"} {
            set tx [dict get $tracks "over $net"]
            if {abs($tx - $dx) > $pad - 0.2} {
                error "gate track of $net at $tx um misses a contact row of half-length $pad um"
            }
        }
    }
    return $tracks
}

# ==============================================================================
# Placement
# ==============================================================================

units internal

set unit_table {}
foreach {name type width length fingers nets} $units {
    dict set unit_table $name [list $type $width $length $fingers $nets]
}

set plans {}
set offset 0.0
foreach {stack at orient sections} $stacks {
    lassign [plan_stack $orient $sections] places terminals rings fills
    set tracks [plan_tracks $stack $terminals $rings]
    set west 1e9
    set east -1e9
    set bottom 1e9
    foreach ring $rings {
        lassign [lindex $ring 2] x1 y1 x2 y2
        set west [expr {min($west, $x1)}]
        set east [expr {max($east, $x2)}]
        set bottom [expr {min($bottom, $y1)}]
    }
    dict for {key tx} $tracks {
        set west [expr {min($west, $tx - 0.5)}]
        set east [expr {max($east, $tx + 0.5)}]
    }
    if {[llength $at] == 3} {
        # one of its tracks continues a track of another stack
        lassign $at other net place_y
        lassign [dict get $plans $other] ox0 oy0 oorient oplaces oterminals orings otracks
        set target {}
        set own {}
        dict for {key tx} $otracks {
            if {[lindex $key 1] eq $net} {set target [expr {$ox0 + $tx}]}
        }
        dict for {key tx} $tracks {
            if {[lindex $key 1] eq $net} {set own $tx}
        }
        set x0 [expr {$target - $own}]
    } else {
        lassign $at place_x place_y
        if {$place_x eq "next"} {
            set x0 [expr {$offset - $west}]
        } else {
            set x0 [expr {$place_x - $west}]
        }
    }
    set y0 [expr {$place_y - $bottom}]
    dict set plans $stack [list $x0 $y0 $orient $places $terminals $rings $tracks $fills]
    set offset [expr {$x0 + $east + $stack_gap}]
}

# taps of every net: tracks and capacitor plates. Gate tracks on a section's
# own well net end on its ring and take no tap.
set taps {}
set ring_tracks {}
dict for {stack plan} $plans {
    lassign $plan x0 y0 orient places terminals rings tracks
    foreach terminal $terminals {
        lassign $terminal net side x y kind extra dx ring well
        if {$side eq "over" && $net eq $well} {
            dict set ring_tracks "$stack over $net" 1
        }
    }
    dict for {key tx} $tracks {
        lassign $key side net
        if {![dict exists $ring_tracks "$stack $key"]} {
            dict lappend taps $net track
        }
    }
}
foreach {name w l top bottom cx cy bottom_side top_side} $capacitors {
    dict lappend taps $top plate
    dict lappend taps $bottom plate
}

# spines: a strap, or a bus in the band
set spines {}
set order $band_order
dict for {net list} $taps {
    if {[lsearch $order $net] < 0} {
        lappend order $net
    }
}
set band_y 0.6
foreach net $order {
    if {[dict exists $straps $net]} {
        dict set spines $net [dict get $straps $net]
    } elseif {[dict exists $taps $net] && [llength [dict get $taps $net]] > 1} {
        dict set spines $net $band_y
        set band_y [expr {$band_y + $track_pitch}]
    }
}

# ==============================================================================
# Drawing
# ==============================================================================

load islet_core
select top cell
box values 0 0 0 0

# spine ends grow with every tap
set spine_west {}
set spine_east {}
proc extend_spine {net x} {
    global spine_west spine_east
    if {![dict exists $spine_west $net] || $x < [dict get $spine_west $net]} {
        dict set spine_west $net $x
    }
    if {![dict exists $spine_east $net] || $x > [dict get $spine_east $net]} {
        dict set spine_east $net $x
    }
}

set track_spans {}
set drawn {}
dict for {stack plan} $plans {
    lassign $plan x0 y0 orient places terminals rings tracks fills

    # units, named after their schematic device and a count
    foreach place $places {
        lassign $place name cell unit_orient ux uy
        box values 0 0 0 0
        getcell $cell $rotation($unit_orient) child 0 0 parent \
            [internal [expr {$x0 + $ux}]] [internal [expr {$y0 + $uy}]]
        dict incr drawn $name
        identify ${name}_[dict get $drawn $name]
    }

    foreach fill $fills {
        lassign $fill layer fx1 fy1 fx2 fy2
        rect $layer [expr {$x0 + $fx1}] [expr {$y0 + $fy1}] [expr {$x0 + $fx2}] [expr {$y0 + $fy2}]
    }

    # tap rings; a joined ring takes its net from a ring of another stack
    # through a Metal1 link across the gap
    foreach ring $rings {
        lassign $ring type well box join
        lassign $box x1 y1 x2 y2
        set x1 [expr {$x0 + $x1}]
        set x2 [expr {$x0 + $x2}]
        set y1 [expr {$y0 + $y1}]
        set y2 [expr {$y0 + $y2}]
        box_um $x1 $y1 $x2 $y2
        if {$type eq "nmos"} {
            sg13g2::subconn_guard_draw
        } else {
            sg13g2::nwell_draw
        }
        units internal
        if {$join ne ""} {
            # the nearest ring of the same kind
            lassign [dict get $plans $join] jx0 jy0 jorient jplaces jterminals jrings
            set best 1e9
            foreach jring $jrings {
                lassign $jring jtype jwell jbox
                if {$jtype ne $type || $jwell ne $well} {
                    continue
                }
                lassign $jbox bx1 by1 bx2 by2
                set bx1 [expr {$jx0 + $bx1}]
                set bx2 [expr {$jx0 + $bx2}]
                set by1 [expr {$jy0 + $by1}]
                set by2 [expr {$jy0 + $by2}]
                set distance [expr {max(0, max($bx1 - $x2, $x1 - $bx2)) + max(0, max($by1 - $y2, $y1 - $by2))}]
                if {$distance < $best} {
                    set best $distance
                    lassign [list $bx1 $by1 $bx2 $by2] jx1 jy1 jx2 jy2
                }
            }
            if {$x1 < $jx2 && $jx1 < $x2} {
                set lx [expr {max($x1, $jx1) + 0.5}]
                rect metal1 [expr {$lx - 0.15}] [expr {min($y2, $jy2)}] [expr {$lx + 0.15}] [expr {max($y1, $jy1)}]
            } else {
                set ly [expr {max($y1, $jy1) + 0.5}]
                rect metal1 [expr {min($x2, $jx2)}] [expr {$ly - 0.15}] [expr {max($x1, $jx1)}] [expr {$ly + 0.15}]
            }
        }
    }

    # terminals to rings and tracks
    foreach terminal $terminals {
        lassign $terminal net side x y kind extra dx ring well
        set x [expr {$x0 + $x}]
        set y [expr {$y0 + $y}]
        if {$kind eq "arm"} {
            set arm [expr {$side eq "ring" ? [lindex $extra 0] : $extra}]
            lassign $arm ax1 ay1 ax2 ay2
            rect metal1 [expr {$x0 + $ax1}] [expr {$y0 + $ay1}] [expr {$x0 + $ax2}] [expr {$y0 + $ay2}]
            via 1 $x $y
        }
        if {$side eq "ring"} {
            set rx [expr {$x0 + [lindex $extra 1]}]
            set reach [expr {$rx > $x ? 0.145 : -0.145}]
            rect metal2 $x [expr {$y - 0.1}] [expr {$rx + $reach}] [expr {$y + 0.1}]
            rect metal1 [expr {$rx - 0.15}] [expr {$y - 0.15}] [expr {$rx + 0.15}] [expr {$y + 0.15}]
            via 1 $rx $y
            continue
        }
        set tx [expr {$x0 + [dict get $tracks "$side $net"]}]
        set key "$stack $side $net"
        if {$side eq "over"} {
            if {$kind eq "long_gate"} {
                via 1 $tx $y
                rect metal2 [expr {$tx - 0.2}] [expr {$y - 0.2}] [expr {$tx + 0.2}] [expr {$y + 0.2}]
            }
            via 2 $tx $y
            if {$net eq $well} {
                # ends on the ring's south side
                set ry [expr {$y0 + [lindex $ring 1]}]
                rect metal1 [expr {$tx - 0.15}] [expr {$ry - 0.15}] [expr {$tx + 0.15}] [expr {$ry + 0.15}]
                via 1 $tx $ry
                rect metal2 [expr {$tx - 0.2}] [expr {$ry - 0.2}] [expr {$tx + 0.2}] [expr {$ry + 0.2}]
                via 2 $tx $ry
                dict lappend track_spans $key [list $tx $ry]
            }
        } else {
            if {$kind eq "ring"} {
                rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
                via 1 $x $y
            }
            set reach [expr {$tx > $x ? 0.145 : -0.145}]
            rect metal2 $x [expr {$y - 0.1}] [expr {$tx + $reach}] [expr {$y + 0.1}]
            via 2 $tx $y
        }
        dict lappend track_spans $key [list $tx $y]
    }
}

# tracks, to their spines
set segments {}
dict for {key points} $track_spans {
    lassign $key stack side net
    set tx [lindex $points 0 0]
    set low 1e9
    set high -1e9
    foreach point $points {
        set low [expr {min($low, [lindex $point 1])}]
        set high [expr {max($high, [lindex $point 1])}]
    }
    set on_ring [dict exists $ring_tracks $key]
    set labelled [expr {!$on_ring && ![dict exists $spines $net] && [lsearch $ports $net] >= 0}]
    if {!$on_ring && [dict exists $spines $net]} {
        set sy [dict get $spines $net]
        set low [expr {min($low, $sy)}]
        set high [expr {max($high, $sy)}]
        via 3 $tx $sy
        extend_spine $net $tx
    } elseif {$labelled} {
        if {[lsearch $north_labels $net] >= 0} {
            set high [expr {$high + 0.6}]
        } else {
            set low [expr {$low - 0.6}]
        }
    }
    set high [expr {max($high, $low + 0.5)}]
    lappend segments [list $net $tx $low $high]
    rect metal3 [expr {$tx - 0.145}] [expr {$low - 0.145}] [expr {$tx + 0.145}] [expr {$high + 0.145}]
    if {$labelled} {
        if {[lsearch $north_labels $net] >= 0} {
            label_um $net metal3 $tx [expr {$high + 0.1}]
        } else {
            label_um $net metal3 $tx [expr {$low - 0.1}]
        }
    }
}

# Tracks of different nets must not meet
foreach a $segments {
    lassign $a net tx low high
    foreach b $segments {
        lassign $b other ox olow ohigh
        if {$net ne $other && abs($tx - $ox) < 0.5 && $low < $ohigh + 0.5 && $olow < $high + 0.5} {
            error [format "tracks of %s and %s meet near x = %.2f um" $net $other $tx]
        }
    }
}

# capacitors, with their plates brought to the spines
foreach {name w l top bottom cx cy bottom_side top_side} $capacitors {
    if {[regexp {^([a-z]+)([+-][0-9.]+)$} $cx -> stack offset]} {
        set cx [expr {[lindex [dict get $plans $stack] 0] + $offset}]
    }
    if {[regexp {^([a-z]+)([+-][0-9.]+)$} $cy -> stack offset]} {
        lassign [dict get $plans $stack] x0 y0 orient places terminals rings
        lassign [lindex $rings 0 2] x1 y1 x2 y2
        set cy [expr {$y0 + ($y1 + $y2) / 2.0 + $offset}]
    }
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    load islet_core
    set half_w [expr {$w / 2.0 + 0.6}]
    set half_l [expr {$l / 2.0 + 0.6}]
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent [internal $cx] [internal $cy]
    identify $name

    # bottom plate: Metal5 tab from a side edge
    set sign [expr {$bottom_side eq "west" ? -1 : 1}]
    set bx [expr {$cx + $sign * ($half_w - 0.3)}]
    set by [dict get $spines $bottom]
    set edge [expr {$by < $cy ? $cy - $half_l + 0.1 : $cy + $half_l - 0.1}]
    rect metal5 [expr {$bx - 0.3}] $by [expr {$bx + 0.3}] $edge
    via 4 $bx $by
    extend_spine $bottom $bx

    # top plate: TopMetal1 out of a side edge, then to a TopVia1 beside the
    # spine; kept clear of the bottom plate, whose fringe to it would add to
    # the capacitor. A spine level with the centre takes the lead straight.
    set sign [expr {$top_side eq "west" ? -1 : 1}]
    set tx [expr {$cx + $sign * ($half_w + 1.2 + 0.82)}]
    set ty [dict get $spines $top]
    if {abs($ty - $cy) < 0.01} {
        rect metal6 $cx [expr {$cy - 0.82}] [expr {$tx + $sign * 0.82}] [expr {$cy + 0.82}]
        box_um [expr {$tx - 0.31}] [expr {$cy - 0.31}] [expr {$tx + 0.31}] [expr {$cy + 0.31}]
        sg13g2::via5_draw
        set tx [expr {$tx + $sign * 0.8}]
        rect metal5 [expr {$tx - $sign * 1.11}] [expr {$cy - 0.31}] [expr {$tx + $sign * 0.2}] [expr {$cy + 0.31}]
        via 4 $tx $ty
    } else {
        set up [expr {$ty < $cy ? 1 : -1}]
        set landing [expr {$ty + $up * 1.0}]
        rect metal6 $cx [expr {$cy - 0.82}] [expr {$tx + $sign * 0.82}] [expr {$cy + 0.82}]
        rect metal6 [expr {$tx - 0.82}] [expr {$landing - $up * 0.63}] [expr {$tx + 0.82}] $cy
        box_um [expr {$tx - 0.31}] [expr {$landing - 0.31}] [expr {$tx + 0.31}] [expr {$landing + 0.31}]
        sg13g2::via5_draw
        rect metal5 [expr {$tx - 0.31}] [expr {$ty - $up * 0.2}] [expr {$tx + 0.31}] [expr {$landing + $up * 0.31}]
        via 4 $tx $ty
    }
    extend_spine $top $tx
}

# spines, with the port labels on their west ends
dict for {net sy} $spines {
    if {![dict exists $spine_west $net]} {
        continue
    }
    set x1 [dict get $spine_west $net]
    set x2 [dict get $spine_east $net]
    rect metal4 [expr {$x1 - 0.3}] [expr {$sy - 0.145}] [expr {$x2 + 0.3}] [expr {$sy + 0.145}]
    if {[lsearch $ports $net] >= 0} {
        label_um $net metal4 [expr {$x1 - 0.2}] $sy
    }
}

# ==============================================================================
# Output
# ==============================================================================

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "islet_core: %.2f x %.2f um" [microns [expr {$x2 - $x1}]] [microns [expr {$y2 - $y1}]]]

file mkdir build/layout
cd build/layout
save islet_core
gds write islet_core.gds
quit -noprompt
