# every non-supply terminal has its own metal2 column down or up to one
# metal3 track of its net, so no two nets may share a column

set output build/gds/lo_core.gds
set pitch 1.32
set strip 0.22
set gate_column 0.66

# switch drain and the phase on its gate
set switch_phase {bip p0 bqp p90 bin p180 bqn p270}
# interdigitated switch units, common centroid, dummies at the ends
set switch_order [concat dummy \
    [lrepeat 2 bip bqp bin bqn bqn bin bqp bip bip bqp bin bqn bqn bin bqp bip] dummy]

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

# supply rail on metal1 over a tap strip
proc rail {tap x1 x2 y} {
    rect ${tap}diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect ${tap}diffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}

# one nf=1 device of the kit's generator, measured once: diffusion box and
# gate contact centre, in um about the cell origin
proc device_cell {model length width} {
    global cells
    set key $model/$length/$width
    if {[info exists cells($key)]} { return $cells($key) }
    if {$length != 0.15} { error "$model: the columns are spaced for l = 0.15, not $length" }
    if {[string match *pfet* $model]} {
        set name [magic::gencell_makecell sky130::$model w $width l $length nf 1 \
            guard 0 topc 0 botc 1]
        set diffusion pdiff
    } else {
        set name [magic::gencell_makecell sky130::$model w $width l $length nf 1 \
            guard 0 topc 1 botc 0]
        set diffusion ndiff
    }
    load $name
    select top cell
    box -100um -100um 100um 100um
    select clear
    select area $diffusion
    set d [select bbox]
    select clear
    select area polycont
    set g [select bbox]
    select clear
    load lo_core
    set cells($key) [list $name \
        [expr {[lindex $d 0] / 200.0}] [expr {[lindex $d 1] / 200.0}] \
        [expr {[lindex $d 2] / 200.0}] [expr {[lindex $d 3] / 200.0}] \
        [expr {([lindex $g 1] + [lindex $g 3]) / 400.0}]]
    return $cells($key)
}

# units are placed in a list first and drawn once the tracks are known;
# a unit: row (p, n or switch), centre x, model, length, width, the nets of its
# strip at x - dir*strip and at x + dir*strip, gate net, gate column offset
# (0 joins the gate bar of the unit before it)
set units {}
proc unit {row x model length width outer inner gate column} {
    global units
    lappend units [list $row $x $model $length $width $outer $inner $gate $column]
}

# model, length and total width of each schematic device, by instance name,
# and of each switch, by drain; the script draws no size of its own
foreach {netlist key} {build/netlist/divider.spice name build/netlist/mixer.spice drain} {
    set file [open $netlist]
    foreach line [split [read $file] \n] {
        if {[regexp {^X(\S+) (\S+) \S+ \S+ \S+ (sky130_fd_pr__\S+) L=(\S+) W=(\S+)} \
                $line -> name drain model length width]} {
            dict set sizes [set $key] [list $model $length $width]
        }
    }
    close $file
}

# a schematic device as one or more parallel units, from slot x in direction dir
proc device {row x dir name count outer inner gate} {
    global pitch gate_column sizes
    lassign [dict get $sizes $name] model length width
    # widths on the 10 nm grid that the generator keeps, the last one makes up the sum
    set each [expr {round(double($width) / $count * 100) / 100.0}]
    for {set i 0} {$i < $count} {incr i} {
        set column [expr {$i == 0 ? $dir * $gate_column : 0}]
        if {$i == $count - 1} { set each [expr {round(($width - $each * $i) * 100) / 100.0}] }
        unit $row [expr {$x + $dir * $i * $pitch}] $model $length $each \
            [expr {$dir > 0 ? $outer : $inner}] [expr {$dir > 0 ? $inner : $outer}] \
            $gate $column
    }
}

# slot positions: x of slot s on one half, mirrored about the centre;
# two empty slots in the middle keep the two halves' gate columns apart
set slots 48
proc slot {s dir} {
    global pitch slots
    if {$dir > 0} { return [expr {$s * $pitch}] }
    return [expr {($slots - 1 - $s) * $pitch}]
}

