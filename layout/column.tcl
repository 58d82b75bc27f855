# ==============================================================================
# column.tcl    Read column of wakesram drawn in Magic
# ==============================================================================
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/column.tcl

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# w and l in um. A finger count splits w into equal parallel fingers.

array set size {
    cell_pu       {0.42 0.20 1}
    cell_pd       {0.42 0.15 1}
    cell_access   {0.42 0.15 1}
    cell_read     {0.42 0.15 1}
    precharge     {1.00 0.15 1}
    sample        {1.00 0.15 1}
    dummy_line    {6.72 0.15 2}
    write_p       {1.00 0.15 1}
    write_n       {2.00 0.15 1}
    sense_tail    {4.00 0.15 2}
    sense_cascode {10.0 0.15 2}
    sense_pair    {4.00 0.50 2}
    sense_latch_n {4.00 0.30 2}
    sense_latch_p {2.00 0.50 1}
    sense_reset   {0.50 0.15 1}
    match_cap     {2.00 1.50 2}
}

set out_dir build/layout
set grid    0.005

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width/2.0}] [expr {$y - $height/2.0}] \
        [expr {$x + $width/2.0}] [expr {$y + $height/2.0}]
}

# via1 with its metal1 and metal2 pads, long side along dir (h or v)
proc via1 {x y {dir h}} {
    if {$dir eq "h"} { set size {0.32 0.26} } else { set size {0.26 0.32} }
    pad metal1 $x $y {*}$size
    pad metal2 $x $y {*}$size
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y {dir h}} {
    if {$dir eq "h"} { pad metal2 $x $y 0.37 0.30 } else { pad metal2 $x $y 0.28 0.37 }
    pad metal3 $x $y 0.33 0.33
    pad via2 $x $y 0.28 0.28
}

proc mcon {x y {li_height 0.33}} {
    pad locali $x $y 0.17 $li_height
    pad metal1 $x $y 0.26 0.32
    pad mcon $x $y 0.17 0.17
}

# substrate or well tap on a metal1 track
proc tap {kind x y} {
    if {$kind eq "p"} { set diff psubdiff; set cut psubdiffcont } else { set diff nsubdiff; set cut nsubdiffcont }
    pad $diff $x $y 0.41 0.41
    pad $cut $x $y 0.17 0.17
    pad locali $x $y 0.33 0.33
    pad metal1 $x $y 0.32 0.26
    pad mcon $x $y 0.17 0.17
}

