# COUNTS AND SIZES
# Every count and size that the schematic (xschem/make_vga_core.py) sets is here.
set groups          {4 3.5 5.5 10.5 22}  ;# units on GT0..GT4, a half unit is two in series
set replica_units   2
set ref_strings     2
set ref_segments    3                       ;# per reference string
set lift_segments   2                       ;# in parallel per side, TA-TOPA and TB-TOPB
set load_segments   3                       ;# in parallel per side
set rx_segments     4                       ;# in parallel, RS-X
set rg_segments     7                       ;# in parallel, X-VSS
set dummy_units     2                       ;# at each end of the array
set segment         {w 0.5 l 28}
set load_segment    {w 0.5 l 28.25}
set triode          {w 2 l 1}
set pair_block      {w 7.5 l 0.5 nf 16}     ;# M1 and M2 are two blocks each, drawn ABBA
set copy_block      {w 7.5 l 0.5 nf 4}      ;# MS
set sink_block      {w 6.4 l 1.25 nf 4}     ;# MSN
set coupling        73                      ;# CP and CN, square
set bias_resistor   {w 0.5 l 170}           ;# RBP0, RBP1, RBN0 and RBN1, two in series a side

# Magic takes its own options in argv, so the output folder comes from the environment.
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# GRID
set pitch 2.0                               ;# resistor columns
set track 1.0                               ;# routing tracks
# A half unit is split into two units in mirrored places, joined on its own top track H<group>.
set halves {}
set group 0
foreach count $groups {
    if {$count != int($count)} {lappend halves H$group}
    incr group
}
set channels [dict create \
    bottom {VSS GT0 GT1 GT2 GT3 GT4 VCTRL X VCMS TOPA TOPB} \
    top    [concat {S1 S2} $halves {OUTP OUTN RS MD TOPA TOPB X TA TB VSS}] \
    gate   {GP GN VG VBT BP BN VGB}]
set y_mos 0.0                               ;# lower edge of the triode row
set y_tie 3.5                               ;# substrate tie under the resistors
set y_res 5.0                               ;# lower end of every resistor column

drc off
snap internal
units microns
cellname rename (UNNAMED) vga_core

