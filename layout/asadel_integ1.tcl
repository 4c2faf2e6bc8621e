# devices of asadel_integ1, one a line
# W is the total width, split evenly over the fingers, and place is the row, filled from the left
# the dac gates come last in the nfet row, away from br's switches and the x track, because the node between
# each nand's series nfets swings only in the first transfer after a decision change
set devices {
    xmn1      nfet_01v8_lvt  1.5   0.5   1  n  v1    g      sn
    xmn2      nfet_01v8_lvt  1.5   0.5   1  n  v1    g      sn
    xmn3      nfet_01v8_lvt  1.5   0.5   1  n  v1    g      sn
    xmn4      nfet_01v8_lvt  1.5   0.5   1  n  v1    g      sn
    xmn5      nfet_01v8_lvt  1.5   0.5   1  n  v1    g      sn
    xmn6      nfet_01v8_lvt  1.5   0.5   1  n  v1    g      sn
    xmn7      nfet_01v8_lvt  1.5   0.5   1  n  v1    g      sn
    xmn8      nfet_01v8_lvt  1.5   0.5   1  n  v1    g      sn
    xmn9      nfet_01v8_lvt  1.5   0.5   1  n  v1    g      sn
    xmn10     nfet_01v8_lvt  1.5   0.5   1  n  v1    g      sn
    xmn11     nfet_01v8_lvt  1.5   0.5   1  n  v1    g      sn
    xmn12     nfet_01v8_lvt  1.5   0.5   1  n  v1    g      sn
    xr1n      nfet_01v8_lvt  0.42  0.15  1  n  g     rs1    v1
    xa1n      nfet_01v8_lvt  0.42  0.15  1  n  ci    az1    g
    xt1n      nfet_01v8_lvt  0.42  0.15  1  n  ci    tr1    x
    xd_cxp_n  nfet_01v8_lvt  0.42  0.15  1  n  cxp   az1    cxp
    xt2n      nfet_01v8_lvt  0.84  0.15  1  n  cxp   tr1    x
    xa3n      nfet_01v8      0.42  0.15  1  n  cxn   az1    vrefn
    xd_cxn_n  nfet_01v8_lvt  0.42  0.15  1  n  cxn   az1    cxn
    xt3n      nfet_01v8_lvt  0.84  0.15  1  n  cxn   tr1    x
    xd_tsp_n  nfet_01v8_lvt  0.42  0.15  1  n  tsp   az1    tsp
    xt4n      nfet_01v8_lvt  0.84  0.15  1  n  tsp   tr1    x
    xa5n      nfet_01v8      0.42  0.15  1  n  tsn   az1    vrefn
    xd_tsn_n  nfet_01v8_lvt  0.42  0.15  1  n  tsn   az1    tsn
    xt5n      nfet_01v8_lvt  0.84  0.15  1  n  tsn   tr1    x
    xd_trp_n  nfet_01v8_lvt  0.42  0.15  1  n  trp   az1    trp
    xt6n      nfet_01v8_lvt  0.84  0.15  1  n  trp   tr1    x
    xa7n      nfet_01v8      0.42  0.15  1  n  trn   az1    vrefn
    xd_trn_n  nfet_01v8_lvt  0.42  0.15  1  n  trn   az1    trn
    xt7n      nfet_01v8_lvt  0.84  0.15  1  n  trn   tr1    x
    xi1n      nfet_01v8_lvt  0.84  0.15  1  n  bsp   in1    vin
    xm1n      nfet_01v8      0.84  0.15  1  n  bsp   md1    vrefp
    xd1n      nfet_01v8      0.84  0.15  1  n  bsp   dp     vrefp
    xd3n      nfet_01v8      0.84  0.15  1  n  bsp   dn     vrefn
    xi2n      nfet_01v8_lvt  0.84  0.15  1  n  bsn   in1    vin
    xm2n      nfet_01v8      0.84  0.15  1  n  bsn   md1    vrefn
    xd2n      nfet_01v8      0.84  0.15  1  n  bsn   dp     vrefp
    xd4n      nfet_01v8      0.84  0.15  1  n  bsn   dn     vrefn
    xc1n      nfet_01v8_lvt  1     0.35  1  n  br    md1    res
    xc2n      nfet_01v8_lvt  1     0.35  1  n  br    r01    res0
    xz1n      nfet_01v8_lvt  0.42  0.15  1  n  x     az1    vmid
    xsn       nfet_01v8      6     1     12 n  sn    g      avss
    xpna      nfet_01v8      1.26  0.15  1  n  dpn   tr1    dpm
    xpnb      nfet_01v8      1.26  0.15  1  n  dpm   dac_p  avss
    xpin      nfet_01v8      1.26  0.15  1  n  dp    dpn    avss
    xnna      nfet_01v8      1.26  0.15  1  n  dnn   tr1    dnm
    xnnb      nfet_01v8      1.26  0.15  1  n  dnm   dac_n  avss
    xnin      nfet_01v8      1.26  0.15  1  n  dn    dnn    avss

    xmp       pfet_01v8      12    1     12 p  v1    g      sp
    xr1p      pfet_01v8_lvt  0.84  0.35  1  p  g     rs1b   v1
    xa1p      pfet_01v8_lvt  0.84  0.35  1  p  ci    az1b   g
    xt1p      pfet_01v8_lvt  0.84  0.35  1  p  ci    tr1b   x
    xa2p      pfet_01v8      0.42  0.15  1  p  cxp   az1b   vrefp
    xd_cxp_p  pfet_01v8_lvt  0.42  0.35  1  p  cxp   az1b   cxp
    xt2p      pfet_01v8_lvt  0.84  0.35  1  p  cxp   tr1b   x
    xd_cxn_p  pfet_01v8_lvt  0.42  0.35  1  p  cxn   az1b   cxn
    xt3p      pfet_01v8_lvt  0.84  0.35  1  p  cxn   tr1b   x
    xa4p      pfet_01v8      0.42  0.15  1  p  tsp   az1b   vrefp
    xd_tsp_p  pfet_01v8_lvt  0.42  0.35  1  p  tsp   az1b   tsp
    xt4p      pfet_01v8_lvt  0.84  0.35  1  p  tsp   tr1b   x
    xd_tsn_p  pfet_01v8_lvt  0.42  0.35  1  p  tsn   az1b   tsn
    xt5p      pfet_01v8_lvt  0.84  0.35  1  p  tsn   tr1b   x
    xa6p      pfet_01v8      0.42  0.15  1  p  trp   az1b   vrefp
    xd_trp_p  pfet_01v8_lvt  0.42  0.35  1  p  trp   az1b   trp
    xt6p      pfet_01v8_lvt  0.84  0.35  1  p  trp   tr1b   x
    xd_trn_p  pfet_01v8_lvt  0.42  0.35  1  p  trn   az1b   trn
    xt7p      pfet_01v8_lvt  0.84  0.35  1  p  trn   tr1b   x
    xi1p      pfet_01v8_lvt  1.68  0.35  1  p  bsp   in1b   vin
    xm1p      pfet_01v8      1.68  0.15  1  p  bsp   md1b   vrefp
    xd1p      pfet_01v8      1.68  0.15  1  p  bsp   dpn    vrefp
    xd3p      pfet_01v8      1.68  0.15  1  p  bsp   dnn    vrefn
    xi2p      pfet_01v8_lvt  1.68  0.35  1  p  bsn   in1b   vin
    xm2p      pfet_01v8      1.68  0.15  1  p  bsn   md1b   vrefn
    xd2p      pfet_01v8      1.68  0.15  1  p  bsn   dpn    vrefp
    xd4p      pfet_01v8      1.68  0.15  1  p  bsn   dnn    vrefn
    xc1p      pfet_01v8_lvt  2     0.35  1  p  br    md1b   res
    xc2p      pfet_01v8_lvt  2     0.35  1  p  br    r01b   res0
    xppa      pfet_01v8      1.26  0.15  1  p  dpn   tr1    avdd
    xppb      pfet_01v8      1.26  0.15  1  p  dpn   dac_p  avdd
    xpip      pfet_01v8      2.52  0.15  1  p  dp    dpn    avdd
    xnpa      pfet_01v8      1.26  0.15  1  p  dnn   tr1    avdd
    xnpb      pfet_01v8      1.26  0.15  1  p  dnn   dac_n  avdd
    xnip      pfet_01v8      2.52  0.15  1  p  dn    dnn    avdd
    xz1p      pfet_01v8_lvt  0.84  0.35  1  p  x     az1b   vmid
    xsp       pfet_01v8_lvt  12    1     12 p  sp    vbp    avdd
    xfeed     pfet_01v8      54    1.5   12 p  v1    vbp    avdd
}
set body {n avss p avdd}