# one inverting stage per line, driven from the other pin, so line_buffered
# follows line
proc buffer {s dir line other} {
    device p [slot $s $dir] $dir MP_${line}_input 3 vdd ${line}_buffered $other
    device n [slot $s $dir] $dir MN_${line}_input 2 vss ${line}_buffered $other
}

proc shared {s dir line} {
    device p [slot $s $dir] $dir MP_shared_$line 5 vdd shared_$line ${line}_buffered
}

# nor gate and its two drivers, from slot s in steps of step (-1 mirrors it
# within its half); the nor output feeds the latch
proc phase_slice {s step dir phase line} {
    set d [expr {$dir * $step}]
    set x [lmap i {0 1 2 3} {slot [expr {$s + $step * $i}] $dir}]
    device p [lindex $x 0] $d MP_nor${phase}_enable 2 shared_$line nor$phase e$phase
    device n [lindex $x 0] $d MN_nor${phase}_enable 1 vss nor$phase e$phase
    device n [lindex $x 1] $d MN_nor${phase}_lo 1 vss nor$phase ${line}_buffered
    device p [lindex $x 2] $d MP_drive$phase 1 vdd drive$phase nor$phase
    device n [lindex $x 2] $d MN_drive$phase 1 vss drive$phase nor$phase
    device p [lindex $x 3] $d MP_phase$phase 2 vdd p$phase drive$phase
    device n [lindex $x 3] $d MN_phase$phase 2 vss p$phase drive$phase
}

# one half of a nor sr latch: enable = nor(nor input, other enable)
proc latch_half {s dir enable nor other} {
    device p [slot $s $dir] $dir MP_${enable}_a 1 ${enable}_stack vdd $nor
    device n [slot $s $dir] $dir MN_${enable}_a 1 vss $enable $nor
    incr s
    device p [slot $s $dir] $dir MP_${enable}_b 1 ${enable}_stack $enable $other
    device n [slot $s $dir] $dir MN_${enable}_b 1 vss $enable $other
}

# weak inverters from this line to the other; lop's names end in p, lon's in n
proc skew {s dir line other} {
    set end [string index $line end]
    device p [slot $s $dir] $dir MP_skew_buffered_$end 1 vdd ${other}_buffered ${line}_buffered
    device n [slot $s $dir] $dir MN_skew_buffered_$end 1 vss ${other}_buffered ${line}_buffered
}

# the lop half on the left, the lon half mirrored on the right; each latch
# sits between the two slices whose nor outputs it takes
foreach {dir line other outer inner latch} {
    1 lop lon 270 90 {e0 nor270 e180 e180 nor90 e0}
    -1 lon lop 0 180 {e90 nor0 e270 e270 nor180 e90}
} {
    buffer 0 $dir $line $other
    shared 3 $dir $line
    phase_slice 12 -1 $dir $outer $line
    latch_half 13 $dir {*}[lrange $latch 0 2]
    latch_half 15 $dir {*}[lrange $latch 3 5]
    phase_slice 17 1 $dir $inner $line
    skew 22 $dir $line $other
}

# switch row, offset so that its gate columns fall between the phase columns;
# the dummies take the size of a bip unit
set switch_x0 [expr {($slots - [llength $switch_order]) / 2 * $pitch}]
foreach drain $switch_order {
    lassign [dict get $sizes [expr {$drain eq "dummy" ? "bip" : $drain}]] model length width
    set width [expr {double($width) / [llength [lsearch -all $switch_order bip]]}]
    set gate [expr {$drain eq "dummy" ? "vss" : [dict get $switch_phase $drain]}]
    unit switch $switch_x0 $model $length $width rfmix $drain $gate $gate_column
    set switch_x0 [expr {$switch_x0 + $pitch}]
}