# The label sits on a piece drawn in the top cell, over the wire it names.
proc label_port {name layer x y} {
    pad $layer $x $y 0.3 0.26
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Kit device cells
# ------------------------------------------------------------------------------
# One cell per size, drawn by the kit's generator with the gate contact on top
# and no guard ring. The generator centres the cell on its bounding box, so the
# diffusion centre sits dc below the origin.

proc device_cell {type w l nf} {
    set name [string map {. p} "${type}fet_w${w}_l${l}_nf${nf}"]
    # periphery devices have their stripe contacts to metal1 at the bottom end
    if {$::track_layer eq "metal2"} { set via +1; append name _b } else { set via 1 }
    if {[lsearch [cellname list allcells] $name] < 0} {
        cellname create $name
        load $name
        box 0 0 0 0
        set model sky130_fd_pr__${type}fet_01v8
        set parameters [dict merge [sky130::${model}_defaults] \
            [list w $w l $l nf $nf guard 0 topc 1 botc 0 full_metal 1 viasrc $via viadrn $via]]
        sky130::${model}_draw $parameters
        property gencell $model
        property parameters $parameters
        load $::parent
    }
    return $name
}

# Places a device with its diffusion centred at (x, y). Returns the terminal
# list {stripe_x ...} {gate_x ...} gate_y stripe_y, where stripe_y is the
# height of the stripe contacts to metal1.
# Fingers shorter than 0.26 um get interleaved gate contacts and a wider pitch
# from the generator, which the terminal list below does not follow.
proc place_device {instance type w l nf x y} {
    if {$nf > 1 && $l < 0.26} { error "$instance: $nf fingers of l = $l" }
    set name [device_cell $type $w $l $nf]
    set dc   [expr {$type eq "n" ? -0.155 : -0.18}]
    set gap  [expr {$type eq "n" ? 0.275 : 0.32}]
    box 0 0 0 0
    getcell $name child 0 0 parent [on_grid $x]um [on_grid [expr {$y - $dc}]]um
    identify $instance
    set pitch [expr {$l + 0.29}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} { lappend stripes [expr {$x + ($k - $nf/2.0) * $pitch}] }
    set gates {}
    for {set j 0} {$j < $nf} {incr j} { lappend gates [expr {$x + ($j - ($nf - 1)/2.0) * $pitch}] }
    set stripe_y [expr {$::track_layer eq "metal2" ? $y - $w/2.0 + 0.23 : $y}]
    return [list $stripes $gates [expr {$y + $w/2.0 + $gap}] $stripe_y]
}

# ------------------------------------------------------------------------------
# Row builder
# ------------------------------------------------------------------------------
# A row of devices has a gate channel above it and a source/drain channel
# below it, both of horizontal tracks, and a stub joins every pad to the
# track of its net. A net that leaves the row lands on its tracks from a
# metal3 riser at riser(net). On metal1 tracks every landing is checked
# against the stubs of other nets that pass it, and on metal2 tracks every
# tap is.
# devices: {instance type w l nf x {stripe nets} {gate nets}}
# gate, drain: track lists, nearest the devices first, each a list of nets
# stacked: nets whose stripes get a via1 and via2 stack instead of a stub
# stretch(row,net): more x positions that the net's track must reach
# skipped: nets whose stripes the caller connects
# Returns the bottom edge. Tracks of nets in ::riser reach its x.

set track_pitch 0.45
set row_margin  0.2
# The first gate track clears the landing pads above the gate vias. The first
# drain track keeps 0.5 um from the diffusion where a tap sits on it.
set gate_gap    0.42
set drain_gap   0.5
# Periphery tracks are metal2 of minimum width, reached from each pad by a
# metal1 stub and one via1, so that a landing needs only its via2. The
# bitcell keeps its full-width metal1 wordlines and metal2 stubs.
set track_half  0.07
set track_layer metal2

# A pad's stub to its track: metal1 on metal2 tracks, else a via1 at the pad
# (oriented by pad_via) and metal2 down to the track.
proc stub {x pad_y track pad_via} {
    if {$pad_via eq ""} {
        rect metal1 [expr {$x - 0.07}] [expr {min($pad_y, $track)}] [expr {$x + 0.07}] [expr {max($pad_y, $track)}]
    } else {
        via1 $x $pad_y $pad_via
        rect metal2 [expr {$x - 0.07}] [expr {min($pad_y, $track)}] [expr {$x + 0.07}] [expr {max($pad_y, $track)}]
    }
    via1 $x $track h
}

proc row {name top devices gate drain {stacked {}} {taps {}} {skipped {}}} {
    global track_pitch riser landing
    array set segments {}
    set gate_top 0.0
    set wmax 0.0
    foreach device $devices {
        lassign $device instance type w l nf x
        set rise [expr {$w/2.0 + ($type eq "n" ? 0.275 : 0.32)}]
        if {$rise > $gate_top} { set gate_top $rise }
        if {$w > $wmax} { set wmax $w }
    }
    set count [llength $gate]
    set yd [expr {$top - $::row_margin - $track_pitch * ($count - 1) - $::gate_gap - $gate_top}]

    # track heights
    set span [dict create]
    set index 0
    foreach nets $gate {
        foreach net $nets { dict set span g,$net [list [expr {$yd + $gate_top + $::gate_gap + $track_pitch * $index}] {}] }
        incr index
    }
    set index 0
    foreach nets $drain {
        foreach net $nets { dict set span s,$net [list [expr {$yd - $wmax/2.0 - $::drain_gap - $track_pitch * $index}] {}] }
        incr index
    }

    # devices and stubs
    set stubs {}
    foreach device $devices {
        lassign $device instance type w l nf x stripe_nets gate_nets
        lassign [place_device $instance $type $w $l $nf $x $yd] stripes gates gate_y stripe_y
        foreach sx $stripes net $stripe_nets {
            if {$net in $skipped} continue
            if {$net in $stacked} {
                via1 $sx $yd v
                via2 $sx $yd v
                continue
            }
            if {![dict exists $span s,$net]} { error "$name: no drain track for $net" }
            set track [lindex [dict get $span s,$net] 0]
            if {$::track_layer eq "metal2"} {
                stub $sx $stripe_y $track {}
            } else {
                stub $sx $yd $track v
            }
            dict lappend span s,$net $sx
            lappend stubs [list $net $sx $track $stripe_y $track]
        }
        foreach gx $gates net $gate_nets {
            if {![dict exists $span g,$net]} { error "$name: no gate track for $net" }
            set track [lindex [dict get $span g,$net] 0]
            if {$::track_layer eq "metal2"} {
                stub $gx $gate_y $track {}
            } else {
                stub $gx $gate_y $track h
            }
            dict lappend span g,$net $gx
            lappend stubs [list $net $gx $gate_y $track $track]
        }
    }

    # taps on the drain tracks
    foreach item $taps {
        lassign $item kind net x
        set track [lindex [dict get $span s,$net] 0]
        tap $kind $x $track
        if {$::track_layer eq "metal2"} {
            via1 $x $track h
            foreach stub $stubs {
                lassign $stub other sx y1 y2 end
                if {$track < min($y1, $y2) - 0.3 || $track > max($y1, $y2) + 0.3} continue
                if {$other ne $net && abs($sx - $x) < 0.4} { lappend ::conflicts "$name: $net tap at $x beside $other at $sx" }
                # a tap shares a via of its own net or keeps clear of it
                if {$other eq $net && abs($sx - $x) > 0.001 && abs($sx - $x) < 0.43} { lappend ::conflicts "$name: $net tap at $x beside its via at $sx" }
            }
        }
        dict lappend span s,$net $x
    }

    # tracks, with a landing where the net rises
    dict for {key value} $span {
        set net [lindex [split $key ,] 1]
        set y [lindex $value 0]
        set xs [lrange $value 2 end]
        if {[info exists ::stretch($name,$net)]} { lappend xs {*}$::stretch($name,$net) }
        if {[info exists riser($net)] && $::track_layer eq "metal2"} {
            lappend xs $riser($net)
            lappend landing($net) $y
            via2 $riser($net) $y
        } elseif {[info exists riser($net)]} {
            set x $riser($net)
            foreach stub $stubs {
                lassign $stub other sx y1 y2 end
                if {$other eq $net} continue
                if {$y < [expr {min($y1, $y2) - 0.3}] || $y > [expr {max($y1, $y2) + 0.3}]} continue
                set clear [expr {abs($end - $y) < 0.01 ? 0.485 : 0.395}]
                if {abs($sx - $x) < $clear} { lappend ::conflicts "$name: $net lands at $x beside $other at $sx" }
            }
            # a stub via of the net close by serves the landing too
            set near 0
            foreach stub $stubs {
                lassign $stub other sx y1 y2 end
                if {$other eq $net && abs($end - $y) < 0.01 && abs($sx - $x) < 0.3} { set near 1 }
            }
            if {!$near} { via1 $x $y h }
            lappend xs $x
            lappend landing($net) $y
            via2 $x $y
        }
        if {[llength $xs] == 0} { continue }
        set xs [lsort -real $xs]
        lappend segments($y) [list [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] $net]
        rect $::track_layer [expr {[lindex $xs 0] - 0.16}] [expr {$y - $::track_half}] [expr {[lindex $xs end] + 0.16}] [expr {$y + $::track_half}]
        # pads of one net closer than metal1 or metal2 spacing are joined
        foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
            if {$right - $left < 0.5} {
                rect metal1 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
                rect metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
            }
        }
        set ::track($name,$net,[lindex [split $key ,] 0]) $y
    }
    foreach y [array names segments] {
        set sorted [lsort -real -index 0 $segments($y)]
        foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
            if {[lindex $right 0] - [lindex $left 1] < 0.14} {
                lappend ::conflicts "$name: track [lindex $left 2] meets [lindex $right 2] at $y"
            }
        }
    }
    set bottom [expr {$yd - $wmax/2.0 - $::drain_gap - $track_pitch * ([llength $drain] - 1) - $::row_margin}]
    set ::row_yd($name) $yd
    return $bottom
}

