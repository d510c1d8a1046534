# every device is drawn in fingers of at most 2 um with shared diffusions,
# each finger's gate contacted at one end only, from a poly bar beside its
# row: each band in four rows about two gate bars; metal2 bridges carry
# each strip over the bars; every non-supply pfet terminal has its own
# metal2 column down to metal3 tracks of its net, and each nfet's gate and
# its drain strips, joined by a metal2 strap, one metal4 column up, so the
# two bands never share a column layer

set output build/gds/lo_core.gds
# the gate bars feed one end of each finger; dunlin.duty_gate reads this
set gate_ends 1
set pitch 0.48
set bar 0.32

# switch drain and the phase on its gate
set switch_phase {bip p0 bqp p90 bin p180 bqn p270}
# two-finger switch units about shared rfmix strips, in the phases' order
# and then back, common centroid, so that each phase's units lie beside the
# next phase's about as often
set switch_pattern {bip bqp bin bqn}

drc off
snap internal
cellname rename (UNNAMED) lo_core

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.18}] [expr {$x + 0.19}] [expr {$y + 0.18}]
    rect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# supply rail on metal1 over a tap strip
proc rail {tap x1 x2 y} {
    rect ${tap}diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect ${tap}diffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}

# one row of fingers from the kit's generator, without gate contacts: first
# strip, strip step and diffusion box about the cell origin, in um; the
# generator centres the row on the origin and spaces a lone finger's strips
# 0.44 um apart, several fingers' 0.48 um, with the diffusion 0.145 um
# beyond the end strips; the cell's box, which for a pfet holds its well,
# must agree; the generator names a cell by a hash of its parameters' values
# alone, which two sizes here share, so each cell is renamed at once
proc finger_cell {model width fingers} {
    global cells
    set key $model/$width/$fingers
    if {[info exists cells($key)]} { return $cells($key) }
    set generated [magic::gencell_makecell sky130::$model w $width l 0.15 nf $fingers \
        guard 0 topc 0 botc 0 min_allc 0]
    set name [string map {. p} [string range $model 14 end]_w${width}_f$fingers]
    cellname rename $generated $name
    load $name
    select top cell
    lassign [lmap value [box values] {expr {$value / 200.0}}] x1 y1 x2 y2
    select clear
    load lo_core
    set step [expr {$fingers > 1 ? 0.48 : 0.44}]
    set first [expr {-$fingers * $step / 2}]
    set edge [expr {$fingers * $step / 2 + 0.145}]
    if {abs($x1 + $x2) > 0.006 || abs($y1 + $y2) > 0.006} { error "$name is not centred on its origin" }
    if {[string match *nfet* $model] && abs($x2 - $edge) > 0.006} { error "$name: strips are not $step um apart" }
    if {$x2 < $edge - 0.006} { error "$name is narrower than its strips" }
    set cells($key) [list $name $first $step [expr {-$edge}] [expr {-$width / 2}] $edge [expr {$width / 2}]]
    return $cells($key)
}

# model, length, total width and fingers of each schematic device, by instance
# name, and of each switch, by drain; the script draws no size of its own
foreach {netlist key} {build/netlist/divider.spice name build/netlist/mixer.spice drain} {
    set file [open $netlist]
    foreach line [split [read $file] \n] {
        if {[regexp {^X(\S+) (\S+) \S+ \S+ \S+ (sky130_fd_pr__\S+) L=(\S+) W=(\S+) nf=(\d+)} \
                $line -> name drain model length width fingers]} {
            if {$length != 0.15} { error "$name: the strips are spaced for l = 0.15, not $length" }
            set each [expr {double($width) / $fingers}]
            if {$each > 2.0 + 1e-9} { error "$name: fingers of $each um, over 2 um" }
            if {abs($each * 100 - round($each * 100)) > 1e-6} {
                error "$name: fingers of $each um are off the 10 nm grid"
            }
            dict set sizes [set $key] [list $model [expr {round($each * 100) / 100.0}] $fingers]
        }
    }
    close $file
}

# row slots of each band from the channel outwards: the bar each row sits
# on and its side of it, 1 towards the rail
set slots(p) {{0 -1} {0 1} {1 -1} {1 1}}
set slots(n) $slots(p)

# a device: band (p or n), instance, source, drain and gate nets; its
# fingers share the most rows of the band that leave two or more fingers a
# row, the spare fingers on the rows nearest the channel; strips alternate
# source and drain from strip 0, beside the gate column
proc device {band name source drain gate} {
    global sizes slots
    lassign [dict get $sizes $name] model width fingers
    for {set rows [llength $slots($band)]} {$rows > 1} {incr rows -1} {
        if {$fingers / $rows >= 2} break
    }
    set counts [lmap k [lsearch -all [lrepeat $rows 0] 0] {
        expr {$fingers / $rows + ($k < $fingers % $rows)}
    }]
    set strips {}
    for {set i 0} {$i <= [lindex $counts 0]} {incr i} { lappend strips [expr {$i % 2 ? $drain : $source}] }
    set step [lindex [finger_cell $model $width [lindex $counts 0]] 2]
    dict create band $band name $name model $model width $width counts $counts \
        strips $strips gate $gate step $step
}