# PAINTING
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {type x y} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
                via4 {metal4 metal5}}
    foreach metal [dict get $metals $type] {
        rect $metal [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    rect $type [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# PLACING
proc place {device name x y parameters} {
    box values $x $y $x $y
    magic::gencell sg13g2::$device $name {*}$parameters
    select clear
}

proc centred {device name x y parameters} {
    place $device $name $x $y $parameters
    lassign [bounds $name] x1 y1 x2 y2
    select cell $name
    move w [expr {($x2 - $x1) / 2.0}]
    select clear
}

proc bounds {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

# A missing label leaves the box where it was, so start from a box no label can have.
proc pin {name terminal} {
    box values -9999 -9999 -9999 -9999
    findlabel $name/$terminal
    lassign [box values] x1 y1 x2 y2
    if {$x1 == -9999} {error "no terminal $name/$terminal"}
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# TRACKS
# A drop runs on metal2 from a terminal to its net's track (metal3) in a channel; the track
# is drawn at the end from its leftmost to its rightmost drop.
proc track_y {channel net} {
    global channels track base
    set index [lsearch [dict get $channels $channel] $net]
    if {$index < 0} {error "no track for $net in channel $channel"}
    set step [expr {$channel eq "bottom" ? -$track : $track}]
    return [expr {[dict get $base $channel] + $index * $step}]
}

# Drops that enter a channel from above run on metal4, so they never meet the metal2 drops
# that enter it from below.
proc drop {channel net x y {width 0.3} {from below}} {
    global reach
    set y_track [track_y $channel $net]
    if {$from eq "below"} {
        vwire metal2 $x $y $y_track $width
        via via2 $x $y_track
    } else {
        via via2 $x $y
        via via3 $x $y
        vwire metal4 $x $y $y_track $width
        via via3 $x $y_track
    }
    dict lappend reach $channel $net $x
}

proc tie_to_vss {x y} {
    global y_tie
    vwire metal2 $x $y $y_tie
    via via1 $x $y_tie
}

# RESISTOR COLUMNS
proc column {name x parameters} {
    global y_res
    place rppd $name [expr {$x - 0.25}] $y_res [concat $parameters {bar 0 guard 0}]
    lassign [bounds $name] x1 y1 x2 y2
    return [list [expr {$y1 + 0.15}] [expr {$y2 - 0.15}]]
}

# Net at a column end: a channel net, VSS through the substrate tie, or "" for a join.
proc end {channel net x y} {
    if {$net eq ""} return
    if {$net eq "VSS" && $channel eq "bottom"} {
        tie_to_vss $x $y
    } else {
        drop $channel $net $x $y 0.36
    }
}

proc single {name x parameters top bottom} {
    lassign [column $name $x $parameters] y_low y_high
    end top $top $x $y_high
    end bottom $bottom $x $y_low
}

proc join {x1 x2 y} {
    rect metal2 [expr {$x1 - 0.18}] [expr {$y - 0.18}] [expr {$x2 + 0.18}] [expr {$y + 0.18}]
}

# Series string of segments in neighbouring columns, joined alternately below and above.
proc chain {name x count parameters first last} {
    global pitch
    for {set i 0} {$i < $count} {incr i} {
        set xi [expr {$x + $i * $pitch}]
        lassign [column $name$i $xi $parameters] y_low y_high
        if {$i == 0} {end top $first $xi $y_high}
        if {$i > 0} {join [expr {$xi - $pitch}] $xi [expr {$i % 2 ? $y_low : $y_high}]}
    }
    if {$count % 2} {end bottom $last $xi $y_low} else {end top $last $xi $y_high}
}

# UNIT
# Segment, triode and segment in two columns, the triode between them below; a dummy has
# every terminal on VSS.
proc unit {name x gate top_left top_right {inner {}}} {
    global pitch segment triode y_mos y_res y_tie
    set dummy [expr {$gate eq "VSS"}]
    set x_right [expr {$x + $pitch}]
    lassign [column ${name}a $x $segment] y_low y_high
    column ${name}b $x_right $segment
    end top $top_left $x $y_high
    end top $top_right $x_right $y_high

    centred sg13_lv_nmos ${name}m [expr {$x + $pitch / 2.0}] $y_mos \
        [concat $triode {nf 1 m 1 topc 0 botc 1}]
    foreach terminal {D S} x_column [list $x $x_right] net $inner {
        lassign [pin ${name}m $terminal] xt yt
        vwire metal2 $xt $yt [expr {$y_res + 0.39}]
        rect metal2 $x_column [expr {$y_res + 0.02}] $xt [expr {$y_res + 0.39}]
        if {$dummy} {via via1 $xt $y_tie}

        # The replica's channel ends keep their names in the extracted netlist for the benches
        if {$net ne ""} {
            box values $xt [expr {$yt + 0.3}] $xt [expr {$yt + 0.3}]
            label $net c metal2
        }
    }
    lassign [pin ${name}m G] xg yg
    drop bottom $gate $xg $yg
    return $y_high
}

# CENTRED ORDER
# Places items of several kinds in slots so that every kind's slots sum to zero about the
# centre. One kind of odd count puts an item in the centre; the others go in pairs of kinds,
# each taking a zero-sum triple {-a -b +(a+b)} against the mirror image {+a +b -(a+b)} (first
# {1 2 3}, then the lowest free a and b = a + 1 whose a + b is free too). A dummy takes the
# centre when the odd kinds are even in number. Free slots between go to the mirrored pairs
# nearest the centre that are two columns wide, as every odd kind must be, and the rest of the
# pairs spread each kind evenly from the ends to the centre.
proc centred_order {kinds} {
    set odd {}
    set even {}
    foreach kind $kinds {
        lassign $kind item count
        if {$count % 2} {lappend odd $kind} elseif {$count > 0} {lappend even $kind}
    }
    if {[llength $odd] % 2} {
        set odd [lsort -integer -index 1 $odd]
    } elseif {[llength $odd]} {
        set odd [concat {{dummy 1}} [lsort -integer -index 1 $odd]]
    }
    set slot [dict create]
    set step 0
    foreach kind $odd {
        lassign $kind item count
        if {$step == 0} {
            dict set slot 0 $item
            set used 1
        } else {
            if {$count < 3} {error "centred_order: $item has $count items, too few for a triple"}
            if {$step % 2} {
                set a 1
                while {[dict exists $slot $a] || [dict exists $slot [expr {$a + 1}]]
                       || [dict exists $slot [expr {2 * $a + 1}]]} {incr a}
                set triple [list [expr {-$a}] [expr {-$a - 1}] [expr {2 * $a + 1}]]
            } else {
                set triple [lmap position $triple {expr {-$position}}]
            }
            foreach position $triple {dict set slot $position $item}
            set used 3
        }
        if {$count > $used} {lappend even [list $item [expr {$count - $used}]]}
        incr step
    }

    set pairs {}
    foreach kind $even {
        lassign $kind item count
        set half [expr {$count / 2}]
        for {set i 0} {$i < $half} {incr i} {lappend pairs [list $item [expr {($i + 0.5) / $half}]]}
    }
    set left {}
    foreach pair [lsort -real -index 1 $pairs] {lappend left [lindex $pair 0]}
    set reach [tcl::mathfunc::max 0 {*}[lmap position [dict keys $slot] {expr {abs($position)}}]]
    for {set position 1} {$position <= $reach} {incr position} {
        if {[dict exists $slot $position]} continue
        set item dummy
        for {set i [expr {[llength $left] - 1}]} {$i >= 0} {incr i -1} {
            if {[width [lindex $left $i]] == 2} {
                set item [lindex $left $i]
                set left [lreplace $left $i $i]
                break
            }
        }
        dict set slot $position $item
        dict set slot [expr {-$position}] $item
    }
    set centre {}
    foreach position [lsort -integer [dict keys $slot]] {lappend centre [dict get $slot $position]}
    return [concat $left $centre [lreverse $left]]
}

proc width {item} {
    global ref_segments
    expr {[lindex $item 0] eq "ref" ? $ref_segments : 2}
}

# Prints each kind's centroid in um from the row's centre, the check that the order holds it.
proc centroids {label places x_centre} {
    dict for {kind positions} $places {
        if {$kind eq "dummy"} continue
        set sum 0.0
        foreach position $positions {set sum [expr {$sum + $position - $x_centre}]}
        puts [format "centroid %-6s %-8s %+.3f um" $label $kind [expr {$sum / [llength $positions]}]]
    }
}

# RESISTOR ROW
# Loads and lift on the left, the common-centroid array with its dummies, RX and RG on the right.
set base [dict create bottom [expr {$y_mos - 1.5}] top [expr {$y_res + 30.5}]]
set reach {}
set x 0.0

# Loads: OUTP and OUTN segments about one centre, with a dummy on VSS where needed.
set places {}
set x_first $x
set index 0
foreach side [centred_order [list [list P $load_segments] [list N $load_segments]]] {
    if {$side eq "dummy"} {
        single RLD$index $x $load_segment VSS VSS
    } else {
        single RL$side$index $x $load_segment OUT$side VCMS
    }
    dict lappend places $side $x
    set x [expr {$x + $pitch}]
    incr index
}
centroids load $places [expr {($x_first + $x - $pitch) / 2.0}]

set index 0
foreach side [centred_order [list [list A $lift_segments] [list B $lift_segments]]] {
    single L$side$index $x $segment T$side TOP$side
    set x [expr {$x + $pitch}]
    incr index
}

set kinds {}
set group 0
foreach count $groups {
    lappend kinds [list "unit $group" [expr {int($count)}]]
    if {$count != int($count)} {lappend kinds [list "half $group" 2]}
    incr group
}
lappend kinds [list replica $replica_units] [list ref $ref_strings]
set order [concat [lrepeat $dummy_units dummy] [centred_order $kinds] [lrepeat $dummy_units dummy]]
set x_start $x
foreach item $order {set x [expr {$x + [width $item] * $pitch}]}
set x_centre [expr {($x_start + $x - $pitch) / 2.0}]
set x $x_start
set places {}
set index 0
set replica 0
foreach item $order {
    lassign $item kind group
    set name U$index
    switch $kind {
        dummy {unit $name $x VSS VSS VSS}
        unit {unit $name $x GT$group S1 S2}
        half {
            # The left one of the pair takes S1, the right one S2.
            if {[dict exists $places $item]} {
                unit $name $x GT$group H$group S2
            } else {
                unit $name $x GT$group S1 H$group
            }
        }
        replica {
            unit $name $x VCTRL TOPA X [list RA$replica RB$replica]
            incr replica
        }
        ref {chain $name $x $ref_segments $segment TOPB X}
    }
    dict lappend places $item [expr {$x + ([width $item] - 1) * $pitch / 2.0}]
    set x [expr {$x + [width $item] * $pitch}]
    incr index
}
centroids array $places $x_centre

for {set i 0} {$i < $rx_segments} {incr i} {
    single RX$i $x $segment RS X
    set x [expr {$x + $pitch}]
}
for {set i 0} {$i < $rg_segments} {incr i} {
    single RG$i $x $segment X VSS
    set x [expr {$x + $pitch}]
}
set x_row_end $x

# SUBSTRATE TIE
proc tie {x1 x2 y} {
    box values $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    sg13g2::subconn_draw
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# INPUT PAIR AND DIODE
# Multi-finger blocks with one gate bar on top; drains and sources drop to the top channel.
# The strips stay on metal1: the generator's metal2 on them ends 0.15 um from its gate bar (M2.b).
proc block {name x y parameters drain source gate} {
    place sg13_lv_nmos $name $x $y [concat $parameters {m 1 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0}]
    lassign [pin $name D0] x0 y0
    lassign [pin $name S1] x1
    set fingers [dict get $parameters nf]
    for {set i 0} {$i <= $fingers} {incr i} {
        set xi [expr {$x0 + $i * ($x1 - $x0)}]
        via via1 $xi $y0
        drop top [expr {$i % 2 ? $source : $drain}] $xi $y0 0.2 above
    }
    lassign [pin $name G] xg yg
    drop gate $gate $xg $yg
    return [bounds $name]
}

set y_pair_tie [expr {[track_y top VSS] + 1.5}]
set y_pair [expr {$y_pair_tie + 1.5}]
set y_gate_base 0
foreach parameters [list $copy_block $sink_block $pair_block] {
    place sg13_lv_nmos probe 0 $y_pair [concat $parameters {m 1 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0}]
    lassign [bounds probe] x1 y1 x2 y2
    select cell probe
    delete
    set y_gate_base [expr {max($y_gate_base, $y2 + 1.5)}]
}
dict set base gate $y_gate_base
set block_width [expr {$x2 - $x1}]
set x [expr {$x_centre - 2 * $block_width - 3.0}]
foreach device {M1 M2 M2 M1} suffix {a a b b} {
    set nets [dict get {M1 {OUTN S1 GP} M2 {OUTP S2 GN}} $device]
    lassign [block $device$suffix $x $y_pair $pair_block {*}$nets] x1 y1 x2 y2
    set x [expr {$x2 + 2.0}]
}
lassign [block MS [expr {$x + 2.0}] $y_pair $copy_block MD RS VG] x1 y1 x2
lassign [block MSN [expr {$x2 + 4.0}] $y_pair $sink_block RS VSS VBT] x1 y1 x2
set x_pair_end $x2

# GATE BIAS AND COUPLING
# The four halves are stacked P0 N0 N1 P1, so both sides share one centroid, each row 3 um
# right of the one below: a row's drops then cross the lower rows' bodies, never their pads.
# Both halves of a side put their inner net (BP, BN) at the right end.
set bias_rows {{RBP0 GP BP} {RBN0 GN BN} {RBN1 VGB BN} {RBP1 VGB BP}}
set bias_step 3.0
set y_bias [expr {[track_y gate [lindex [dict get $channels gate] end]] + 1.0}]
set row 0
foreach bias_row $bias_rows {
    lassign $bias_row name left right
    set shift [expr {$row * $bias_step}]
    place rhigh $name [expr {$x_centre - 88.0 + $shift}] [expr {$y_bias + $shift}] \
        [concat $bias_resistor {bar 0 guard 0}]
    select cell $name
    rotate 90
    select clear
    set ends [lsort -real -index 1 [lmap terminal {R1 R2} {list $terminal {*}[pin $name $terminal]}]]
    foreach place_of_end $ends target [list $left $right] {
        lassign $place_of_end terminal xr yr
        drop gate $target $xr $yr 0.36 above
    }
    incr row
}

set y_cap [expr {$y_bias + ($row - 1) * $bias_step + 4.0}]
foreach name {CP CN} net {GP GN} port {INP INN} x [list [expr {$x_centre - 3.0}] [expr {$x_centre + 3.0}]] {
    set size [expr {$coupling + 1.2}]
    if {$name eq "CP"} {set x [expr {$x - $size}]}
    place cap_cmim $name $x $y_cap [list w $coupling l $coupling wmax 75 lmax 75 ccov 40]
    set xc [expr {$x + $size / 2.0}]
    set yc [expr {$y_cap + $size / 2.0}]

    # Bottom plate down to the gate channel on metal4
    rect metal5 [expr {$xc - 1.0}] [expr {$y_cap - 2.0}] [expr {$xc + 1.0}] [expr {$y_cap + 1.0}]
    via via4 $xc [expr {$y_cap - 1.0}]
    set y_track [track_y gate $net]
    vwire metal4 $xc [expr {$y_cap - 1.0}] $y_track 0.5
    via via3 $xc $y_track
    dict lappend reach gate $net $xc

    # Top plate leaves through TopVia2, since TopMetal1 leaving the plate breaks MIM.e
    rect metal7 [expr {$xc - 1.5}] [expr {$yc - 1.5}] [expr {$xc + 1.5}] [expr {$yc + 1.5}]
    rect via6 [expr {$xc - 1.0}] [expr {$yc - 1.0}] [expr {$xc + 1.0}] [expr {$yc + 1.0}]
    set port_box($port) [list metal7 [expr {$xc - 1.5}] [expr {$yc - 1.5}] [expr {$xc + 1.5}] [expr {$yc + 1.5}]]
}

# TRACKS AND LINKS
# A net with tracks in two channels, and VSS with its ties, is joined by a metal2 link
# right of everything.
set x_link [expr {max($x_row_end, $x_pair_end) + 2.0}]
set extent {}
dict for {channel list} $reach {
    foreach {net x} $list {dict lappend extent $net $channel $x}
}
set links {}
dict for {net places} $extent {
    set channels_of_net [lsort -unique [dict keys $places]]
    if {[llength $channels_of_net] > 1 || $net eq "VSS"} {
        dict set links $net $x_link
        set x_link [expr {$x_link + 1.5}]
    }
}
set ties [list [list $y_tie -1.0] [list $y_pair_tie [expr {$x_centre - 2 * $block_width - 4.0}]]]

dict for {net places} $extent {
    set ys {}
    foreach channel [lsort -unique [dict keys $places]] {
        set xs {}
        foreach {c xp} $places {if {$c eq $channel} {lappend xs $xp}}
        if {[dict exists $links $net]} {lappend xs [dict get $links $net]}
        set y [track_y $channel $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        lappend ys $y
        if {![info exists port_box($net)]} {
            set port_box($net) [list metal3 $x1 [expr {$y - 0.25}] [expr {$x1 + 0.5}] [expr {$y + 0.25}]]
        }
        if {[dict exists $links $net]} {via via2 [dict get $links $net] $y}
    }
    if {[dict exists $links $net]} {
        set xl [dict get $links $net]
        if {$net eq "VSS"} {
            foreach tie_place $ties {
                lassign $tie_place yt x_from
                tie $x_from $xl $yt
                via via1 $xl $yt
                lappend ys $yt
            }
        }
        vwire metal2 $xl [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.5
    }
}

# PORTS
set port_box(VDD) [list metal3 -3.0 [track_y bottom VSS] -2.0 [expr {[track_y bottom VSS] + 1.0}]]
rect metal3 {*}[lrange $port_box(VDD) 1 end]
foreach net {INP INN OUTP OUTN VCMS S1 S2 GT0 GT1 GT2 GT3 GT4 VCTRL TA TB RS VG VGB MD VBT VDD VSS} {
    lassign $port_box($net) layer x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# OUTPUT
select top cell
file mkdir $out
cd $out
writeall force
gds write vga_core_magic.gds
quit -noprompt