# terminal columns: net and x; supplies and rfmix go straight to their metal1
set supplies {vdd vss rfmix}
set terminals {}
foreach u $units {
    lassign $u row x model length width outer inner gate column
    if {$gate eq "vss"} continue
    foreach net [list $outer $inner] side {-1 1} {
        if {$net ni $supplies} { lappend terminals [list $net [expr {$x + $side * $strip}]] }
    }
    if {$column != 0} { lappend terminals [list $gate [expr {$x + $column}]] }
}

# tracks: phases and drains on their own tracks of equal length, the rest
# left-edge packed in the channel; phase tracks from the top, the q pair
# outside and the i pair inside, the order whose extraction gives both pairs
# the same capacitance within 0.2 fF
set phase_nets {p270 p0 p180 p90}
set phase_pitch 1.4
set drain_nets {bip bqp bin bqn}
foreach t $terminals {
    lassign $t net x
    if {![info exists low($net)]} { set low($net) $x; set high($net) $x }
    set low($net) [expr {min($low($net), $x)}]
    set high($net) [expr {max($high($net), $x)}]
}
set channel_nets {}
foreach net [array names low] {
    if {$net ni $phase_nets && $net ni $drain_nets} { lappend channel_nets [list $net $low($net)] }
}
set track_end {}
foreach entry [lsort -real -index 1 $channel_nets] {
    set net [lindex $entry 0]
    set free -1
    for {set i 0} {$i < [llength $track_end]} {incr i} {
        if {[lindex $track_end $i] + 1.0 < $low($net)} { set free $i; break }
    }
    if {$free < 0} { set free [llength $track_end]; lappend track_end 0 }
    lset track_end $free [expr {max($high($net), $low($net) + 0.6)}]
    set track($net) $free
}
set tracks [llength $track_end]
foreach group [list $phase_nets $drain_nets] {
    set from [tcl::mathfunc::min {*}[lmap n $group {set low($n)}]]
    set to [tcl::mathfunc::max {*}[lmap n $group {set high($n)}]]
    foreach net $group { set low($net) $from; set high($net) $to }
}

proc row_height {row} {
    global units
    tcl::mathfunc::max {*}[lmap u $units {expr {[lindex $u 0] eq $row ? [lindex $u 4] : 0}}]
}

# heights, from the nfet row's diffusion top at 0
set n_top 0.0
set channel_low 0.9
set p_bottom [expr {$channel_low + 0.8 * ($tracks - 1) + 0.9}]
set vdd_y [expr {$p_bottom + [row_height p] + 0.65}]
set vss_y [expr {$n_top - [row_height n] - 0.65}]
set phase_y [expr {$vss_y - 1.2}]
set switch_top [expr {$phase_y - $phase_pitch * 3 - 0.9}]
set switch_bottom [expr {$switch_top - [row_height switch]}]
set rfmix_y [expr {$switch_bottom - 0.8}]
set drain_y [expr {$rfmix_y - 1.3}]
foreach net [array names track] { set track_y($net) [expr {$channel_low + 0.8 * $track($net)}] }
foreach net $phase_nets i {0 1 2 3} { set track_y($net) [expr {$phase_y - $phase_pitch * $i}] }
foreach net $drain_nets i {0 1 2 3} { set track_y($net) [expr {$drain_y - 0.8 * $i}] }