# pitches from a device's end strip to its gate column: an nfet whose
# drain column is its end strip keeps its metal4 0.96 um from the gate's
proc gate_gap {d} {
    expr {[dict get $d band] eq "n" && [llength [dict get $d strips]] == 2 ? 2 : 1}
}

# a group: the devices of each band placed left to right from the group's
# edge, gate column first; returns the devices with strip 0, direction and
# gate column in the group's frame, and each band's width; devices of unlike
# finger width or threshold may not share a strip, and none here are alike
proc group {devices} {
    global pitch
    set end(p) 0.0
    set end(n) 0.0
    set placed {}
    foreach d $devices {
        set band [dict get $d band]
        set x0 [expr {$end($band) + $pitch}]
        lappend placed [dict merge $d [dict create x0 $x0 direction 1 gate_x $end($band)]]
        set last [expr {$x0 + [dict get $d step] * [lindex [dict get $d counts] 0]}]
        set end($band) [expr {$last + $pitch * [gate_gap $d]}]
    }
    list $placed [dict create p [expr {max($end(p) - $pitch, 0)}] n [expr {max($end(n) - $pitch, 0)}]]
}

# the input stage and the shared pfet, whose gate it drives
proc input {line other} {
    group [list \
        [device p MP_${line}_input vdd ${line}_buffered $other] \
        [device p MP_shared_$line vdd shared_$line ${line}_buffered] \
        [device n MN_${line}_input vss ${line}_buffered $other]]
}

# a nor gate and its two drivers, the nor at the end towards the centre
proc phase_slice {phase line} {
    group [list \
        [device p MP_phase$phase vdd p$phase drive$phase] \
        [device p MP_drive$phase vdd drive$phase nor$phase] \
        [device p MP_nor${phase}_enable shared_$line nor$phase e$phase] \
        [device n MN_phase$phase vss p$phase drive$phase] \
        [device n MN_drive$phase vss drive$phase nor$phase] \
        [device n MN_nor${phase}_lo vss nor$phase ${line}_buffered] \
        [device n MN_nor${phase}_enable vss nor$phase e$phase]]
}

# one half of a nor sr latch: enable = nor(nor input, other enable), and
# the lift nmos from vdd, gated by the nor that sets this enable high; its
# vdd strips rise to a vdd track under the others, which a column from a vdd
# strip of the stack pfet joins to the rail
proc latch_half {enable nor other lift} {
    group [list \
        [device p MP_${enable}_a vdd ${enable}_stack $nor] \
        [device p MP_${enable}_b ${enable}_stack $enable $other] \
        [device n MN_${enable}_a vss $enable $nor] \
        [device n MN_${enable}_b vss $enable $other] \
        [device n MN_${enable}_lift vdd $enable $lift]]
}

# weak inverters from this line to the other; lop's names end in p, lon's in n
proc skew {line other} {
    set end [string index $line end]
    group [list \
        [device p MP_skew_buffered_$end vdd ${other}_buffered ${line}_buffered] \
        [device n MN_skew_buffered_$end vss ${other}_buffered ${line}_buffered]]
}

# placed devices: final x of strip 0 and of the gate column, and direction
# of the strips; a group in direction -1 is the mirror image of itself
# within each band's width, from that band's edge
set placed {}
proc place {group edges direction} {
    global placed
    lassign $group devices widths
    foreach d $devices {
        set band [dict get $d band]
        set x [dict get $edges $band]
        if {$direction > 0} {
            dict set d x0 [expr {$x + [dict get $d x0]}]
            dict set d gate_x [expr {$x + [dict get $d gate_x]}]
        } else {
            set w [dict get $widths $band]
            dict set d x0 [expr {$x + $w - [dict get $d x0]}]
            dict set d gate_x [expr {$x + $w - [dict get $d gate_x]}]
            dict set d direction [expr {-[dict get $d direction]}]
        }
        lappend placed $d
    }
}

# one half from its outer edge: the input stage and shared pfet, the two
# slices as copies of each other, then both latch halves, each taking the
# nor output of the slice in its own order, and the deskew inverters at the
# centre; the enables, which cross to the other half's slices, start at the
# centre; groups start at the same x in both bands; the lon half is the
# mirror image of the lop half
set halves {
    lop lon 270 90 {e0 nor270 e180 nor90} {e180 nor90 e0 nor270}
    lon lop 0 180 {e90 nor0 e270 nor180} {e270 nor180 e90 nor0}
}
set spacing 0.96
foreach {line other outer inner latch_outer latch_inner} $halves {
    set parts($line) [list [input $line $other] [phase_slice $outer $line] \
        [phase_slice $inner $line] [latch_half {*}$latch_outer] [latch_half {*}$latch_inner] \
        [skew $line $other]]
}
proc widest {group} { tcl::mathfunc::max {*}[dict values [lindex $group 1]] }
set edges {}
set x 0.0
foreach group $parts(lop) {
    lappend edges $x
    set x [expr {$x + [widest $group] + $spacing}]
}
set half [expr {$x - $spacing}]
set total [expr {2 * $half + $spacing}]
set centre [expr {$total / 2}]
foreach line {lop lon} sign {1 -1} {
    foreach group $parts($line) edge $edges {
        if {$sign > 0} {
            place $group [list p $edge n $edge] 1
        } else {
            set widths [lindex $group 1]
            place $group [dict map {band width} $widths {expr {$total - $edge - $width}}] -1
        }
    }
}