# metal3 risers from the highest to the lowest landing of each net
proc draw_risers {} {
    global riser landing
    foreach net [array names landing] {
        set ys [lsort -real $landing($net)]
        set x $riser($net)
        rect metal3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.17}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.17}]
        # landings closer than metal3 spacing are joined at pad width
        foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
            if {$high - $low < 1.0} { rect metal3 [expr {$x - 0.165}] $low [expr {$x + 0.165}] $high }
        }
    }
}

# ------------------------------------------------------------------------------
# Bit cell
# ------------------------------------------------------------------------------
# 8T cell in one row: the two write access devices, pull-down, two pull-ups in
# the VDDA well, pull-down, read buffer and read access. Write wordline, q
# gates, qb gates and read wordline follow each other along one gate track.
# Neighbouring stripes of one net are joined by metal1 bars, and the bit lines
# and supplies rise on metal3 through the cell. The taps sit in tap rows.

set cell_height 2.29

# The cell has no taps and no landings, so its tracks sit closer to the devices.
proc draw_bitcell {} {
    global size riser landing cell_height
    set ::gate_gap  0.40
    set ::drain_gap 0.30
    set ::track_half 0.13
    set ::track_layer metal1
    cellname create bitcell
    load bitcell
    set ::parent bitcell
    lassign $size(cell_access) wa la
    lassign $size(cell_pd)     wd ld
    lassign $size(cell_pu)     wu lu
    lassign $size(cell_read)   wr lr
    array unset riser
    array unset landing
    set bottom [row bitcell $cell_height [list \
        [list xwa_qb n $wa $la 1 0.55 {wblb qb}   {wwl}] \
        [list xwa_q  n $wa $la 1 1.55 {wbl q}     {wwl}] \
        [list xpd_qb n $wd $ld 1 2.55 {vss qb}    {q}] \
        [list xpu_qb p $wu $lu 1 3.85 {qb vdda}   {q}] \
        [list xpu_q  p $wu $lu 1 4.90 {vdda q}    {qb}] \
        [list xpd_q  n $wd $ld 1 6.20 {q vss}     {qb}] \
        [list xrb    n $wr $lr 1 7.20 {vss rn}    {qb}] \
        [list xra    n $wr $lr 1 8.20 {rn rbl}    {rwl}] \
    ] {{wwl q qb rwl}} {{q} {qb}} {wblb wbl rbl} {} {rn vdda vss}]
    if {$bottom < -0.001} { error "bitcell bottom at $bottom" }
    set yd $::row_yd(bitcell)

    # cross-coupling jumpers on metal2, in the gaps beside the VDDA well
    foreach {net x} {q 3.19 qb 5.55} {
        set y1 $::track(bitcell,$net,s)
        set y2 $::track(bitcell,$net,g)
        via1 $x $y1 h
        via1 $x $y2 h
        rect metal2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2
    }
    set y $::track(bitcell,qb,g)
    rect metal1 5.39 [expr {$y - 0.13}] 6.36 [expr {$y + 0.13}]
    set y $::track(bitcell,qb,s)
    rect metal1 3.45 [expr {$y - 0.13}] 5.71 [expr {$y + 0.13}]

    # bars between neighbouring stripes, supplies rise from their middle
    foreach {left right} {4.095 4.655 6.42 6.98 7.42 7.98} {
        rect metal1 $left [expr {$yd - 0.13}] $right [expr {$yd + 0.13}]
    }
    foreach x {2.33 4.375 6.7} {
        via1 $x $yd [expr {$x == 2.33 ? "v" : "h"}]
        via2 $x $yd v
    }

    # vertical lines through the cell
    foreach x {0.33 1.33 2.33 4.375 6.7 8.42} {
        rect metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $cell_height
    }
    rect nwell 3.28 0 5.47 $cell_height
    set ::gate_gap  0.42
    set ::drain_gap 0.5
    set ::track_half 0.07
    set ::track_layer metal2
}