# capacitor units, top plate then bottom plate
set plates {
    ci    {ci v1}
    cxp   {g cxp}
    cxn   {g cxn}
    csp   {tsp bsp}
    csn   {tsn bsn}
    crp   {trp br}
    crn   {trn br}
    dummy {avss avss}
}

# upper half of the core, drawn again reflected through the centre
set core {
    {ci  cxp csp csn cxn ci }
    {cxn ci  crp crn ci  cxp}
}

set ports {avdd avss vin res res0 vrefp vrefn v1 vbp vmid dac_p dac_n
    az1 az1b rs1 rs1b tr1 tr1b in1 in1b md1 md1b r01 r01b}

# order of tracks and trunks
# the nets that join the summing node in transfer sit between vrefp and vrefn, away from every driven plate,
# because a driven net beside them adds to the capacitor it couples into and upsets the ratios; each p half
# mirrors its n half about g so that both see the same neighbours, and the follower outputs res and res0
# come last, beside ground, away from vin and v1
# the clamp level vmid runs last, with ground between it and x, because it recovers from the clamps' charge
# through most of a transfer and 12.5 fF beside x carried that recovery onto Ci
set order {
    dac_p dpm dpn dp tr1 tr1b az1 az1b rs1 rs1b in1 in1b md1 md1b r01 r01b dn dnn dnm dac_n
    avdd vbp sp sn vin v1 bsp bsn br
    vrefp tsp trp cxp g cxn trn tsn vrefn ci x avss res res0 vmid
}