# columns: band, net, x, kind and height of the pad above the gate bar, of
# each strip off the rails and of each gate; each phase drops to its switch
# track from its nfet's middle drain strip
proc device_columns {d} {
    global pitch bar
    dict with d {}
    set out [expr {$band eq "p" ? 1 : -1}]
    # pads at the channel-side end of the row nearest the channel
    set height [expr {-$out * ($bar + $width - 0.16)}]
    set list [list [list $band $gate $gate_x gate 0.0 {}]]
    set xs {}
    foreach net $strips i [lsearch -all $strips *] {
        if {$net in {vdd vss}} continue
        set x [expr {$x0 + $direction * $step * $i}]
        if {$band eq "p"} {
            lappend list [list $band $net $x strip $height {}]
        } else {
            lappend xs $x
        }
    }
    if {$band eq "n"} {
        set net [lindex $strips 1]
        set kind [expr {[string match MN_phase* $name] ? "drop" : "strip"}]
        lappend list [list $band $net [lindex $xs 0] $kind $height $xs]
    }
    return $list
}
set columns [concat {*}[lmap d $placed {device_columns $d}]]

# tracks: the lop half's own nets packed left edge first and the lon half's
# nets on the mirror-image tracks; each buffered line on its half's
# mirrored track, with a short stub across the centre to the other half's
# deskew inverter; the enables, which cross from a latch to the other
# half's slices, in pairs of near mirror images
set enables {e0 e90 e180 e270}
foreach c $columns {
    lassign $c band net x kind
    lappend terminals($net) $x
}
set stubs {}
foreach net [array names terminals] {
    if {$net in $enables} continue
    set left [lmap x $terminals($net) {expr {$x < $centre ? $x : [continue]}}]
    set right [lmap x $terminals($net) {expr {$x > $centre ? $x : [continue]}}]
    if {[llength $left] && [llength $right]} {
        # own half: the side with more terminals; the stub joins the other
        # side's terminals to the own side's one nearest the centre
        if {[llength $left] > [llength $right]} {
            set own $left
            set joint [tcl::mathfunc::max {*}$left]
            set stub [concat $right $joint]
        } else {
            set own $right
            set joint [tcl::mathfunc::min {*}$right]
            set stub [concat $left $joint]
        }
        set span($net) [list [tcl::mathfunc::min {*}$own] [tcl::mathfunc::max {*}$own]]
        set span($net/stub) [list [tcl::mathfunc::min {*}$stub] [tcl::mathfunc::max {*}$stub]]
        set joints($net) $joint
        lappend stubs $net
    } else {
        set span($net) [list [tcl::mathfunc::min {*}$terminals($net)] \
            [tcl::mathfunc::max {*}$terminals($net)]]
    }
}

# left edge packing of the lop half, mirrored; nets that only pfets reach
# are packed on tracks of their own
foreach c $columns {
    lassign $c band net
    if {$band eq "n"} { set mixed($net) 1 }
}
set track_end {}
set track_kind {}
foreach entry [lsort -real -index 1 [lmap net [array names span] {
    expr {[string match */stub $net] || [lindex $span($net) 0] > $centre ? [continue] : \
        [list $net [lindex $span($net) 0]]}
}]] {
    set net [lindex $entry 0]
    set kind [info exists mixed($net)]
    lassign $span($net) low high
    set free -1
    for {set i 0} {$i < [llength $track_end]} {incr i} {
        if {[lindex $track_end $i] + 1.0 < $low && [lindex $track_kind $i] == $kind} { set free $i; break }
    }
    if {$free < 0} {
        set free [llength $track_end]
        lappend track_end 0
        lappend track_kind $kind
    }
    lset track_end $free [expr {max($high, $low + 0.6)}]
    set track($net) $free
}
set local [llength $track_end]
foreach net [array names span] {
    if {[string match */stub $net] || [info exists track($net)]} continue
    lassign $span($net) low high
    foreach other [array names track] {
        lassign $span($other) other_low other_high
        if {abs($other_low - ($total - $high)) < 0.001 && abs($other_high - ($total - $low)) < 0.001} {
            set track($net) $track($other)
        }
    }
    if {![info exists track($net)]} { error "$net has no mirror image in the lop half" }
}