# Tap row of the array: substrate taps on both sides of the VDDA well and a
# well tap, each tied to its metal3 line. Two rows keep every device of the
# array within the 15 um of the latch-up rule. A metal1 bar over the well joins
# the two VSS lines, which would otherwise meet only through the substrate.
set tap_height 1.2

proc draw_tap_row {} {
    global tap_height
    cellname create array_tap
    load array_tap
    set ::parent array_tap
    set y 0.4
    foreach {kind x} {p 2.33 n 4.375 p 6.7} {
        tap $kind $x $y
        via1 $x $y h
        via2 $x $y
    }
    rect metal1 2.2 0.72 6.83 0.98
    foreach x {2.33 6.7} { rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] 0.98 }
    foreach x {0.33 1.33 2.33 4.375 6.7 8.42} {
        rect metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $tap_height
    }
    rect nwell 3.28 0 5.47 $tap_height
}

# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------

draw_bitcell
draw_tap_row
cellname create column
load column
set parent column

# array, word 0 next to the periphery, with tap rows above words 3 and 11.
# The array starts 0.4 um up, so that its supply lines end clear of the risers
# that start in the write row.
set array_base 0.4
proc word_y {word local} {
    global cell_height tap_height array_base
    return [expr {$array_base + $tap_height * (($word >= 4) + ($word >= 12)) + $word * $cell_height + $local}]
}
foreach {name y} [list xtap0 [word_y 4 -$tap_height] xtap1 [word_y 12 -$tap_height]] {
    box 0 0 0 0
    getcell array_tap child 0 0 parent 0um [on_grid $y]um
    identify $name
}
for {set word 0} {$word < 16} {incr word} {
    box 0 0 0 0
    getcell bitcell child 0 0 parent 0um [on_grid [word_y $word 0]]um
    identify xcell$word
}