# static nets laid along every channel as shields, so that no switched track runs beside a bias line
# or a net that joins the summing node
# a gate channel takes avdd alone, between the switched gates and the rest, because the coupling of g
# to static nets raised the extracted settling error at ss_cold
set shields {avdd vrefp vrefn avss}

# geometry in um
set track_pitch 1.0
set trunk_pitch 1.4
set column_pitch 8.3
set row_gap 1.5

# each tsn track runs on beside its vrefn shield, and the extra wiring charge of the n half cancels integ1's offset a cycle
# 18.5 um evens the plate halves, and the rest to 33 um cancels the -6.5 mV a cycle at tt that the summing-node clamp makes
# when it throws away, in every auto-zero, the channel charge that the transfer switches leave on x
set balance 33

proc dbu {um} { expr {round($um / 0.005)} }

proc rect {layer x1 y1 x2 y2} {
    box values [dbu [expr {min($x1, $x2)}]] [dbu [expr {min($y1, $y2)}]] \
        [dbu [expr {max($x1, $x2)}]] [dbu [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a generated cell and its shapes in um
# magic has no command that lists a cell's rectangles, so the cell is saved and its file read back
proc generate {device args} {
    global generated
    if {[dict exists $generated $device $args]} { return [dict get $generated $device $args] }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    cellname filepath $cell [pwd]
    writeall force $cell
    set shapes [dict create name $cell]
    set layer ""
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {[regexp {^rect (.*)} $line -> numbers] || [regexp {^string FIXED_BBOX (.*)} $line -> numbers]} {
            if {[string match string* $line]} { set layer bbox }
            dict lappend shapes $layer [lmap n $numbers { expr {$n * 0.005} }]
        }
    }
    close $file
    dict set generated $device $args $shapes
    return $shapes
}

proc place {shapes name x y} {
    getcell [dict get $shapes name] child 0 0 parent [dbu $x] [dbu $y]
    identify $name
}

proc extent {shapes layer} {
    set boxes [dict get $shapes $layer]
    list [tcl::mathfunc::min {*}[lmap b $boxes { lindex $b 0 }]] [tcl::mathfunc::min {*}[lmap b $boxes { lindex $b 1 }]] \
        [tcl::mathfunc::max {*}[lmap b $boxes { lindex $b 2 }]] [tcl::mathfunc::max {*}[lmap b $boxes { lindex $b 3 }]]
}

# a pin is a net reaching into a channel at x from y, by a riser of the channel's layer
proc pin {channel net x y} {
    global pins
    dict lappend pins $channel [list $net $x $y]
}

# a channel takes one m2 track a net, from y upward
proc channel {name nets y margin} {
    global tracks track_pitch
    set y [expr {$y + $margin}]
    foreach net $nets {
        dict set tracks $name $net $y
        set y [expr {$y + $track_pitch}]
    }
    expr {$y - $track_pitch + $margin}
}

units internal
snap internal
file mkdir build/layout
cd build/layout
cellname rename "(UNNAMED)" asadel_integ1
load asadel_integ1
set generated [dict create]
set pins [dict create]
set tracks [dict create]

# channel nets
foreach {name device w l fingers row drain gate source} $devices {
    dict set rows $row 1
    dict lappend nets $row.gate $gate
    dict lappend nets $row.sd $drain $source
}
foreach row [dict keys $rows] {
    dict lappend nets $row.sd [dict get $body $row]
}

set columns [expr {[llength [lindex $core 0]] + 2}]
set dummies [lrepeat $columns dummy]
set array [list $dummies]
foreach line $core { lappend array [list dummy {*}$line dummy] }
foreach line [lreverse $core] { lappend array [list dummy {*}[lreverse $line] dummy] }
lappend array $dummies
set array [lreverse $array]
for {set row 0} {$row < [llength $array]} {incr row 2} {
    foreach kind [concat [lindex $array $row] [lindex $array $row+1]] {
        dict lappend nets cap$row {*}[dict get $plates $kind]
    }
}
foreach channel [dict keys $nets] {
    dict lappend nets $channel {*}[expr {[string match *.gate $channel] ? "avdd" : $shields}]
}
dict for {channel list} $nets {
    dict set nets $channel [lmap net $order { expr {$net in $list ? $net : [continue]} }]
    foreach net [dict get $nets $channel] { dict lappend reach $net $channel }
}

# trunks for ports and for nets that leave their channel
set trunk_nets [lmap net $order { expr {$net in $ports || [llength [dict get $reach $net]] > 1 ? $net : [continue]} }]
set x 0.5
foreach net $trunk_nets {
    dict set trunks $net $x
    set x [expr {$x + $trunk_pitch}]
}
set left [expr {$x + 2.0}]

# capacitor array, bottom row first
# even rows reach up into the channel above and odd rows down into the one below, and a top plate leaves
# on m4 and drops to m3 1.5 um past its bottom plate, because MIM rules keep unrelated m3 1.34 um away
set unit [generate cap_mim_m3_1 w 4.85 l 4.85]
lassign [extent $unit metal3] plate_left plate_bottom plate_right plate_top
lassign [lindex [dict get $unit mimcapcontact] 0] top_left top_bottom top_right top_top
set y [expr {-$plate_bottom}]
set count 0
for {set row 0} {$row < [llength $array]} {incr row} {
    set up [expr {$row % 2 == 0}]
    set x [expr {$left - $plate_left}]
    foreach kind [lindex $array $row] {
        lassign [dict get $plates $kind] top bottom
        place $unit c[incr count] $x $y
        if {$up} {
            set edge [expr {$y + $plate_top}]
            set via [expr {$edge + 1.5}]
            lassign {-0.9 0.9 1} top_x bottom_x side
            set plate_edge [expr {$y + $top_top - 0.3}]
        } else {
            set edge [expr {$y + $plate_bottom}]
            set via [expr {$edge - 1.5}]
            lassign {-2.4 2.4 -1} top_x bottom_x side
            set plate_edge [expr {$y + $top_bottom + 0.3}]
        }
        set top_x [expr {$x + $top_x}]
        rect m4 [expr {$top_x - 0.25}] $plate_edge [expr {$top_x + 0.25}] [expr {$via + 0.25 * $side}]
        rect m3 [expr {$top_x - 0.2}] [expr {$via - 0.25}] [expr {$top_x + 0.2}] [expr {$via + 0.25}]
        square via3 $top_x $via 0.4
        pin cap[expr {$row - !$up}] $top $top_x $via
        pin cap[expr {$row - !$up}] $bottom [expr {$x + $bottom_x}] [expr {$edge - 0.2 * $side}]
        set x [expr {$x + $column_pitch}]
    }
    if {$up} {
        set y [channel cap$row [dict get $nets cap$row] [expr {$y + $plate_top}] 2.2]
    } else {
        set y [expr {$y + $plate_top + $row_gap}]
    }
    set y [expr {$y - $plate_bottom}]
}
set y [expr {$y + $plate_bottom - $row_gap}]

# transistor rows, p above the array and n above p
# gates are contacted on top only, so sources and drains can leave downward, and the guard rings abut
# along a row, tied to the body by the first device through its contacted left side
foreach row {p n} {
    set cells {}
    set height 0
    set first 1
    foreach {name device w l fingers place drain gate source} $devices {
        if {$place ne $row} continue
        set options [list w [expr {double($w) / $fingers}] l $l nf $fingers topc 1 botc 0]
        if {$first} { lappend options viagl 100 }
        set shapes [generate $device {*}$options]
        lappend cells $name $shapes $drain $gate $source $first
        lassign [lindex [dict get $shapes bbox] 0] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
        set first 0
    }
    set y [channel $row.sd [dict get $nets $row.sd] $y 0.8]
    set center [expr {$y + $height / 2.0}]
    set x $left
    foreach {name shapes drain gate source first} $cells {
        lassign [lindex [dict get $shapes bbox] 0] x1 y1 x2 y2
        set x [expr {$x - $x1}]
        place $shapes $name $x $center
        if {$first} { pin $row.sd [dict get $body $row] [expr {$x + $x1}] $center }
        set index 0
        foreach box [lsort -real -index 0 [dict get $shapes ${row}diffc]] {
            lassign $box a b c d
            pin $row.sd [expr {$index % 2 ? $drain : $source}] [expr {$x + ($a + $c) / 2}] [expr {$center + ($b + $d) / 2}]
            incr index
        }
        set pads [lsort -real -index 0 [dict get $shapes polycont]]
        lassign [lindex $pads 0] a b
        lassign [lindex $pads end] - - c d
        rect m1 [expr {$x + $a - 0.06}] [expr {$center + $b - 0.03}] [expr {$x + $c + 0.06}] [expr {$center + $d + 0.03}]
        lassign [lindex $pads [expr {[llength $pads] / 2}]] a b c d
        pin $row.gate $gate [expr {$x + ($a + $c) / 2}] [expr {$center + ($b + $d) / 2}]
        set x [expr {$x + $x2}]
    }
    set right $x
    dict set row_right $row $right
    rect [expr {$row eq "p" ? "nwell" : "pwell"}] [expr {$left - 0.3}] [expr {$center - $height / 2 - 0.3}] \
        [expr {$right + 0.3}] [expr {$center + $height / 2 + 0.3}]

    # the gate channel is filled in reverse, so that the risers of g cross no switched track
    set y [channel $row.gate [lreverse [dict get $nets $row.gate]] [expr {$y + $height}] 0.8]
}

# risers, tracks and trunks
dict for {channel list} $pins {
    if {[string match cap* $channel]} {
        lassign {m3 0.4 via2 0.3} layer width via size
    } else {
        lassign {m1 0.23 via1 0.26} layer width via size
    }
    foreach entry $list {
        lassign $entry net x y
        set track [dict get $tracks $channel $net]
        set end [expr {$track + ($track > $y ? 0.25 : -0.25)}]
        rect $layer [expr {$x - $width / 2}] $y [expr {$x + $width / 2}] $end
        dict lappend span $channel/$net $x
    }
    foreach entry $list {
        lassign $entry net x y
        set track [dict get $tracks $channel $net]
        rect $layer [expr {$x - $size / 2}] [expr {$track - 0.2}] [expr {$x + $size / 2}] [expr {$track + 0.2}]
        rect m2 [expr {$x - 0.25}] [expr {$track - $size / 2}] [expr {$x + 0.25}] [expr {$track + $size / 2}]
        square $via $x $track $size
    }
}

# shields run the whole width of their channel
set widest [expr {max($left + $columns * $column_pitch, [dict get $row_right n], [dict get $row_right p])}]
foreach channel [dict keys $nets] {
    foreach net $shields {
        if {$net in [dict get $nets $channel]} { dict lappend span $channel/$net $widest }
    }
}

# tracks of paired top plates, and the reference shields beside them, start and end at the same x
# a top plate's wiring capacitance, charged to its reference in auto-zero, lands on the summing node in transfer,
# so a longer track on one half of a pair is an offset
foreach {p n} {tsp tsn trp trn cxp cxn vrefp vrefn} {
    dict set partner $p $n
    dict set partner $n $p
}
dict for {key xs} $span {
    lassign [split $key /] channel net
    set y [dict get $tracks $channel $net]
    set from [expr {[dict exists $trunks $net] ? [dict get $trunks $net] - 0.35 : [tcl::mathfunc::min {*}$xs] - 0.3}]
    if {[dict exists $partner $net]} {
        set from [expr {min($from, [dict get $trunks [dict get $partner $net]] - 0.35)}]
        set other $channel/[dict get $partner $net]
        if {[dict exists $span $other]} { lappend xs {*}[dict get $span $other] }
    }
    set to [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$net eq "tsn"} { set to [expr {$to + $balance}] }
    rect m2 $from [expr {$y - 0.13}] $to [expr {$y + 0.13}]
    if {[dict exists $trunks $net]} { dict lappend taps $net $y }
}
dict for {net x} $trunks {
    set ys [dict get $taps $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    rect m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    foreach y $ys {
        rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        square via2 $x $y 0.3
    }
    if {$net in $ports} {
        rect m3 [expr {$x - 0.2}] [expr {$high - 0.4}] [expr {$x + 0.2}] $high
        label $net center m3
        port make
    }
}

select top cell
writeall force
gds write asadel_integ1.gds
quit -noprompt