# enables: each paired with its nearest mirror image, both stretched to
# the union of their mirrored spans
foreach net $enables {
    set span($net) [list [tcl::mathfunc::min {*}$terminals($net)] [tcl::mathfunc::max {*}$terminals($net)]]
}
proc mirror_distance {net other} {
    global span total
    lassign $span($net) low high
    lassign $span($other) other_low other_high
    expr {abs($other_low - ($total - $high)) + abs($other_high - ($total - $low))}
}
set enable_order {}
foreach net $enables {
    if {$net in $enable_order} continue
    set others [lmap other $enables {expr {$other eq $net || $other in $enable_order ? [continue] : $other}}]
    set partner [lindex [lsort -real -index 1 [lmap other $others {list $other [mirror_distance $net $other]}]] 0 0]
    lassign $span($net) low high
    lassign $span($partner) other_low other_high
    set low [expr {min($low, $total - $other_high)}]
    set high [expr {max($high, $total - $other_low)}]
    set span($net) [list $low $high]
    set span($partner) [list [expr {$total - $high}] [expr {$total - $low}]]
    lappend enable_order $net $partner
}
# the second pair reversed, so that each pair's tracks hold the same
# neighbours in mirror image
set enable_order [concat [lrange $enable_order 0 1] [lreverse [lrange $enable_order 2 3]]]
# the order from the pfet band: stubs, the local tracks that only pfets
# reach, the buffered lines' track, above every enable so that the columns
# crossing it are mirror images, then the other local tracks with an enable
# after each, in the order whose tracks beside the enables and below the
# buffered lines run along them least
set buffered [lindex [lsort [array names joints]] 0]
set first $track($buffered)
foreach c $columns {
    lassign $c band net
    if {$band eq "n" && [info exists track($net)]} { set reached($track($net)) 1 }
}
proc beside {net i} {
    global span track enables
    if {[string match local* $net]} {
        set length 0.0
        foreach other [array names track] {
            if {![string match */stub $other] && $other ni $enables && $track($other) == [string range $net 5 end]} {
                lassign $span($other) low high
                set length [expr {$length + [beside_span $low $high $i]}]
            }
        }
        return $length
    }
    lassign $span($net) low high
    beside_span $low $high $i
}
proc beside_span {low high i} {
    global span track enables
    set length 0.0
    foreach other [array names track] {
        if {[string match */stub $other] || $other in $enables || $track($other) != $i} continue
        lassign $span($other) other_low other_high
        set length [expr {$length + max(0, min($high, $other_high) - max($low, $other_low))}]
    }
    return $length
}
proc permutations {list} {
    if {[llength $list] < 2} { return [list $list] }
    set all {}
    foreach item $list {
        foreach rest [permutations [lsearch -all -inline -not -exact $list $item]] {
            lappend all [concat $item $rest]
        }
    }
    return $all
}
set top [lmap i [lsearch -all [lrepeat $local 0] 0] {
    expr {$i == $first || [info exists reached($i)] ? [continue] : $i}
}]
set others [lmap i [lsearch -all [lrepeat $local 0] 0] {
    expr {$i == $first || $i in $top ? [continue] : $i}
}]
set best {}
foreach candidate [permutations $others] {
    set cost [beside local$first [lindex $candidate 0]]
    foreach net $enable_order i {0 1 2 3} {
        foreach neighbour [lrange $candidate $i [expr {$i + 1}]] {
            set cost [expr {$cost + [beside $net $neighbour]}]
        }
    }
    if {$best eq "" || $cost < $best_cost - 1e-6} {
        set best $candidate
        set best_cost $cost
    }
}
set slot 0
foreach net [lsort $stubs] {
    set track($net/stub) $slot
    incr slot
}
foreach i [concat $top $first] {
    set position($i) $slot
    incr slot
}
if {[llength $best] < 4} { error "[llength $best] local tracks cannot part the four enables" }
foreach i $best net $enable_order {
    set position($i) $slot
    incr slot
    if {$net ne ""} { set position($net) $slot; incr slot }
}
foreach net [array names track] {
    if {[string match */stub $net] || $net in $enables} continue
    set track($net) $position($track($net))
}
foreach net $enable_order { set track($net) $position($net) }
set index $slot
# the vdd track of the lift nmos, lowest of all, under every pfet column
set vdd_track $index
set tracks [expr {$index + 1}]

# the tracks a column lands on: its net's piece on its side, and the stub
# where the column is the stub's or its joint
proc landings {net x} {
    global track span joints centre
    set list {}
    if {[info exists track($net/stub)]} {
        lassign $span($net) low high
        if {$x >= $low - 0.001 && $x <= $high + 0.001} { lappend list $track($net) }
        if {$x < $low - 0.001 || $x > $high + 0.001 || abs($x - $joints($net)) < 0.001} {
            lappend list $track($net/stub)
        }
    } else {
        lappend list $track($net)
    }
    return $list
}