# Metal3 risers are at least 0.63 um apart where they share rows. The
# amplifier's inner nets rise only through neighbouring rows, and the two
# sides of each pair sit mirrored about the middle of the latch.
array unset riser
array unset landing
array set riser {
    wbl  1.33   wblb     0.33   vss      7.3    rbl   8.42   refn   5.54
    vddp 0.4    pre_n    3.0    sae      1.05   source 2.9
    drain_lo 1.75   lo_n 2.9    hi_n     4.74   drain_hi 5.89
}
# the array's own lines join the risers
foreach net {wbl wblb rbl} { lappend landing($net) [expr {$array_base + 0.3}] }

# The REFN riser goes on up into the array between the VDDA and VSS lines, as
# a dummy line that brings C_REFN to C_RBL. Its end was set from the
# extracted column and must be set again when the wiring of either net moves.
lappend landing(refn) [word_y 15 0]

# Rows of the periphery keep 0.5 um between their outer tracks, so that pads
# on facing tracks of two rows clear each other. Rows with no tap on their
# first drain track set drain_gap to 0.3 for their own call.
set row_margin 0.25

# write driver, precharge
lassign $size(write_n)   wn ln
lassign $size(write_p)   wp lp
lassign $size(precharge) wc lc
set drain_gap 0.3
set bottom [row write 0 [list \
    [list xnt n $wn $ln 1 1.55 {wbl vss}   {wblb}] \
    [list xnb n $wn $ln 1 2.55 {vss wblb}  {wdata}] \
    [list xpb p $wp $lp 1 3.8  {wblb vddp} {wdata}] \
    [list xpt p $wp $lp 1 4.8  {vddp wbl}  {wblb}] \
    [list xmp p $wc $lc 1 5.8  {vddp rbl}  {pre_n}] \
] {{wblb} {wdata} {pre_n}} {{wbl rbl} {wblb} {vss} {vddp}} {} {{n vddp 5.58} {p vss 7.0}}]
set drain_gap 0.5
set yd $row_yd(write)

# the array's right VSS line comes down to the VSS track of the write row
set y $track(write,vss,s)
rect metal3 6.55 [expr {$y - 0.165}] 6.85 $array_base
via2 6.7 $y
rect metal2 6.7 [expr {$y - 0.15}] $riser(vss) [expr {$y + 0.15}]
rect metal3 6.7 [expr {$y - 0.165}] $riser(vss) [expr {$y + 0.165}]
rect nwell 3.255 [expr {$track(write,vddp,s) - 0.385}] 6.345 [expr {$yd + $wp/2.0 + 0.5}]

# dummy bit line and reference sampler
lassign $size(dummy_line) wd ld nd
set fd [expr {$wd / $nd}]
lassign $size(sample) ws ls
set top $bottom
set drain_gap 0.3
set bottom [row reference $top [list \
    [list xra_a n $fd $ld 1 1.0 {refn rn} {vss}] \
    [list xra_b n $fd $ld 1 2.0 {rn refn} {vss}] \
    [list xrb_a n $fd $ld 1 3.0 {rn vss}  {vss}] \
    [list xrb_b n $fd $ld 1 4.0 {vss rn}  {vss}] \
    [list xmsample p $ws $ls 1 5.8 {refn vref} {pre_n}] \
] {{vss} {pre_n}} {{rn vref} {vss} {refn}} {} {{p vss 7.0}}]
set drain_gap 0.5
set yd $row_yd(reference)
tap n 6.75 $yd
rect nwell 5.255 [expr {$yd - $ws/2.0 - 0.5}] 7.135 [expr {$yd + $ws/2.0 + 0.5}]