# draw the units, their supply straps, gate bars and terminal columns
load lo_core
set left [expr {-$pitch}]
set right [expr {$slots * $pitch}]
foreach u $units {
    lassign $u row x model length width outer inner gate column
    lassign [device_cell $model $length $width] name dx1 dy1 dx2 dy2 gate_y
    set ox [expr {$x - ($dx1 + $dx2) / 2}]
    if {$row eq "p"} {
        set oy [expr {$p_bottom - $dy1}]
        set rail $vdd_y
    } elseif {$row eq "n"} {
        set oy [expr {$n_top - $dy2}]
        set rail $vss_y
    } else {
        set oy [expr {$switch_top - $dy2}]
        set rail $rfmix_y
    }
    box 0 0 0 0
    getcell $name child 0 0 parent [um $ox] [um $oy]
    set bottom [expr {$oy + $dy1}]
    set top [expr {$oy + $dy2}]
    set middle [expr {($bottom + $top) / 2}]
    set gy [expr {$oy + $gate_y}]
    if {$gate eq "vss"} {
        rect m1 [expr {$x - 0.335}] $bottom [expr {$x + 0.335}] $vss_y
        continue
    }
    foreach net [list $outer $inner] side {-1 1} {
        set sx [expr {$x + $side * $strip}]
        if {$net in $supplies} {
            rect m1 [expr {$sx - 0.115}] $middle [expr {$sx + 0.115}] $rail
        } else {
            # via at the strip's end towards the track
            set vy [expr {$track_y($net) < $middle ? $bottom + 0.16 : $top - 0.16}]
            via1 $sx $vy
            rect m2 [expr {$sx - 0.13}] $vy [expr {$sx + 0.13}] $track_y($net)
            via2 $sx $track_y($net)
        }
    }
    # gate bar back to the previous unit's column, or out to its own column
    if {$column == 0} {
        set reach [expr {$x - $previous_x}]
        rect m1 [expr {$x - 0.145}] [expr {$gy - 0.13}] [expr {$x - $reach}] [expr {$gy + 0.13}]
    } else {
        set gx [expr {$x + $column}]
        rect m1 [expr {$x - 0.145 * ($column > 0 ? 1 : -1)}] [expr {$gy - 0.13}] \
            [expr {$gx + 0.16 * ($column > 0 ? 1 : -1)}] [expr {$gy + 0.13}]
        via1 $gx $gy
        rect m2 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] $track_y($gate)
        via2 $gx $track_y($gate)
    }
    set previous_x $x
}

foreach net [array names track_y] {
    set x1 [expr {$low($net) - 0.3}]
    set x2 [expr {max($high($net) + 0.3, $x1 + 1.0)}]
    rect m3 $x1 [expr {$track_y($net) - 0.18}] $x2 [expr {$track_y($net) + 0.18}]
}

rail nsub $left $right $vdd_y
rail psub $left $right $vss_y
rect nwell [expr {$left - 0.3}] [expr {$p_bottom - 0.5}] [expr {$right + 0.3}] [expr {$vdd_y + 0.6}]
set switch_left [expr {[lindex $units end-[expr {[llength $switch_order] - 1}] 1] - 0.6}]
set switch_right [expr {[lindex $units end 1] + 0.6}]
rect m1 $switch_left [expr {$rfmix_y - 0.4}] $switch_right [expr {$rfmix_y + 0.4}]

# substrate taps beside the end dummies of the switch row
foreach x [list [expr {$switch_left - 0.3}] [expr {$switch_right + 0.3}]] {
    rect psubdiff [expr {$x - 0.25}] $switch_bottom [expr {$x + 0.25}] $switch_top
    rect locali [expr {$x - 0.2}] $switch_bottom [expr {$x + 0.2}] $switch_top
    rect psubdiffcont [expr {$x - 0.085}] [expr {$switch_bottom + 0.2}] [expr {$x + 0.085}] [expr {$switch_top - 0.2}]
    rect viali [expr {$x - 0.085}] [expr {$switch_bottom + 0.3}] [expr {$x + 0.085}] [expr {$switch_top - 0.3}]
    rect m1 [expr {$x - 0.25}] $switch_bottom [expr {$x + 0.25}] $vss_y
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
foreach net {lop lon bip bqp bin bqn e0 e90 e180 e270 nor0 nor90 nor180 nor270
        lop_buffered lon_buffered p0 p90 p180 p270} {
    pin $net m3 [expr {$low($net) - 0.3}] [expr {$track_y($net) - 0.18}] \
        [expr {$low($net) + 0.3}] [expr {$track_y($net) + 0.18}]
}

select top cell
puts "lo_core: [llength $units] units, $tracks channel tracks, bbox [box values]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