proc band_width {band} {
    global placed
    tcl::mathfunc::max {*}[lmap d $placed {
        expr {[dict get $d band] eq $band ? [dict get $d width] : [continue]}
    }]
}

# heights, from the nfet gate bar at 0; the pfet bars are bar(p,0) nearest
# the channel and bar(p,1), with 0.5 um between their facing rows
set n_width [band_width n]
set p_width [band_width p]
set bars(n) [list 0.0 [expr {-2 * ($bar + $n_width) - 0.5}]]
set vss_y [expr {[lindex $bars(n) 1] - $bar - $n_width - 0.65}]
set stack_y [expr {$bar + $n_width + 0.65}]
set track_low [expr {$stack_y + 1.0}]
proc track_y {index} {
    global track_low tracks
    expr {$track_low + 0.8 * ($tracks - 1 - $index)}
}
set p_low [expr {[track_y 0] + 0.7 + $bar + $p_width}]
set bars(p) [list $p_low [expr {$p_low + 2 * ($bar + $p_width) + 0.5}]]
set vdd_y [expr {[lindex $bars(p) 1] + $bar + $p_width + 0.65}]
set rail(p) $vdd_y
set rail(n) $vss_y
# phase tracks from the top, the q pair outside and the i pair inside, so
# that both pairs' columns have the same length, with a vss guard track
# beside each, so that no phase runs beside another: one that falls as the
# next rises would slow that rise
set phase_pitch 0.8
set phase_nets {p270 p0 p180 p90}
set guard_y {}
foreach i {0 1 2 3 4} { lappend guard_y [expr {$vss_y - 1.2 - 2 * $phase_pitch * $i}] }
foreach net $phase_nets i {0 1 2 3} { set phase_track($net) [expr {[lindex $guard_y $i] - $phase_pitch}] }
set switch_top [expr {[lindex $guard_y end] - 1.4}]

# a device: its rows from the generator, the gate bars beside them, each
# strip's rows joined over the bars and a supply strip on to its rail, and
# the gate column; a rail lies in direction out from every bar
load lo_core
set vdd_risers {}
set vdd_taps {}
proc draw_device {d} {
    global pitch bar bars slots rail vdd_risers vdd_taps
    dict with d {}
    set out [expr {$band eq "p" ? 1 : -1}]
    set used {}
    foreach fingers $counts slot [lrange $slots($band) 0 [expr {[llength $counts] - 1}]] {
        lassign $slot index side
        lassign [finger_cell $model $width $fingers] cell first step dx1 dy1 dx2 dy2
        set y_bar [lindex $bars($band) $index]
        set near [expr {$y_bar + $side * $out * $bar}]
        set far [expr {$y_bar + $side * $out * ($bar + $width)}]
        set x_left [expr {min($x0, $x0 + $direction * $step * $fingers)}]
        box 0 0 0 0
        getcell $cell child 0 0 parent [um [expr {$x_left - $first}]] [um [expr {min($near, $far) - $dy1}]]
        # poly from each finger to its bar
        for {set i 0} {$i < $fingers} {incr i} {
            set fx [expr {$x_left + $step * ($i + 0.5)}]
            rect poly [expr {$fx - 0.075}] $y_bar [expr {$fx + 0.075}] [expr {$near - $side * $out * 0.05}]
        }
        dict lappend reach $index $fingers
        if {$index ni $used} { lappend used $index }
    }
    # each bar: poly with contacts between fingers, local interconnect and
    # metal1 out to the gate column
    foreach index $used {
        set fingers [tcl::mathfunc::max {*}[dict get $reach $index]]
        set y [lindex $bars($band) $index]
        set x_left [expr {min($x0, $x0 + $direction * $step * $fingers)}]
        set contacts {}
        for {set i 1} {$i < $fingers} {incr i} { lappend contacts [expr {$x_left + $step * $i}] }
        if {$fingers == 1} { set contacts [list [expr {$x_left + $step / 2}]] }
        set c1 [lindex $contacts 0]
        set c2 [lindex $contacts end]
        rect poly [expr {min($c1 - 0.165, $x_left + 0.165)}] [expr {$y - 0.165}] \
            [expr {max($c2 + 0.165, $x_left + $step * $fingers - 0.165)}] [expr {$y + 0.165}]
        rect locali [expr {$c1 - 0.165}] [expr {$y - 0.085}] [expr {$c2 + 0.165}] [expr {$y + 0.085}]
        foreach c $contacts {
            rect polycont [expr {$c - 0.085}] [expr {$y - 0.085}] [expr {$c + 0.085}] [expr {$y + 0.085}]
            rect viali [expr {$c - 0.085}] [expr {$y - 0.085}] [expr {$c + 0.085}] [expr {$y + 0.085}]
        }
        rect m1 [expr {min($c1 - 0.145, $gate_x)}] [expr {$y - 0.115}] \
            [expr {max($c2 + 0.145, $gate_x)}] [expr {$y + 0.115}]
    }
    set ys [lmap index $used {lindex $bars($band) $index}]
    rect m1 [expr {$gate_x - 0.115}] [tcl::mathfunc::min {*}$ys] [expr {$gate_x + 0.115}] [tcl::mathfunc::max {*}$ys]
    via1 $gate_x [lindex $bars($band) 0]
    # strips: from the centre of the row nearest the channel out to the
    # farthest row that holds the strip, or to the rail for a supply
    foreach net $strips i [lsearch -all $strips *] {
        set x [expr {$x0 + $direction * $step * $i}]
        set rows [llength [lmap fingers $counts {expr {$i <= $fingers ? 1 : [continue]}}]]
        set from [row_centre $band $width 0]
        # a band's supply strip runs to its rail; a vdd strip of an nfet
        # rises to the vdd track instead
        set supply [expr {($band eq "p" && $net eq "vdd") || ($band eq "n" && $net eq "vss")}]
        set to [expr {$supply ? $rail($band) : [row_centre $band $width [expr {$rows - 1}]]}]
        set y $from
        foreach index $used {
            set y_bar [lindex $bars($band) $index]
            if {($y_bar - $from) * ($y_bar - $to) >= 0} continue
            rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$y_bar - $out * $bar}]
            via1 $x [expr {$y_bar - $out * 0.48}]
            via1 $x [expr {$y_bar + $out * 0.48}]
            rect m2 [expr {$x - 0.13}] [expr {$y_bar - $out * 0.48}] [expr {$x + 0.13}] [expr {$y_bar + $out * 0.48}]
            set y [expr {$y_bar + $out * $bar}]
        }
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $to
        set pad [expr {[lindex $bars($band) 0] - $out * ($bar + $width - 0.16)}]
        if {!$supply} { via1 $x $pad }
        if {$band eq "n" && $net eq "vdd"} { lappend vdd_risers [list $x $pad] }
        if {$band eq "p" && $i == 0 && [string match MP_e*_a $name]} {
            via1 $x $pad
            lappend vdd_taps [list $x $pad]
        }
    }
}