# matched capacitors, two rows crossed as A B over B A
lassign $size(match_cap) wm lm nm
set fm [expr {$wm / $nm}]
foreach {name gates tracks} {
    cap_top    {vss rbl refn vss} {{vss} {rbl} {refn}}
    cap_bottom {vss refn rbl vss} {{vss} {refn} {rbl}}
} {
    set top $bottom
    set bottom [row $name $top [list \
        [list x$name n $fm $lm 4 3.9 {vss vss vss vss vss} $gates] \
    ] $tracks {{vss}} {} {{p vss 7.0}}]
}

# cascode between the two tail switch fingers
lassign $size(sense_cascode) wc lc nc
set fc [expr {$wc / $nc}]
lassign $size(sense_tail) wt lt nt
set ft [expr {$wt / $nt}]
set top $bottom
set bottom [row cascode $top [list \
    [list xmtail_a n $ft $lt 1 1.3 {vss tail}    {sae}] \
    [list xmcas_a  n $fc $lc 1 2.3 {tail source} {vcas}] \
    [list xmcas_b  n $fc $lc 1 3.3 {source tail} {vcas}] \
    [list xmtail_b n $ft $lt 1 4.3 {tail vss}    {sae}] \
] {{vcas} {sae}} {{vss} {tail} {source}} {} {{p vss 7.0}}]

# input pair in common centroid, A B B A, with a dummy at each end
lassign $size(sense_pair) wi li ni
set fi [expr {$wi / $ni}]
set half [expr {$li + 0.29}]
set centre 3.535
set dummy [expr {2 * $half + 0.145 + 0.27 + ($li + 0.58) / 2.0}]
# The drain_lo tracks are stretched past their last stripe, so that
# drain_lo carries as much wiring as drain_hi with its two outer stripes.
set stretch(pair,drain_lo) [list [expr {$centre - $dummy}] [expr {$centre + $dummy}]]
set stretch(sense_n,drain_lo) 1.1
set stretch(sense_p,drain_lo) 0.6

set top $bottom
set bottom [row pair $top [list \
    [list xdummy_l n $fi $li 1 [expr {$centre - $dummy}] {vss vss} {vss}] \
    [list xmin     n $fi $li 4 $centre {drain_hi source drain_lo source drain_hi} {rbl refn refn rbl}] \
    [list xdummy_r n $fi $li 1 [expr {$centre + $dummy}] {vss vss} {vss}] \
] {{vss} {rbl} {refn}} {{vss} {source} {drain_lo} {drain_hi}} {} {{p vss 7.0}}]

# sense amplifier, latch NMOS, the two sides mirrored
lassign $size(sense_latch_n) wn ln
set fn [expr {$wn / [lindex $size(sense_latch_n) 2]}]
set top $bottom
set drain_gap 0.3
set bottom [row sense_n $top [list \
    [list xmn_lo n $fn $ln 2 2.9  {drain_lo lo_n drain_lo} {hi_n hi_n}] \
    [list xmn_hi n $fn $ln 2 4.74 {drain_hi hi_n drain_hi} {lo_n lo_n}] \
] {{hi_n} {lo_n}} {{lo_n hi_n} {drain_lo drain_hi}}]
set drain_gap 0.5

# sense amplifier, PMOS
lassign $size(sense_latch_p) wl ll
lassign $size(sense_reset)   wr lr
set top $bottom
set bottom [row sense_p $top [list \
    [list xmr_dlo p $wr $lr 1 0.9  {vddp drain_lo} {sae}] \
    [list xmr_lo  p $wr $lr 1 1.9  {vddp lo_n}     {sae}] \
    [list xmp_lo  p $wl $ll 1 3.1  {lo_n vddp}     {hi_n}] \
    [list xmp_hi  p $wl $ll 1 4.54 {vddp hi_n}     {lo_n}] \
    [list xmr_hi  p $wr $lr 1 5.74 {hi_n vddp}     {sae}] \
    [list xmr_dhi p $wr $lr 1 6.74 {drain_hi vddp} {sae}] \
] {{lo_n} {hi_n} {sae}} {{vddp} {drain_lo drain_hi} {lo_n hi_n}} {} {{n vddp 3.495}}]
set yd $row_yd(sense_p)
rect nwell 0.28 [expr {$track(sense_p,vddp,s) - 0.385}] 7.385 [expr {$yd + $wl/2.0 + 0.5}]

