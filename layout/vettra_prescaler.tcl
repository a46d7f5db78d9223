# Vettra prescaler layout

# track pitch and well gap
set pitch 0.9
set gap 1.2

set devices 0
array set cells {}
array set centre {}
array set index {}
array set extent {}
array set origin {}
array set heading {}
set links {}
set straps {}
set row_state {}

proc say {text} {
    puts stderr "vettra_prescaler: $text"
}

# grid and painting
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [grid $left]um [grid $bottom]um [grid $right]um [grid $top]um
    paint $layer
}

proc square {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# via stacks
proc contact_li {x y} {
    square metal1 $x $y 0.16 0.16
    square mcon $x $y 0.085 0.085
}

proc via_m1 {x y} {
    square metal1 $x $y 0.13 0.16
    square metal2 $x $y 0.13 0.16
    square via1 $x $y 0.13 0.13
}

proc via_m2 {x y} {
    square metal2 $x $y 0.14 0.185
    square metal3 $x $y 0.2 0.2
    square via2 $x $y 0.14 0.14
}

proc via_m3 {x y} {
    square metal3 $x $y 0.25 0.2
    square metal4 $x $y 0.2 0.2
    square via3 $x $y 0.16 0.16
}

# Tracks are horizontal metal3 in named fields. Gate straps run on metal2 into
# the channel between the two latch rows, source and drain straps into a field
# that lies over the row's own devices, and metal4 links join the fields.
proc field {name start direction} {
    global origin heading
    set origin($name) $start
    set heading($name) $direction
}

proc track_y {field number} {
    global origin heading pitch
    return [expr {$origin($field) + $heading($field) * $number * $pitch}]
}

proc track {net field number} {
    global index
    set index($field,$net) $number
}

proc reach {field number net x} {
    global extent
    set key "$field $number $net"
    if {[info exists extent($key)]} {
        lassign $extent($key) low high
        set extent($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set extent($key) [list $x $x]
    }
}

proc number_of {field net} {
    global index
    if {![info exists index($field,$net)]} {
        error "net $net has no track in field $field"
    }
    return $index($field,$net)
}

# straps from a terminal to its track
proc strap {net field x y} {
    global straps
    set number [number_of $field $net]
    set level [track_y $field $number]
    via_m1 $x $y
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $level
    via_m2 $x $level
    reach $field $number $net $x
    lappend straps [list $net $x [expr {min($y, $level)}] [expr {max($y, $level)}]]
}

proc body {net x y} {
    global row_state
    contact_li $x $y
    strap $net [dict get $row_state drain] $x $y
}

# rows
# A row with direction -1 is mirrored about its base, so its devices hang
# below the base and their gate contacts face up into the channel.
proc row {left base direction gate_field drain_field} {
    global row_state
    set row_state [dict create cursor $left base $base direction $direction \
                 gate $gate_field drain $drain_field kind "" first 1]
}

proc at {height} {
    global row_state
    return [expr {[dict get $row_state base] + [dict get $row_state direction] * $height}]
}

proc space {} {
    global row_state
    dict set row_state kind ""
}

# device cells
proc generated {model args} {
    global cells
    set key "$model $args"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
        load vettra_prescaler
    }
    return $cells($key)
}

# Fill the well over a PMOS group, since rings of unequal height leave
# notches narrower than the well spacing rule.
proc fill_well {} {
    global well
    lassign $well low high top
    rect nwell $low [at -0.18] $high [at $top]
    unset well
}

# Devices of one kind abut on a shared ring side. Rings are generated without
# contacts on their right side (grc 0), because a side shared by two rings of
# unequal height would otherwise get two misaligned rows of contacts.
proc place {name cell kind ring_x ring_y margin} {
    global row_state gap centre devices
    set cursor [dict get $row_state cursor]
    if {[dict get $row_state first]} {
        set x [expr {$cursor + $ring_x + $margin}]
    } elseif {[dict get $row_state kind] eq $kind} {
        set x [expr {$cursor + $ring_x - 0.17}]
    } else {
        set x [expr {$cursor + $gap + $ring_x}]
    }
    set x [grid $x]
    set y [grid [at $ring_y]]
    box values ${x}um ${y}um ${x}um ${y}um
    if {[dict get $row_state direction] < 0} {
        getcell $cell v child 0 0
    } else {
        getcell $cell child 0 0
    }
    identify $name
    set centre($name) $x
    dict set row_state cursor [expr {$x + $ring_x}]
    dict set row_state kind $kind
    dict set row_state first 0
    incr devices
    return $x
}

# Drain strap on the left, source on the right, gate contact on the channel side.
proc mos {name model w l drain gate source} {
    global row_state
    set pmos [string match pfet* $model]
    set ring_x [expr {$l / 2.0 + 0.8}]
    set ring_y [expr {$w / 2.0 + ($pmos ? 0.74 : 0.715)}]
    set cell [generated $model w $w l $l nf 1 topc 0 botc 1 guard 1 grc 0]
    set x [place $name $cell [expr {$pmos ? "p" : "n"}] $ring_x $ring_y [expr {$pmos ? 0.18 : 0.125}]]

    # widen the group's well
    if {$pmos} {
        global well
        set left [expr {$x - $ring_x - 0.18}]
        set right [expr {$x + $ring_x + 0.18}]
        set top [expr {2 * $ring_y + 0.18}]
        if {[info exists well]} {
            lassign $well low high highest
            set well [list [expr {min($low, $left)}] $right [expr {max($highest, $top)}]]
        } else {
            set well [list $left $right $top]
        }
    }

    # find terminals
    set offset [expr {$pmos ? 0.18 : 0.155}]
    set diffusion_top [expr {$ring_y + $w / 2.0 + $offset}]
    set diffusion_bottom [expr {$ring_y - $w / 2.0 + $offset}]
    set pad_top [expr {$diffusion_bottom - ($pmos ? 0.205 : 0.16)}]
    set side [expr {$l / 2.0 + 0.145}]

    # strap terminals
    set drains [dict get $row_state drain]
    strap $drain $drains [expr {$x - $side}] [at [expr {$diffusion_top - 0.16}]]
    strap $source $drains [expr {$x + $side}] [at [expr {$diffusion_top - 0.16}]]
    rect metal1 [expr {$x - 0.16}] [at [expr {$pad_top - 0.32}]] [expr {$x + 0.16}] [at $pad_top]
    strap $gate [dict get $row_state gate] $x [at [expr {$pad_top - 0.16}]]
    body [expr {$pmos ? "vdd" : "vss"}] [expr {$x - $ring_x + 0.085}] [at [expr {2 * $ring_y - 0.085}]]
}

# The first terminal is the far end of the poly bar, the second the end next
# to the channel.
proc resistor {name far near} {
    global row_state
    set cell [generated res_high_po_0p35 l 4 guard 1 grc 0]
    set x [place $name $cell n 0.825 4.73 0.125]
    strap $far [dict get $row_state drain] $x [at [expr {4.73 + 3.89}]]
    strap $near [dict get $row_state gate] $x [at [expr {4.73 - 3.89}]]
    body vss [expr {$x - 0.74}] [at [expr {2 * 4.73 - 0.085}]]
}

# metal4 link between the tracks of one net, each given as a field or as
# field:number
proc link {net x fields} {
    global links
    set low 1e9
    set high -1e9
    foreach entry $fields {
        lassign [split $entry :] field number
        if {$number eq ""} {
            set number [number_of $field $net]
        }
        set level [track_y $field $number]
        via_m3 $x $level
        reach $field $number $net $x
        set low [expr {min($low, $level)}]
        set high [expr {max($high, $level)}]
    }
    rect metal4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    lappend links [list $net $x $low $high]
}

# CML latch, outputs pulled up by the two resistors
proc latch {tag out_p out_n clock_sample clock_hold n_side p_side} {
    global row_state centre
    set drains [dict get $row_state drain]
    set tail s$tag
    set sample t$tag
    set hold h$tag
    track $out_p $drains 0
    track $out_n $drains 0
    track $sample $drains 1
    track $hold $drains 2
    track $tail $drains 3

    # negative half
    resistor XR${tag}b vdd $out_n
    foreach device $n_side {
        mos {*}$device
    }
    mos XH${tag}a nfet_01v8 2 0.15 $out_n $out_p $hold

    # clock pair and tail
    mos XC${tag}a nfet_01v8 3 0.15 $sample $clock_sample $tail
    mos XT$tag nfet_01v8 5 0.5 $tail tb vss
    mos XC${tag}b nfet_01v8 3 0.15 $hold $clock_hold $tail

    # positive half and reset
    mos XH${tag}b nfet_01v8 2 0.15 $out_p $out_n $hold
    foreach device $p_side {
        mos {*}$device
    }
    resistor XR${tag}a vdd $out_p
    mos XZ$tag nfet_01v8 2 0.15 $out_p rst $tail

    # join output tracks
    link $out_n $centre(XH${tag}a) [list $drains channel]
    link $out_p $centre(XH${tag}b) [list $drains channel]
}

# start the cell
# Remove the old GDS first, so that a script error cannot leave it in place.
file delete vettra_prescaler.gds
box 0 0 0 0
cellname rename (UNNAMED) vettra_prescaler
load vettra_prescaler

# lay out the fields
# Latch rows A and B face each other across a fifteen-track channel, and the
# logic NMOS row faces the logic PMOS row above row A in the same way. Row A's
# resistor straps reach 9.6 um, so the lowest logic drain track sits at 10 um.
set channel_tracks 15
set logic_tracks 6
set base_a 0.0
set base_b [expr {-0.8 - ($channel_tracks - 1) * $pitch}]
set base_n [expr {10.0 + 3.0 + 3 * $pitch}]
set base_p [expr {$base_n + 0.8 + ($logic_tracks - 1) * $pitch}]
field channel -0.4 -1
field drain_a 3.0 1
field drain_b [expr {$base_b - 3.0}] -1
field logic [expr {$base_n + 0.4}] 1
field drain_n [expr {$base_n - 3.0}] -1
field drain_p [expr {$base_p + 3.0}] 1

# assign channel tracks
foreach {net number} {m1p 0 m1n 1 q1p 2 q3p 2 q1n 3 q3n 3 sel5 4 sel6 4 rst 5
                      ckv_p 7 ckv_n 8 tb 10 q2n 11 q2p 12 m2n 13 m3n 13 m2p 14 m3p 14
                      kc 0 ko 1 c3b 4 enb 5 bp 13 en 11 nbias 12} {
    track $net channel $number
}

# assign supply tracks
foreach name {drain_a drain_b} {
    track vss $name 5
    track vdd $name 6
}
track vss drain_n 3
track vdd drain_p 5

# assign bias tracks
foreach {net number} {bs 0 bp 1 tb 2 enb 3} {
    track $net drain_b $number
}

# assign converter tracks in row A
track sk drain_a 0
foreach net {ka kb kc ko c3b c3} {
    track $net drain_a 1
}

# assign logic tracks
foreach {net number} {sel5 0 fq 0 fa 0 ka 0 mc 1 fc 1 fb 1 kb 1 c2 2 ko 2
                      rst 3 c3b 4 c3 5} {
    track $net logic $number
}
foreach {net number} {sel6 0 sx 0 ckp 0 fq 0 fb 0 sel5 1 c2 1 fa2 1 fc 2 fa 2} {
    track $net drain_n $number
}
foreach {net number} {sel6 0 ckp 0 fq 0 fa2 0 sel5 1 fn 1 fa 1 c2 2 fc 3 fb 4
                      ka 0 kb 0 kc 0 ko 0 c3b 0 c3 0} {
    track $net drain_p $number
}

# place row A
say "row A: latches s1, m1, s3 and converter NMOS"
row 0.0 $base_a 1 channel drain_a
track xm1 drain_a 4
track ym1 drain_a 4
latch s1 q1p q1n ckv_p ckv_n {
    {XDs1a nfet_01v8 2 0.15 q1n m1p ts1}
} {
    {XDs1b nfet_01v8 2 0.15 q1p m1n ts1}
}
latch m1 m1p m1n ckv_n ckv_p {
    {XDm1e nfet_01v8 4 0.15 ym1 q2n tm1}
    {XDm1f nfet_01v8_lvt 4 0.15 ym1 sel6 tm1}
    {XDm1d nfet_01v8 4 0.15 m1n q3n ym1}
} {
    {XDm1a nfet_01v8 2 0.15 m1p q3p tm1}
    {XDm1b nfet_01v8 2 0.15 m1p q2p xm1}
    {XDm1c nfet_01v8_lvt 2 0.15 xm1 sel5 tm1}
}
latch s3 q3p q3n ckv_p ckv_n {
    {XDs3a nfet_01v8 2 0.15 q3n m3p ts3}
} {
    {XDs3b nfet_01v8 2 0.15 q3p m3n ts3}
}

space
mos XK2 nfet_01v8 2 0.15 ka q3p sk
mos XK3 nfet_01v8 2 0.15 kb q3n sk
mos XK8 nfet_01v8 1 0.15 kc kc vss
mos XK9 nfet_01v8 2 0.15 ko kc vss
mos XK10 nfet_01v8 0.42 0.15 ko enb vss
mos XK11 nfet_01v8 1 0.15 c3b ko vss
mos XK13 nfet_01v8 1 0.15 c3 c3b vss
mos XK1 nfet_01v8 7.5 0.5 sk tb vss
set right_a [dict get $row_state cursor]

# place row B
# Offset row B by half a device, so that gate straps from the two rows never
# meet in the channel.
say "row B: latches m2, s2, m3 and bias"
row 0.79 $base_b -1 channel drain_b
latch m2 m2p m2n ckv_n ckv_p {
    {XDm2a nfet_01v8 2 0.15 m2n q1p tm2}
} {
    {XDm2b nfet_01v8 2 0.15 m2p q1n tm2}
}
latch s2 q2p q2n ckv_p ckv_n {
    {XDs2a nfet_01v8 2 0.15 q2n m2p ts2}
} {
    {XDs2b nfet_01v8 2 0.15 q2p m2n ts2}
}
latch m3 m3p m3n ckv_n ckv_p {
    {XDm3a nfet_01v8 2 0.15 m3n q2p tm3}
} {
    {XDm3b nfet_01v8 2 0.15 m3p q2n tm3}
}

space
mos XMB1 nfet_01v8 4 2 bs nbias vss
mos XMB2 nfet_01v8 1 0.15 bp en bs
mos XMB2d nfet_01v8 1 0.15 vdd enb bs
mos XMB5 nfet_01v8 1 0.5 tb tb vss
mos XMB7 nfet_01v8 0.42 0.15 tb enb vss
mos XMB8 nfet_01v8 0.42 0.15 enb en vss
mos XMB3 pfet_01v8 2 0.5 bp bp vdd
mos XMB4 pfet_01v8 2 0.5 tb bp vdd
mos XMB6 pfet_01v8 0.42 0.15 bp en vdd
mos XMB9 pfet_01v8 0.84 0.15 enb en vdd
fill_well
set right_b [dict get $row_state cursor]

# place the logic NMOS
# The logic rows follow the divider's loop (c2, fa, fb, fc, fq) so that each
# of its nets stays within a few devices. XS1a sits right above XDm1c.
say "logic rows: modulus select, output, divider and converter PMOS"
set left_logic [expr {$centre(XDm1c) - 1.58 - 0.875 - 0.125}]
row $left_logic $base_n -1 logic drain_n
mos XS2n nfet_01v8 0.84 0.15 sel6 sel5 vss
mos XS1a nfet_01v8 0.84 0.15 sel5 mc sx
mos XS1b nfet_01v8 0.84 0.15 sx c2 vss
mos XO1n nfet_01v8 2 0.15 ckp c2 vss
mos XI3n nfet_01v8 1.5 0.15 c2 fq vss
mos XN1a nfet_01v8 0.84 0.15 fq fc vss
mos XN1b nfet_01v8 0.84 0.15 fq rst vss
mos XG4n nfet_01v8 0.84 0.15 c2 c3b fc
mos XG3n nfet_01v8 0.84 0.15 fb c3 fc
mos XG1n nfet_01v8 0.84 0.15 c2 c3b fa
mos XI1n nfet_01v8 0.84 0.15 fb fa vss
mos XG2n nfet_01v8 0.84 0.15 fa2 c3 fa
mos XI2n nfet_01v8 0.84 0.15 fa2 fb vss

# place the logic PMOS
# Offset the PMOS by half a device, as row B is offset from row A.
row [expr {$left_logic + 0.79 - 0.055}] $base_p 1 logic drain_p
mos XS2p pfet_01v8 1.68 0.15 sel6 sel5 vdd
mos XS1c pfet_01v8 0.84 0.15 sel5 mc vdd
mos XS1d pfet_01v8 0.84 0.15 sel5 c2 vdd
mos XO1p pfet_01v8 4 0.15 ckp c2 vdd
mos XI3p pfet_01v8 3 0.15 c2 fq vdd
mos XN1c pfet_01v8 3.36 0.15 fq fc fn
mos XN1d pfet_01v8 3.36 0.15 fn rst vdd
mos XG4p pfet_01v8 0.84 0.15 c2 c3 fc
mos XG3p pfet_01v8 0.84 0.15 fb c3b fc
mos XG1p pfet_01v8 0.84 0.15 c2 c3 fa
mos XI1p pfet_01v8 1.68 0.15 fb fa vdd
mos XG2p pfet_01v8 0.84 0.15 fa2 c3b fa
mos XI2p pfet_01v8 1.68 0.15 fa2 fb vdd
fill_well

# place the converter PMOS
# Each PMOS sits right above its NMOS in row A, which leaves a gap for XK10.
row [expr {$centre(XK2) - 0.875 - 0.18}] $base_p 1 logic drain_p
mos XK4 pfet_01v8 2 0.15 ka ka vdd
mos XK5 pfet_01v8 2 0.15 kb kb vdd
mos XK7 pfet_01v8 2 0.15 kc kb vdd
mos XK6 pfet_01v8 4 0.15 ko ka vdd
row [expr {$centre(XK11) - 0.875 - 0.18}] $base_p 1 logic drain_p
mos XK12 pfet_01v8 2 0.15 c3b ko vdd
mos XK14 pfet_01v8 2 0.15 c3 c3b vdd
fill_well
set right_logic [dict get $row_state cursor]
say "$devices devices placed"

# join bias tracks
link tb $centre(XMB5) {channel drain_b}
link bp $centre(XMB3) {channel drain_b}
link enb $centre(XMB2d) {channel drain_b}

# join converter tracks
foreach {net name} {ka XK2 kb XK3 kc XK8 ko XK9 c3b XK11 c3 XK13} {
    set fields {drain_a drain_p}
    foreach extra {channel logic} {
        if {[info exists index($extra,$net)]} {
            lappend fields $extra
        }
    }
    link $net $centre($name) $fields
}

# join logic tracks
foreach {net name} {ckp XO1n c2 XI3n fc XN1a fq XN1b fb XG3n fa XI1n fa2 XG2n} {
    set fields {drain_n drain_p}
    if {[info exists index(logic,$net)]} {
        lappend fields logic
    }
    link $net $centre($name) $fields
}

# join select and control tracks
link sel5 $centre(XS1a) {channel drain_n logic drain_p}
link sel6 $centre(XS2n) {channel drain_n drain_p}
link rst $centre(XS1b) {channel logic}

# join supply tracks at both ends
set left_end -1.5
set right_end [expr {max($right_a, $right_b, $right_logic) + 1.5}]
foreach x [list $left_end $right_end] {
    link vss $x {drain_a drain_b drain_n channel:6 channel:9}
    link vdd [expr {$x + ($x < 0 ? -0.9 : 0.9)}] {drain_a drain_b drain_p}
}

# match the clock pair
set clock_keys {"channel 7 ckv_p" "channel 8 ckv_n"}
set ends {}
foreach key $clock_keys {
    lappend ends {*}$extent($key)
}
foreach key $clock_keys {
    set extent($key) [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
}

# check links
set faults {}
foreach net [lsort -unique [lmap key [array names extent] {lindex $key 2}]] {
    set fields [lsort -unique [lmap key [array names extent "* * $net"] {lindex $key 0}]]
    if {[llength $fields] > 1 && [lsearch -index 0 $links $net] < 0} {
        lappend faults "net $net has no link between its fields"
    }
}

# check track sharing
# Two nets share a track only if their ends, 0.3 um past the outer straps,
# stay 0.3 um apart.
set keys [array names extent]
for {set i 0} {$i < [llength $keys]} {incr i} {
    set first [lindex $keys $i]
    lassign $extent($first) low_a high_a
    for {set j [expr {$i + 1}]} {$j < [llength $keys]} {incr j} {
        set second [lindex $keys $j]
        lassign $extent($second) low_b high_b
        if {[lrange $first 0 1] eq [lrange $second 0 1]
                && $low_b <= $high_a + 0.9 && $low_a <= $high_b + 0.9} {
            lappend faults "tracks $first and $second overlap"
        }
    }
}

# check straps and links
# Straps from facing rows cross the same channel, and links cross several
# fields, so every pair of different nets is checked where their spans overlap.
foreach {wires width margin} [list $straps 0.42 0.5 $links 0.7 0.8] {
    for {set i 0} {$i < [llength $wires]} {incr i} {
        lassign [lindex $wires $i] net_a x_a low_a high_a
        for {set j [expr {$i + 1}]} {$j < [llength $wires]} {incr j} {
            lassign [lindex $wires $j] net_b x_b low_b high_b
            if {$net_a ne $net_b && abs($x_a - $x_b) < $width
                    && $low_b < $high_a + $margin && $low_a < $high_b + $margin} {
                lappend faults "$net_a and $net_b are too close near x = $x_a"
            }
        }
    }
}
if {[llength $faults] > 0} {
    foreach fault $faults {
        say $fault
    }
    error "[llength $faults] routing faults"
}

# paint the tracks
say "tracks"
foreach key [array names extent] {
    lassign $key field number net
    lassign $extent($key) low high
    set level [track_y $field $number]
    set half [expr {$net eq "vdd" || $net eq "vss" ? 0.3 : 0.2}]
    rect metal3 [expr {$low - 0.3}] [expr {$level - $half}] [expr {$high + 0.3}] [expr {$level + $half}]
}

# label the ports
foreach net {vdd vss en rst nbias ckv_p ckv_n mc ckp} {
    set key [lindex [lsort [array names extent "* * $net"]] 0]
    lassign $key field number
    lassign $extent($key) low high
    set level [track_y $field $number]
    rect metal3 [expr {$low - 0.3}] [expr {$level - 0.2}] [expr {$low + 0.3}] [expr {$level + 0.2}]
    label $net center metal3
    port make
}

# write the layout
gds write vettra_prescaler
say "wrote vettra_prescaler.gds"
quit -noprompt