proc row_centre {band width slot} {
    global slots bars bar
    lassign [lindex $slots($band) $slot] index side
    set out [expr {$band eq "p" ? 1 : -1}]
    expr {[lindex $bars($band) $index] + $side * $out * ($bar + $width / 2)}
}

# a column from its pad to its tracks: metal2 down from the pfet band; for
# the nfet band, metal2 up from each pad to a strap, and metal4 from the
# stack over the strap
proc draw_column {band net x from drop pads} {
    global stack_y phase_track
    set ys [lmap index [landings $net $x] {track_y $index}]
    if {$band eq "p"} {
        set low [tcl::mathfunc::min {*}$ys]
        rect m2 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $low
        foreach y $ys { via2 $x $y }
        return
    }
    set strap [expr {$stack_y - 0.25}]
    if {![llength $pads]} { set pads [list $x] }
    foreach pad $pads {
        rect m2 [expr {$pad - 0.13}] $from [expr {$pad + 0.13}] $strap
    }
    rect m2 [expr {[tcl::mathfunc::min {*}$pads] - 0.13}] [expr {$strap - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$pads] + 0.13}] [expr {$strap + 0.13}]
    via2 $x $strap
    rect m3 [expr {$x - 0.19}] [expr {$stack_y - 0.5}] [expr {$x + 0.19}] [expr {$stack_y + 0.5}]
    via3 $x [expr {$stack_y + 0.25}]
    set bottom [expr {$stack_y + 0.25}]
    if {$drop} {
        set bottom $phase_track($net)
        via3 $x $bottom
    }
    rect m4 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] [tcl::mathfunc::max {*}$ys]
    foreach y $ys { via3 $x $y }
}

foreach d $placed { draw_device $d }
foreach c $columns {
    lassign $c band net x kind height pads
    draw_column $band $net $x [expr {[lindex $bars($band) 0] + $height}] [expr {$kind eq "drop"}] $pads
}

# each lift nmos's vdd strip up to the vdd track, joined there to the
# nearest stack pfet's vdd column
set lift_y [expr {[track_y $vdd_track]}]
foreach riser $vdd_risers {
    lassign $riser x pad
    set tap [lindex [lsort -real -index 1 [lmap t $vdd_taps {list $t [expr {abs([lindex $t 0] - $x)}]}]] 0 0]
    lassign $tap tap_x tap_pad
    rect m2 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] $lift_y
    rect m2 [expr {$tap_x - 0.13}] $lift_y [expr {$tap_x + 0.13}] $tap_pad
    via2 $x $lift_y
    via2 $tap_x $lift_y
    rect m3 [expr {min($x, $tap_x) - 0.3}] [expr {$lift_y - 0.18}] [expr {max($x, $tap_x) + 0.3}] [expr {$lift_y + 0.18}]
}