# Output latch from kit cells. The amplifier outputs drop straight onto the
# inverter inputs, which sit under their risers.
set top $bottom
set y0 [expr {$top - 4.85}]
set kit {
    nor2_1        1.075 {0.23 qb 0.69 q 1.15 clear}
    inv_1         2.455 {0.445 lo_n 0.935 clear}
    tapvpwrvgnd_1 3.835 {}
    inv_1         4.295 {0.445 hi_n 0.935 set}
    nor2_1        5.675 {0.23 q 0.69 qb 1.15 set}
}
set latch_tracks {set clear q qb}
set index 0
foreach net $latch_tracks { set latch_y($net) [expr {$y0 + 3.30 + 0.45 * $index}]; set latch_x($net) {}; incr index }
set number 0
foreach {cell x pins} $kit {
    box 0 0 0 0
    getcell sky130_fd_sc_hd__$cell child 0 0 parent [on_grid $x]um [on_grid $y0]um
    identify xkit$number
    incr number
    foreach {offset net} $pins {
        set px [expr {$x + $offset}]
        set py [expr {$y0 + 1.19}]
        mcon $px $py 0.17
        via1 $px $py v
        if {[info exists riser($net)]} {
            if {abs($riser($net) - $px) > 0.001} { error "latch: $net pin at $px, riser at $riser($net)" }
            via2 $px $py v
            lappend landing($net) $py
            continue
        }
        rect metal2 [expr {$px - 0.07}] $py [expr {$px + 0.07}] $latch_y($net)
        via1 $px $latch_y($net) h
        lappend latch_x($net) $px
    }
}
foreach net $latch_tracks {
    set xs [lsort -real $latch_x($net)]
    rect metal1 [expr {[lindex $xs 0] - 0.16}] [expr {$latch_y($net) - $track_half}] \
        [expr {[lindex $xs end] + 0.16}] [expr {$latch_y($net) + $track_half}]
}
# VGND and VPWR meet their risers on the rails
rect metal1 [expr {$riser(vddp) - 0.16}] [expr {$y0 + 2.48}] 1.2 [expr {$y0 + 2.96}]
rect metal1 6.9 [expr {$y0 - 0.24}] [expr {$riser(vss) + 0.16}] [expr {$y0 + 0.24}]
foreach {net y} [list vddp [expr {$y0 + 2.72}] vss $y0] {
    via1 $riser($net) $y h
    via2 $riser($net) $y
    lappend landing($net) $y
}
set bottom [expr {$y0 - 0.44}]

draw_risers
if {[info exists conflicts]} { error "[join $conflicts \n]" }

# ------------------------------------------------------------------------------
# Ports, in the order of the schematic
# ------------------------------------------------------------------------------

set ports [list \
    q     metal1 3.5 $latch_y(q) \
    qb    metal1 3.5 $latch_y(qb)]
for {set word 0} {$word < 16} {incr word} {
    lappend ports wwl$word metal1 1.0 [word_y $word $track(bitcell,wwl,g)]
}
for {set word 0} {$word < 16} {incr word} {
    lappend ports rwl$word metal1 8.2 [word_y $word $track(bitcell,rwl,g)]
}
lappend ports \
    wdata metal2 3.2  $track(write,wdata,g) \
    pre_n metal2 4.0  $track(write,pre_n,g) \
    sae   metal2 3.8  $track(sense_p,sae,g) \
    vcas  metal2 2.8  $track(cascode,vcas,g) \
    vref  metal2 6.02 $track(reference,vref,s) \
    vddp  metal2 3.0  $track(write,vddp,s) \
    vdda  metal3 4.375 [word_y 0 1.0] \
    vdd   metal1 6.75 $row_yd(reference) \
    vss   metal3 2.33 [word_y 0 1.0]
set index 1
foreach {name layer x y} $ports {
    label_port $name $layer $x $y
    port make $index
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "COLUMN_BBOX [box values]"
file mkdir $out_dir
cd $out_dir
load column
writeall force
gds write column
cd [file dirname [file dirname [file normalize [info script]]]]
quit -noprompt