foreach net [array names track] {
    lassign $span($net) low high
    set x1 [expr {$low - 0.3}]
    set x2 [expr {max($high + 0.3, $x1 + 1.0)}]
    set y [track_y $track($net)]
    rect m3 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
}

set left -0.6
set right [expr {$total + 0.6}]
rail nsub $left $right $vdd_y
rail psub $left $right $vss_y
rect nwell [expr {$left - 0.3}] [expr {[lindex $bars(p) 0] - $bar - $p_width - 0.3}] \
    [expr {$right + 0.3}] [expr {$vdd_y + 0.6}]

# switch row: two-finger units of the pattern, each unit's drain between
# two rfmix strips that it shares with its neighbours, and a dummy finger at
# each end
lassign [dict get $sizes bip] model width fingers
set units [expr {$fingers / 2}]
if {$fingers % 4} { error "switches of $fingers fingers do not fill the pattern" }
set switch_order [concat [lrepeat [expr {$units / 2}] {*}$switch_pattern] \
    [lrepeat [expr {$units / 2}] {*}[lreverse $switch_pattern]]]
lassign [finger_cell $model $width 2] unit_cell unit_first unit_step dx1 dy1 dx2 dy2
lassign [finger_cell $model $width 1] dummy_cell dummy_first dummy_step
set last [expr {2 * [llength $switch_order]}]
set switch_x0 [expr {$centre - $unit_step * $last / 2}]
proc switch_strip {j} {
    global switch_x0 unit_step
    expr {$switch_x0 + $unit_step * $j}
}
set switch_bottom [expr {$switch_top - $width}]
set switch_bar [expr {$switch_top + $bar}]
set rfmix_y [expr {$switch_bottom - 0.8}]
set drain_y [expr {$rfmix_y - 1.3}]
set drain_nets {bip bqp bin bqn}
foreach net $drain_nets i {0 1 2 3} { set drain_track($net) [expr {$drain_y - 0.8 * $i}] }

proc switch_gate {x} {
    global switch_top switch_bar
    rect poly [expr {$x - 0.165}] [expr {$switch_bar - 0.165}] [expr {$x + 0.165}] [expr {$switch_bar + 0.165}]
    rect locali [expr {$x - 0.165}] [expr {$switch_bar - 0.085}] [expr {$x + 0.165}] [expr {$switch_bar + 0.085}]
    rect polycont [expr {$x - 0.085}] [expr {$switch_bar - 0.085}] [expr {$x + 0.085}] [expr {$switch_bar + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$switch_bar - 0.085}] [expr {$x + 0.085}] [expr {$switch_bar + 0.085}]
}

set switch_gates {}
set middle [expr {($switch_top + $switch_bottom) / 2}]
foreach drain $switch_order i [lsearch -all $switch_order *] {
    set x [switch_strip [expr {2 * $i + 1}]]
    box 0 0 0 0
    getcell $unit_cell child 0 0 parent [um [expr {$x - $unit_step - $unit_first}]] [um [expr {$switch_bottom - $dy1}]]
    set phase [dict get $switch_phase $drain]
    foreach fx [list [expr {$x - $unit_step / 2}] [expr {$x + $unit_step / 2}]] {
        rect poly [expr {$fx - 0.075}] [expr {$switch_top - 0.05}] [expr {$fx + 0.075}] $switch_bar
    }
    rect poly [expr {$x - $unit_step / 2 - 0.075}] [expr {$switch_bar - 0.165}] \
        [expr {$x + $unit_step / 2 + 0.075}] [expr {$switch_bar + 0.165}]
    switch_gate $x
    # gate up to its phase track, beside the contact; drain down to its track
    rect m1 [expr {$x - 0.145}] [expr {$switch_bar - 0.115}] [expr {$x + 0.145}] [expr {$switch_bar + 0.56}]
    via1 $x [expr {$switch_bar + 0.4}]
    rect m2 [expr {$x - 0.13}] [expr {$switch_bar + 0.4}] [expr {$x + 0.13}] $phase_track($phase)
    via2 $x $phase_track($phase)
    lappend switch_gates $x
    via1 $x $middle
    rect m2 [expr {$x - 0.13}] $middle [expr {$x + 0.13}] $drain_track($drain)
    via2 $x $drain_track($drain)
}
# rfmix strips down to the rfmix rail
for {set j 0} {$j <= $last} {incr j 2} {
    set x [switch_strip $j]
    rect m1 [expr {$x - 0.115}] $switch_bottom [expr {$x + 0.115}] $rfmix_y
}
# end dummies: strips and gate on rfmix, which drops them from the
# comparison; the substrate tap beside each
set riser 0.5
set taps {}
set switch_left [expr {[switch_strip 0] - $dummy_step - $riser - 0.115}]
set switch_right [expr {[switch_strip $last] + $dummy_step + $riser + 0.115}]
foreach x [list [switch_strip 0] [switch_strip $last]] side {-1 1} {
    set outer [expr {$x + $side * $dummy_step}]
    set fx [expr {$x + $side * $dummy_step / 2}]
    box 0 0 0 0
    getcell $dummy_cell child 0 0 parent [um [expr {min($x, $outer) - $dummy_first}]] \
        [um [expr {$switch_bottom - $dy1}]]
    rect m1 [expr {$outer - 0.115}] $switch_bottom [expr {$outer + 0.115}] $rfmix_y
    rect poly [expr {$fx - 0.075}] [expr {$switch_top - 0.05}] [expr {$fx + 0.075}] $switch_bar
    switch_gate $fx
    set gx [expr {$outer + $side * $riser}]
    rect m1 [expr {$fx - 0.145 * $side}] [expr {$switch_bar - 0.115}] [expr {$gx + 0.115 * $side}] [expr {$switch_bar + 0.115}]
    rect m1 [expr {$gx - 0.115}] $rfmix_y [expr {$gx + 0.115}] [expr {$switch_bar + 0.115}]
    set tap [expr {$outer + $side * 1.2}]
    lappend taps $tap
    rect psubdiff [expr {$tap - 0.25}] $switch_bottom [expr {$tap + 0.25}] $switch_top
    rect locali [expr {$tap - 0.2}] $switch_bottom [expr {$tap + 0.2}] $switch_top
    rect psubdiffcont [expr {$tap - 0.085}] [expr {$switch_bottom + 0.2}] [expr {$tap + 0.085}] [expr {$switch_top - 0.2}]
    rect viali [expr {$tap - 0.085}] [expr {$switch_bottom + 0.3}] [expr {$tap + 0.085}] [expr {$switch_top - 0.3}]
    rect m1 [expr {$tap - 0.25}] $switch_bottom [expr {$tap + 0.25}] $vss_y
}
rect m1 $switch_left [expr {$rfmix_y - 0.4}] $switch_right [expr {$rfmix_y + 0.4}]

# phase and drain tracks of equal length over the switches and drops
set drops [lmap c $columns {expr {[lindex $c 3] eq "drop" ? [lindex $c 2] : [continue]}}]
set phase_low [tcl::mathfunc::min {*}$switch_gates {*}$drops]
set phase_high [tcl::mathfunc::max {*}$switch_gates {*}$drops]
foreach y [concat [lmap net $phase_nets {set phase_track($net)}] $guard_y] {
    rect m3 [expr {$phase_low - 0.3}] [expr {$y - 0.18}] [expr {$phase_high + 0.3}] [expr {$y + 0.18}]
}
# the upper guard up to the vss rail at its ends, the lower one on the
# taps, the others joined to them at their ends
foreach x [list [expr {$phase_low - 0.1}] [expr {$phase_high + 0.1}]] {
    via2 $x [lindex $guard_y 0]
    rect m2 [expr {$x - 0.13}] [lindex $guard_y 0] [expr {$x + 0.13}] $vss_y
    via1 $x $vss_y
}
foreach x $taps {
    via2 $x [lindex $guard_y end]
    via1 $x [lindex $guard_y end]
}
foreach x [list [expr {$phase_low - 0.1}] [expr {$phase_high + 0.1}]] {
    rect m2 [expr {$x - 0.13}] [lindex $guard_y end] [expr {$x + 0.13}] [lindex $guard_y 0]
    foreach y $guard_y { via2 $x $y }
}
foreach net $drain_nets {
    rect m3 [expr {[switch_strip 1] - 0.3}] [expr {$drain_track($net) - 0.18}] \
        [expr {[switch_strip [expr {$last - 1}]] + 0.3}] [expr {$drain_track($net) + 0.18}]
}

# ports and the nets that benches probe, labelled on metal
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make
}
pin vdd m1 $left [expr {$vdd_y - 0.4}] [expr {$left + 1.0}] [expr {$vdd_y + 0.4}]
pin vss m1 $left [expr {$vss_y - 0.4}] [expr {$left + 1.0}] [expr {$vss_y + 0.4}]
pin rfmix m1 $switch_left [expr {$rfmix_y - 0.4}] [expr {$switch_left + 1.0}] [expr {$rfmix_y + 0.4}]
foreach net $drain_nets {
    set y $drain_track($net)
    pin $net m3 [expr {[switch_strip 1] - 0.3}] [expr {$y - 0.18}] \
        [expr {[switch_strip 1] + 0.3}] [expr {$y + 0.18}]
}
foreach net {lop lon e0 e90 e180 e270 nor0 nor90 nor180 nor270
        lop_buffered lon_buffered p0 p90 p180 p270} {
    set low [lindex $span($net) 0]
    set y [track_y $track($net)]
    pin $net m3 [expr {$low - 0.3}] [expr {$y - 0.18}] [expr {$low + 0.3}] [expr {$y + 0.18}]
}

select top cell
puts "lo_core: [llength $placed] divider devices, [llength $switch_order] switch units,\
    $tracks channel tracks, bbox [box values]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
