# Magic ends with status 0 after an error in a script, so the drawing runs under catch.
if {![info exists drawing]} {
    set drawing 1
    if {[catch {source [info script]}]} {
        puts stderr $::errorInfo
        exit 1
    }
    exit 0
}

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir [file join $out devices]
addpath [file join $out devices]

# Every length below is in Magic's internal unit of 5 nm.
proc um {value} { return [expr {int(round($value * 200.0))}] }
proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}
set pitch 200                  ;# routing track and spine pitch, 1 um
set wire 88                    ;# metal2 tracks and metal3 stubs
set margin 120                 ;# channel edge to the first track's edge
set gap 160                    ;# between devices in a row
set row_width [um 70]          ;# devices per row before the next row starts

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    paint $layer
}
proc via {layer x y} {
    set half [expr {$layer eq "via1" ? 26 : 28}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# NETLIST
# Devices and sizes are read when the script runs, so the drawing follows every resizing.
proc read_spice {path} {
    set lines {}
    foreach line [split [slurp $path] "\n"] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set circuits [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set name [lindex $words 1]
            dict set circuits $name ports [lrange $words 2 end]
            dict set circuits $name elements {}
        } elseif {[string index $head 0] eq "x"} {
            set params [dict create]
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            dict with circuits $name {
                lappend elements [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end] $params]
            }
        }
    }
    return $circuits
}

proc is_kit {model} { return [string match sky130_fd_pr__* $model] }

# A transistor as drawn: one chunk of fingers with its nets.
proc fet {element} {
    lassign $element name nodes model params
    set nf [expr {[dict exists $params nf] ? int([dict get $params nf]) : 1}]
    set w [expr {[dict get $params w] / double($nf)}]
    lassign $nodes d g s b
    return [dict create name $name model $model w [um $w] l [um [dict get $params l]] nf $nf d $d g $g s $s b $b]
}

# DEVICE GENERATOR
# Each size is generated once into a scratch cell, and its saved view gives the metal1 of
# the gate contacts and of the source and drain strips.
proc read_mag {path} {
    set layers [dict create]
    set layer ""
    foreach line [split [slurp $path] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1] && $layer ne "checkpaint"} {
            dict lappend layers $layer [list $x0 $y0 $x1 $y1]
        }
    }
    return $layers
}

proc pieces {rects} {
    set groups {}
    foreach r $rects {
        set merged [list $r]
        set rest {}
        foreach group $groups {
            set touch 0
            foreach a $group {
                foreach b $merged {
                    if {[lindex $a 0] <= [lindex $b 2] && [lindex $b 0] <= [lindex $a 2] &&
                        [lindex $a 1] <= [lindex $b 3] && [lindex $b 1] <= [lindex $a 3]} { set touch 1 }
                }
            }
            if {$touch} { set merged [concat $merged $group] } else { lappend rest $group }
        }
        set groups [concat $rest [list $merged]]
    }
    set boxes {}
    foreach group $groups { lappend boxes [envelope $group] }
    return [lsort -integer -index 0 $boxes]
}

proc envelope {rects} {
    set x0 [lindex $rects 0 0]; set y0 [lindex $rects 0 1]
    set x1 [lindex $rects 0 2]; set y1 [lindex $rects 0 3]
    foreach r $rects {
        set x0 [expr {min($x0, [lindex $r 0])}]; set y0 [expr {min($y0, [lindex $r 1])}]
        set x1 [expr {max($x1, [lindex $r 2])}]; set y1 [expr {max($y1, [lindex $r 3])}]
    }
    return [list $x0 $y0 $x1 $y1]
}

set variants [dict create]
proc variant {model params} {
    global variants out
    set key [list $model $params]
    if {[dict exists $variants $key]} { return [dict get $variants $key] }
    # The kit draws its poly resistors by width. The 1.41 um generator draws any width once
    # its limits are widened, and Magic extracts that as the plain res_high_po.
    if {[string match *res_high_po* $model]} {
        set generator sky130_fd_pr__res_high_po_1p41
    } else {
        set generator $model
    }
    set values [sky130::${generator}_defaults]
    foreach {name value} $params { dict set values $name $value }
    load scratch -silent
    box values 0 0 0 0
    set instance v[dict size $variants]
    magic::gencell sky130::$generator $instance {*}$values
    set def [instance list celldef $instance]
    load $def -silent
    save [file join $out devices $def]
    load scratch -silent
    set layers [read_mag [file join $out devices $def.mag]]
    set all {}
    dict for {layer rects} $layers { set all [concat $all $rects] }
    set gates {}
    foreach layer {nmos pmos nmoslvt pmoslvt pmoshvt ppolyres} {
        if {[dict exists $layers $layer]} { set gates [concat $gates [dict get $layers $layer]] }
    }
    set body [envelope $gates]
    set strips {}
    set pads {}
    foreach piece [pieces [dict get $layers metal1]] {
        if {[lindex $piece 1] < [lindex $body 3] && [lindex $piece 3] > [lindex $body 1]} {
            lappend strips $piece
        } else {
            lappend pads $piece
        }
    }
    set entry [dict create def $def bbox [envelope $all] body $body strips $strips pads $pads]
    dict set variants $key $entry
    return $entry
}

proc fet_variant {chunk} {
    variant [dict get $chunk model] [list w [expr {[dict get $chunk w] / 200.0}] \
        l [expr {[dict get $chunk l] / 200.0}] nf [dict get $chunk nf] guard 0 topc 1 botc 0]
}

# ROW PACKING
# Devices keep the netlist's order, which groups each mirror, and fill rows of one model
# each. A device wider than a row is split into parallel chunks, which LVS merges. Devices
# on a lead net go first, so they land in the bottom row next to the spines.
proc pack {elements order {lead {}}} {
    global row_width gap
    set first [lmap e $elements {expr {[llength [lmap n [lindex $e 1] {expr {[lsearch $lead $n] >= 0 ? $n : [continue]}}]] ? $e : [continue]}}]
    set elements [concat $first [lmap e $elements {expr {[lsearch $first $e] < 0 ? $e : [continue]}}]]
    set rows {}
    foreach model $order {
        set open {}
        foreach element $elements {
            if {[lindex $element 2] ne $model} continue
            set device [fet $element]
            set finger [expr {[dict get $device l] + 58}]
            set most [expr {max(1, ($row_width - 60) / $finger)}]
            set params [lindex $element 3]
            set copies [expr {[dict exists $params mult] ? int([dict get $params mult]) : 1}]
            set left [expr {$copies * [dict get $device nf]}]
            while {$left > 0} {
                set nf [expr {min($left, $most)}]
                set left [expr {$left - $nf}]
                set chunk [dict replace $device nf $nf]
                set width [expr {$nf * $finger + 60 + $gap}]
                set placed 0
                for {set r 0} {$r < [llength $open]} {incr r} {
                    lassign [lindex $open $r] used chunks
                    if {$used + $width <= $row_width} {
                        lset open $r [list [expr {$used + $width}] [concat $chunks [list $chunk]]]
                        set placed 1
                        break
                    }
                }
                if {!$placed} { lappend open [list $width [list $chunk]] }
            }
        }
        foreach row $open { lappend rows [lindex $row 1] }
    }
    return $rows
}

# SHIELDING
# The unit's reference and bias lines must not run beside a branch node of the margin loop.
# A rectified branch swings by about 0.5 V, and on adjacent tracks the extracted array put
# 7 fF from NR2 onto NC alone, which moved the C reference and held the output off its
# final value for 500 ns. Wherever a channel or the spine field holds both rails, the quiet
# nets are set between VDD and VSS, which shield them and add to their decoupling.
set quiet {NC VC VK VG}
proc shield {nets} {
    global quiet
    set calm [lmap net $nets {expr {$net in $quiet ? $net : [continue]}}]
    if {![llength $calm] || "VDD" ni $nets || "VSS" ni $nets} { return $nets }
    set others [lmap net $nets {expr {$net in $calm || $net in {VDD VSS} ? [continue] : $net}}]
    set half [expr {([llength $others] + 1) / 2}]
    return [concat [lrange $others 0 [expr {$half - 1}]] VDD $calm VSS [lrange $others $half end]]
}

# CELL BUILDER
# Rows of devices alternate with routing channels. Each channel holds one metal2 track per
# net: source and drain strips drop to it on metal1 from the row above, gates rise to it
# on metal3 from the row below, so the two never meet. Nets in more than one channel, and
# the ports, join on metal3 spines at the right. A substrate or well tap runs under each row.
proc build {cell rows ports side {heights {}}} {
    global pitch wire margin gap
    set count [llength $rows]

    # Nets of each channel
    for {set c 0} {$c <= $count} {incr c} { set nets($c) {} }
    for {set r 0} {$r < $count} {incr r} {
        foreach chunk [lindex $rows $r] {
            foreach key {s d b} {
                if {[lsearch $nets($r) [dict get $chunk $key]] < 0} { lappend nets($r) [dict get $chunk $key] }
            }
            set above [expr {$r + 1}]
            if {[lsearch $nets($above) [dict get $chunk g]] < 0} { lappend nets($above) [dict get $chunk g] }
        }
    }

    for {set c 0} {$c <= $count} {incr c} { set nets($c) [shield $nets($c)] }

    # Device geometry and row heights
    set tap_height 82
    set widest 0
    for {set r 0} {$r < $count} {incr r} {
        set tall 0
        set span($r) [expr {-$gap}]
        foreach chunk [lindex $rows $r] {
            set v [fet_variant $chunk]
            lassign [dict get $v bbox] bx0 - bx1
            set span($r) [expr {$span($r) + $bx1 - $bx0 + $gap}]
            set bottom [lindex [dict get $v strips] 0 1]
            set top [lindex [envelope [dict get $v pads]] 3]
            set tall [expr {max($tall, $top - $bottom + 50 + 44)}]
        }
        set row_height($r) [expr {60 + $tap_height + 110 + $tall}]
        set widest [expr {max($widest, $span($r))}]
    }

    # Vertical plan
    set y 0
    for {set c 0} {$c <= $count} {incr c} {
        set tracks [expr {max(1, [llength $nets($c)])}]
        set height [expr {2 * $margin + $tracks * $pitch - ($pitch - $wire)}]
        if {[llength $heights]} { set height [expr {max($height, [lindex $heights 0 $c])}] }
        set channel_height($c) $height
        set t 0
        foreach net $nets($c) {
            set track($c,$net) [expr {$y + $margin + $wire / 2 + $t * $pitch}]
            incr t
        }
        set y [expr {$y + $height}]
        if {$c < $count} {
            if {[llength $heights]} { set row_height($c) [expr {max($row_height($c), [lindex $heights 1 $c])}] }
            set row_y($c) $y
            set y [expr {$y + $row_height($c)}]
        }
    }
    set cell_height $y

    load $cell -silent
    set stubs [dict create]
    set right 0

    # Devices, taps and wells, each row flush at the right next to the spines
    for {set r 0} {$r < $count} {incr r} {
        set x [expr {400 + $widest - $span($r)}]
        set tap_y [expr {$row_y($r) + 60}]
        set diff_y [expr {$tap_y + $tap_height + 110}]
        set diff_top $diff_y
        set model [dict get [lindex $rows $r 0] model]
        set tap_net [dict get [lindex $rows $r 0] b]
        foreach chunk [lreverse [lindex $rows $r]] {
            set v [fet_variant $chunk]
            lassign [dict get $v bbox] bx0 by0 bx1 by1
            set strips [dict get $v strips]
            set ox [expr {$x - $bx0}]
            set oy [expr {$diff_y - [lindex $strips 0 1]}]
            box values ${ox}i ${oy}i ${ox}i ${oy}i
            getcell [dict get $v def] child 0 0
            set diff_top [expr {max($diff_top, $oy + [lindex [dict get $v body] 3] + 80, $oy + $by1)}]

            # Source and drain strips down to their tracks
            set k 0
            foreach strip $strips {
                set net [dict get $chunk [expr {$k % 2 ? "d" : "s"}]]
                set sx [expr {$ox + ([lindex $strip 0] + [lindex $strip 2]) / 2}]
                set ty $track($r,$net)
                rect metal1 [expr {$ox + [lindex $strip 0]}] [expr {$ty - 40}] [expr {$ox + [lindex $strip 2]}] [expr {$oy + [lindex $strip 1]}]
                rect metal1 [expr {$sx - 40}] [expr {$ty - 40}] [expr {$sx + 40}] [expr {$ty + 40}]
                via via1 $sx $ty
                dict lappend stubs "$r $net" $sx
                incr k
            }

            # Gate contacts joined, then up to the channel above on metal3
            lassign [envelope [dict get $v pads]] gx0 gy0 gx1 gy1
            set gx0 [expr {$ox + $gx0}]; set gx1 [expr {$ox + $gx1}]
            set gy0 [expr {$oy + $gy0}]; set gy1 [expr {$oy + $gy1}]
            rect metal1 $gx0 $gy0 $gx1 $gy1
            set gx [expr {($gx0 + $gx1) / 2}]
            set vy [expr {$gy1 + 50}]
            set ty $track([expr {$r + 1}],[dict get $chunk g])
            rect metal1 [expr {$gx - 40}] $gy0 [expr {$gx + 40}] [expr {$vy + 40}]
            via via1 $gx $vy
            rect metal2 [expr {$gx - 44}] [expr {$vy - 44}] [expr {$gx + 44}] [expr {$vy + 44}]
            via via2 $gx $vy
            rect metal3 [expr {$gx - 44}] [expr {$vy - 44}] [expr {$gx + 44}] [expr {$ty + 44}]
            via via2 $gx $ty
            dict lappend stubs "[expr {$r + 1}] [dict get $chunk g]" $gx
            set x [expr {$x + $bx1 - $bx0 + $gap}]
        }
        set end [expr {$x - $gap}]
        set right [expr {max($right, $end)}]

        # Tap strip under the row, contacted at its left end
        set p [string match *pfet* $model]
        set tap [expr {$p ? "nsd" : "psd"}]
        rect $tap 240 $tap_y [expr {$end + 60}] [expr {$tap_y + $tap_height}]
        rect [expr {$p ? "nsc" : "psc"}] 264 [expr {$tap_y + 24}] [expr {$end + 36}] [expr {$tap_y + 58}]
        rect locali 160 [expr {$tap_y + 24}] [expr {$end + 52}] [expr {$tap_y + 58}]
        rect viali 180 [expr {$tap_y + 24}] 214 [expr {$tap_y + 58}]
        set ty $track($r,$tap_net)
        rect metal1 157 [expr {$ty - 40}] 237 [expr {$tap_y + 70}]
        via via1 197 $ty
        dict lappend stubs "$r $tap_net" 197
        if {$p} { rect nwell 60 [expr {$tap_y - 60}] [expr {$end + 120}] $diff_top }
    }

    # Spines for ports and for nets of several channels
    set present {}
    for {set c 0} {$c <= $count} {incr c} { set present [concat $present $nets($c)] }
    set spine_nets [lmap net $ports {expr {[lsearch $present $net] >= 0 ? $net : [continue]}}]
    for {set c 0} {$c <= $count} {incr c} {
        foreach net $nets($c) {
            if {[lsearch $spine_nets $net] >= 0} continue
            for {set o 0} {$o <= $count} {incr o} {
                if {$o != $c && [lsearch $nets($o) $net] >= 0} { lappend spine_nets $net; break }
            }
        }
    }
    set spine_nets [shield $spine_nets]
    set x [expr {$right + 300}]
    set spine_x [dict create]
    foreach net $spine_nets {
        set slots [expr {$net in {VDD VSS} ? 3 : 1}]
        dict set spine_x $net [expr {$x + ($slots - 1) * $pitch / 2}]
        incr x [expr {$slots * $pitch}]
    }
    set cell_width [expr {$x + 100}]

    # Tracks, spines and their vias
    for {set c 0} {$c <= $count} {incr c} {
        foreach net $nets($c) {
            set xs [dict get $stubs "$c $net"]
            if {[dict exists $spine_x $net]} { lappend xs [dict get $spine_x $net] }
            set xs [lsort -integer $xs]
            set ty $track($c,$net)
            rect metal2 [expr {[lindex $xs 0] - 44}] [expr {$ty - 44}] [expr {[lindex $xs end] + 44}] [expr {$ty + 44}]
            if {[dict exists $spine_x $net]} {
                via via2 [dict get $spine_x $net] $ty
                lappend spine_y($net) $ty
            }
        }
    }
    dict for {net sx} $spine_x {
        set ys [lsort -integer $spine_y($net)]
        set y0 [expr {[lindex $ys 0] - 44}]
        set y1 [expr {[lindex $ys end] + 44}]
        if {[lsearch $ports $net] >= 0} {
            if {$side eq "top"} { set y1 $cell_height } else { set y0 0 }
        }
        set half [expr {$net in {VDD VSS} ? 44 + $pitch : 44}]
        rect metal3 [expr {$sx - $half}] $y0 [expr {$sx + $half}] $y1
    }

    set heights {}
    set rh {}
    for {set c 0} {$c <= $count} {incr c} { lappend heights $channel_height($c) }
    for {set r 0} {$r < $count} {incr r} { lappend rh $row_height($r) }
    return [dict create width $cell_width height $cell_height ports [dict filter $spine_x script {net x} {expr {[lsearch $ports $net] >= 0}}] \
        heights [list $heights $rh] models [lmap row $rows {dict get [lindex $row 0] model}] \
        lengths [lmap row $rows {dict get [lindex $row 0] l}] widths [lmap row $rows {tcl::mathfunc::min {*}[lmap c $row {dict get $c w}]}]]
}

# LOADS
# The two load strings alternate segment by segment between end dummies, so a gradient
# across the bank moves OUTP and OUTN alike. Each segment turns so that it meets its
# neighbour in the string on the same channel, and both ends of a string come out on the
# side that faces the array.
proc loads {cell elements rails side} {
    global pitch wire margin
    set chains [dict create]
    foreach element $elements {
        lassign $element name nodes model params
        lassign $nodes a b
        foreach end {OUTP OUTN} {
            if {[lsearch [chain $elements $end] $name] >= 0} { dict lappend chains $end [list $name $a $b] }
        }
    }
    set slots [list {DUMMY VSS VSS}]
    foreach p [dict get $chains OUTP] n [dict get $chains OUTN] { lappend slots $p $n }
    lappend slots {DUMMY VSS VSS}
    lassign [lindex $elements 0] - - - params
    set v [variant sky130_fd_pr__res_high_po [list w [dict get $params w] wmin [dict get $params w] \
        wmax [dict get $params w] l [dict get $params l] nx [llength $slots] guard 0]]

    # Terminal sides
    set sides {}
    foreach slot $slots {
        lassign $slot name a b
        set swap [expr {$side eq "top"}]
        foreach chain [dict values $chains] {
            set i [lsearch -index 0 $chain $name]
            if {$i > 0} {
                set before [lindex $sides [expr {[lsearch -index 0 $slots [lindex $chain [expr {$i - 1}] 0]]}]]
                set swap [expr {$a eq [lindex $before 2] || $b eq [lindex $before 1]}]
            }
        }
        lappend sides [expr {$swap ? [list $name $b $a] : [list $name $a $b]}]
    }

    # Channels below (0) and above (1)
    set pads [dict get $v pads]
    set body [dict get $v body]
    set middle [expr {([lindex $body 1] + [lindex $body 3]) / 2}]
    set low [lsort -integer -index 0 [lmap p $pads {expr {[lindex $p 3] < $middle ? $p : [continue]}}]]
    set high [lsort -integer -index 0 [lmap p $pads {expr {[lindex $p 1] > $middle ? $p : [continue]}}]]
    set nets(0) {}; set nets(1) {}
    foreach ends $sides {
        if {[lsearch $nets(0) [lindex $ends 1]] < 0} { lappend nets(0) [lindex $ends 1] }
        if {[lsearch $nets(1) [lindex $ends 2]] < 0} { lappend nets(1) [lindex $ends 2] }
    }
    lassign [dict get $v bbox] bx0 by0 bx1 by1
    set below [expr {2 * $margin + [llength $nets(0)] * $pitch}]
    set ox [expr {400 - $bx0}]
    set oy [expr {$below + 200 - $by0}]
    set above [expr {$oy + $by1 + 200}]
    set height [expr {$above + 2 * $margin + [llength $nets(1)] * $pitch}]
    load $cell -silent
    box values ${ox}i ${oy}i ${ox}i ${oy}i
    getcell [dict get $v def] child 0 0
    set stubs [dict create]
    foreach ends $sides lo $low hi $high {
        lassign $ends - bottom top
        foreach {c net pad} [list 0 $bottom $lo 1 $top $hi] {
            set base [expr {$c ? $above : 0}]
            set ty [expr {$base + $margin + $wire / 2 + [lsearch $nets($c) $net] * $pitch}]
            set sx [expr {$ox + ([lindex $pad 0] + [lindex $pad 2]) / 2}]
            set end [expr {$oy + [lindex $pad [expr {$c ? 1 : 3}]]}]
            rect metal1 [expr {$sx - 40}] [expr {min($ty, $end) - 40}] [expr {$sx + 40}] [expr {max($ty, $end) + 40}]
            via via1 $sx $ty
            dict lappend stubs "$c $net" $sx
            set track($c,$net) $ty
        }
    }
    set x [expr {$ox + $bx1 + 300}]
    set ports {}
    foreach net [lsort -unique [concat $nets(0) $nets(1)]] {
        if {[lsearch $rails $net] < 0} continue
        dict set ports $net $x
        set y0 $height
        set y1 0
        foreach c {0 1} {
            if {[info exists track($c,$net)]} {
                via via2 $x $track($c,$net)
                set y0 [expr {min($y0, $track($c,$net) - 44)}]
                set y1 [expr {max($y1, $track($c,$net) + 44)}]
            }
        }
        if {$side eq "top"} { set y1 $height } else { set y0 0 }
        rect metal3 [expr {$x - 44}] $y0 [expr {$x + 44}] $y1
        incr x $pitch
    }
    foreach c {0 1} {
        foreach net $nets($c) {
            set xs [dict get $stubs "$c $net"]
            if {[dict exists $ports $net]} { lappend xs [dict get $ports $net] }
            set xs [lsort -integer $xs]
            rect metal2 [expr {[lindex $xs 0] - 44}] [expr {$track($c,$net) - 44}] [expr {[lindex $xs end] + 44}] [expr {$track($c,$net) + 44}]
        }
    }
    return [dict create width [expr {$x + 100}] height $height ports $ports]
}

# Load segments in the string from VDD to the given output
proc chain {elements end} {
    set names {}
    set net $end
    for {set i 0} {$i < [llength $elements]} {incr i} {
        set next ""
        foreach element $elements {
            lassign $element name nodes
            if {[lsearch $names $name] >= 0} continue
            set k [lsearch [lrange $nodes 0 1] $net]
            if {$k >= 0} { lappend names $name; set next [lindex $nodes [expr {1 - $k}]]; break }
        }
        if {$next eq "" || $next eq "VDD"} break
        set net $next
    }
    return $names
}

# DUMMIES
# Every terminal of a dummy sits on its rail, so LVS drops it.
proc dummy {model w l nf} {
    set rail [expr {[string match *pfet* $model] ? "VDD" : "VSS"}]
    return [dict create name DUMMY model $model w $w l $l nf $nf d $rail g $rail s $rail b $rail]
}

# CELLS
set sac [dict get [read_spice [file join $root spice sm_sac.spice]] sm_sac]
set array [dict get [read_spice [file join $root spice sm_array.spice]] sm_array]
set fets [lmap e [dict get $sac elements] {expr {[is_kit [lindex $e 2]] ? $e : [continue]}}]
set models [lsort -unique [lmap e $fets {lindex $e 2}]]
set order [concat [lsearch -all -inline -not $models *pfet*] [lsearch -all -inline $models *pfet*]]

# The unit: nMOS rows at the bottom, pMOS rows above them. The output cascode goes to the
# bottom right corner, so OUT leaves the unit on a few microns of metal.
set unit [build sm_sac [pack $fets $order [lindex [dict get $sac ports] end]] [dict get $sac ports] bottom]

# Unit bias
set bias_fets {}
set loads_elements {}
set units {}
foreach element [dict get $array elements] {
    lassign $element name nodes model
    if {[string match *res_high_po* $model]} {
        lappend loads_elements $element
    } elseif {[is_kit $model]} {
        lappend bias_fets $element
    } else {
        lappend units $element
    }
}

# The nMOS reference diode sits between two halves of its sinks, so a gradient along the
# row moves the diode and the sinks alike.
set before {}
set after {}
set centred {}
foreach element $bias_fets {
    lassign $element name nodes model params
    set nf [expr {[dict exists $params nf] ? int([dict get $params nf]) : 1}]
    if {[string match *pfet* $model]} {
        lappend before $element
    } elseif {[lindex $nodes 0] eq [lindex $nodes 1]} {
        lappend centred $element
    } elseif {$nf < 2} {
        if {[llength $before] <= [llength $after]} { lappend before $element } else { lappend after $element }
    } else {
        set low [expr {$nf / 2}]
        set w [dict get $params w]
        lappend before [list $name $nodes $model [dict replace $params nf $low w [expr {$w * $low / double($nf)}]]]
        lappend after [list $name $nodes $model [dict replace $params nf [expr {$nf - $low}] w [expr {$w * ($nf - $low) / double($nf)}]]]
    }
}
set bias_fets [concat $before $centred $after]
set unit_nets {}
foreach element $units { set unit_nets [concat $unit_nets [lindex $element 1]] }
set bias_ports {}
foreach element $bias_fets {
    foreach net [lindex $element 1] {
        if {([lsearch $unit_nets $net] >= 0 || [lsearch [dict get $array ports] $net] >= 0) && [lsearch $bias_ports $net] < 0} {
            lappend bias_ports $net
        }
    }
}
set keep $row_width
set row_width [um 400]
set bias_models [lsort -unique [lmap e $bias_fets {lindex $e 2}]]
set bias [build sm_array_bias [pack $bias_fets [concat [lsearch -all -inline -not $bias_models *pfet*] \
    [lsearch -all -inline $bias_models *pfet*]]] $bias_ports top]
set row_width $keep

set loads [loads sm_array_loads $loads_elements {VDD VSS OUTP OUTN} top]

# Edge dummies: a column beside each grid row, one device for each unit row, with the
# unit's row and channel heights so that the dummies line up with the unit's devices.
set column {}
foreach model [dict get $unit models] l [dict get $unit lengths] w [dict get $unit widths] {
    lappend column [list [dummy $model $w $l 2]]
}
set column_cell [build sm_array_dummy_column $column {VDD VSS} bottom [dict get $unit heights]]

# COMMON CENTROID
# Multiplier m takes column m in grid rows 0 and 1 and column 3 - m in rows 2 and 3, so
# each pair that sinks from one output sits point-symmetric about the array's centre.
# Even multipliers put their OUTN pair on the outer rows and odd ones their OUTP pair,
# so every grid row and column holds both outputs equally.
set place [dict create]
for {set m 0} {$m < 4} {incr m} {
    set group [lrange $units [expr {4 * $m}] [expr {4 * $m + 3}]]
    set pairs [list [lmap e $group {expr {[lindex $e 1 end] eq "OUTN" ? $e : [continue]}}] \
        [lmap e $group {expr {[lindex $e 1 end] eq "OUTP" ? $e : [continue]}}]]
    foreach pair $pairs outer [list [expr {$m % 2 == 0}] [expr {$m % 2 == 1}]] {
        lassign [expr {$outer ? {0 3} : {1 2}}] near far
        dict set place "$near $m" [lindex $pair 0]
        dict set place "$far [expr {3 - $m}]" [lindex $pair 1]
    }
}

# TOP LEVEL
# Blocks stack from the unit bias and the loads up to the top dummy row, each with a
# routing channel beside it. The loads sit below the middle of the array.
# Nets that reach more than one channel run on metal3 trunks at the left edge, and the
# unit inputs end there on their own tracks. OUTP and OUTN run on metal4, over no other
# metal, and rise in a wider gap between the middle columns, which halves their length.
set spacing 400
set middle 2400
set unit_width [dict get $unit width]
set column_width [dict get $column_cell width]
set grid_width [expr {2 * $column_width + 4 * $unit_width + 5 * $spacing + $middle}]
set centre [expr {$column_width + 2 * $spacing + 2 * $unit_width + ($spacing + $middle) / 2}]
proc dummy_row {cell model w l width} {
    global gap
    set chunks {}
    set step [expr {16 * ($l + 58) + 60 + $gap}]
    for {set x 0} {$x + $step <= $width - 1000} {incr x $step} { lappend chunks [dummy $model $w $l 16] }
    return [build $cell [list $chunks] {VDD VSS} top]
}
set bottom [dummy_row sm_array_dummy_bottom [lindex [dict get $unit models] 0] [lindex [dict get $unit widths] 0] \
    [lindex [dict get $unit lengths] 0] $grid_width]
set top [dummy_row sm_array_dummy_top [lindex [dict get $unit models] end] [lindex [dict get $unit widths] end] \
    [lindex [dict get $unit lengths] end] $grid_width]

# Blocks: level, cell, x from the block area's left edge, its result, port nets, side, and
# whether it is mirrored. Units right of the middle are mirrored to bring their ports to
# the middle gap. Every common-centroid pair holds one unit of each orientation.
set blocks {}
proc same {result} { return [dict map {net x} [dict get $result ports] {set net}] }
lappend blocks [list 0 sm_array_bias 0 $bias [same $bias] top]
lappend blocks [list 1 sm_array_dummy_bottom 0 $bottom [same $bottom] top]
for {set g 0} {$g < 4} {incr g} {
    set level [expr {2 + $g}]
    lappend blocks [list $level sm_array_dummy_column 0 $column_cell [same $column_cell] bottom]
    for {set c 0} {$c < 4} {incr c} {
        set x [expr {$column_width + $spacing + $c * ($unit_width + $spacing) + ($c >= 2 ? $middle : 0)}]
        set element [dict get $place "$g $c"]
        set map [dict create]
        foreach port [dict get $sac ports] net [lindex $element 1] { dict set map $port $net }
        lappend blocks [list $level sm_sac $x $unit [dict filter $map key {*}[dict keys [dict get $unit ports]]] bottom [expr {$c >= 2}]]
    }
    lappend blocks [list $level sm_array_dummy_column [expr {$grid_width - $column_width}] $column_cell [same $column_cell] bottom]
}
lappend blocks [list 6 sm_array_dummy_top 0 $top [same $top] top]
lappend blocks [list 0 sm_array_loads [expr {$centre - [dict get $loads width] / 2}] $loads [same $loads] top]
set outputs [lmap net [dict keys [dict get $loads ports]] {expr {$net in {VDD VSS} ? [continue] : $net}}]

# Channel nets and trunks
set levels [expr {[tcl::mathfunc::max {*}[lmap block $blocks {lindex $block 0}]] + 1}]
for {set k 0} {$k < $levels} {incr k} { set channel($k) {} }
foreach block $blocks {
    lassign $block level cell x result map side
    set k [expr {$side eq "top" ? $level : $level - 1}]
    dict for {port net} $map {
        if {[lsearch $channel($k) $net] < 0} { lappend channel($k) $net }
    }
}
set trunks {}
for {set k 0} {$k < $levels} {incr k} {
    foreach net $channel($k) {
        if {[lsearch $trunks $net] >= 0} continue
        for {set o 0} {$o < $levels} {incr o} {
            if {$o != $k && [lsearch $channel($o) $net] >= 0} { lappend trunks $net; break }
        }
    }
}
set trunk_x [dict create]
set x 300
foreach net $trunks {
    if {$net in $outputs} continue
    dict set trunk_x $net $x
    incr x $pitch
}
set left [expr {$x + 300}]
foreach net $outputs offset {-500 500} { dict set trunk_x $net [expr {$left + $centre + $offset}] }

# Levels and channels upwards
# The rails take six tracks in every channel, so that the VSS seen by each unit's C sink
# and reference slice stays within 0.1 mV of the others.
set rails {VDD VSS}
set rail_slots 6
set rail_half [expr {44 + ($rail_slots - 1) * $pitch / 2}]
set y 0
for {set level 0} {$level < $levels} {incr level} {
    set tall 0
    foreach block $blocks {
        if {[lindex $block 0] == $level} { set tall [expr {max($tall, [dict get [lindex $block 3] height])}] }
    }
    set level_y($level) $y
    set y [expr {$y + $tall}]

    # The outputs take the top tracks, next to the blocks above, with a free track below each.
    set order [lmap net $channel($level) {expr {$net in $outputs ? [continue] : $net}}]
    foreach net $outputs {
        if {$net in $channel($level)} { lappend order {} $net }
    }
    set t 0
    foreach net $order {
        set slots [expr {$net in $rails ? $rail_slots : 1}]
        if {$net ne ""} { set track($level,$net) [expr {$y + $margin + $wire / 2 + $t * $pitch + ($slots - 1) * $pitch / 2}] }
        incr t $slots
    }
    set y [expr {$y + 2 * $margin + $t * $pitch}]
}

load sm_array -silent
set taps [dict create]
set stacks {}
foreach block $blocks {
    lassign $block level cell x result map side mirrored
    set x [expr {$left + $x}]
    set by $level_y($level)
    if {$mirrored eq "1"} {
        set mx [expr {$x + [dict get $result width]}]
        box values ${mx}i ${by}i ${mx}i ${by}i
        getcell $cell h child 0 0
    } else {
        box values ${x}i ${by}i ${x}i ${by}i
        getcell $cell child 0 0
    }
    set k [expr {$side eq "top" ? $level : $level - 1}]
    set edge [expr {$side eq "top" ? $by + [dict get $result height] : $by}]
    dict for {port net} $map {
        set px [expr {$mirrored eq "1" ? $x + [dict get $result width] - [dict get $result ports $port] : $x + [dict get $result ports $port]}]
        set ty $track($k,$net)
        rect metal3 [expr {$px - 44}] [expr {min($edge, $ty - 44)}] [expr {$px + 44}] [expr {max($edge, $ty + 44)}]
        if {$net in $outputs} {
            rect via3 [expr {$px - 32}] [expr {$ty - 32}] [expr {$px + 32}] [expr {$ty + 32}]
        } else {
            via via2 $px $ty
        }
        if {$net in $rails} { lappend stacks [list $px $ty [expr {$side eq "top" ? -1 : 1}]] }
        dict lappend taps "$k $net" $px
    }
}

# Tracks, trunks and port labels
set ports [dict get $array ports]
for {set k 0} {$k < $levels} {incr k} {
    foreach net $channel($k) {
        set xs [dict get $taps "$k $net"]
        set ty $track($k,$net)
        if {[dict exists $trunk_x $net]} {
            set tx [dict get $trunk_x $net]
            lappend xs $tx
            if {$net ni $outputs} { via via2 $tx $ty }
            lappend trunk_y($net) $ty
        } elseif {[lsearch $ports $net] >= 0} {
            lappend xs 60
            box values 16i [expr {$ty - 44}]i 104i [expr {$ty + 44}]i
            label $net c metal2
        }
        set xs [lsort -integer $xs]
        set x0 [expr {[lindex $xs 0] - 44}]
        set x1 [expr {[lindex $xs end] + 44}]
        if {$net in $rails} {
            rect metal2 $x0 [expr {$ty - $rail_half}] $x1 [expr {$ty + $rail_half}]
            lappend straps($net) $ty
            continue
        }
        if {$net ni $outputs} {
            rect metal2 $x0 [expr {$ty - 44}] $x1 [expr {$ty + 44}]
            continue
        }

        # An output track dips to metal3 under the other output's trunk.
        foreach other $outputs {
            set ox [dict get $trunk_x $other]
            if {$other eq $net || $ox < $x0 || $ox > $x1} continue
            rect metal4 $x0 [expr {$ty - 44}] [expr {$ox - 126}] [expr {$ty + 44}]
            rect metal3 [expr {$ox - 214}] [expr {$ty - 44}] [expr {$ox + 214}] [expr {$ty + 44}]
            rect via3 [expr {$ox - 202}] [expr {$ty - 32}] [expr {$ox - 138}] [expr {$ty + 32}]
            rect via3 [expr {$ox + 138}] [expr {$ty - 32}] [expr {$ox + 202}] [expr {$ty + 32}]
            set x0 [expr {$ox + 126}]
        }
        rect metal4 $x0 [expr {$ty - 44}] $x1 [expr {$ty + 44}]
    }
}
foreach net $trunks {
    set tx [dict get $trunk_x $net]
    set ys [lsort -integer $trunk_y($net)]
    set layer [expr {$net in $outputs ? "metal4" : "metal3"}]
    rect $layer [expr {$tx - 44}] [expr {[lindex $ys 0] - 44}] [expr {$tx + 44}] [expr {[lindex $ys end] + 44}]
    if {[lsearch $ports $net] >= 0} {
        box values [expr {$tx - 44}]i [expr {[lindex $ys 0] - 44}]i [expr {$tx + 44}]i [expr {[lindex $ys 0] + 44}]i
        label $net c $layer
    }
}
foreach net $ports {
    if {![dict exists $trunk_x $net] && [lsearch [concat {*}[array get channel]] $net] < 0} {
        error "port $net is not drawn"
    }
}

# RAIL STRAPS
# Every rail track carries a metal5 strap, fed from a metal5 bar at the left edge (VSS) or
# the right edge (VDD). Each unit's rail tap drops to its strap through a via stack, moved
# one track along the rail so that via3 and via4 do not stack. Taps near an output trunk
# keep their metal2 path alone, because the trunk runs on metal4 through every channel.
# The four via3 sit on the half of the stub that overlaps the rail, towards the unit.
select top cell
lassign [box values] cell_x0 cell_y0 cell_x1 cell_y1
set bar 2000
set clear 1200
set bar_x(VSS) [list [expr {$cell_x0 - $clear - $bar}] [expr {$cell_x0 - $clear}]]
set bar_x(VDD) [list [expr {$cell_x1 + $clear}] [expr {$cell_x1 + $clear + $bar}]]
set strap_x(VSS) [list [lindex $bar_x(VSS) 0] [expr {[lindex $bar_x(VDD) 0] - 400}]]
set strap_x(VDD) [list [expr {[lindex $bar_x(VSS) 1] + 400}] [lindex $bar_x(VDD) 1]]
set strap_half [expr {$rail_half - 150}]
foreach net $rails {
    set ys [lsort -integer $straps($net)]
    foreach ty $ys {
        rect metal5 [lindex $strap_x($net) 0] [expr {$ty - $strap_half}] [lindex $strap_x($net) 1] [expr {$ty + $strap_half}]
    }
    rect metal5 [lindex $bar_x($net) 0] [expr {[lindex $ys 0] - $strap_half}] [lindex $bar_x($net) 1] [expr {[lindex $ys end] + $strap_half}]
}
foreach stack $stacks {
    lassign $stack px ty toward
    set near 0
    foreach net $outputs {
        if {abs($px - [dict get $trunk_x $net]) < 700} { set near 1 }
    }
    if {$near} { puts "rail tap at [expr {$px / 200.0}] um left without a stack"; continue }
    set vx [expr {$px + 200}]
    foreach dy {0 150 300 450} {
        set vy [expr {$ty + $toward * $dy}]
        rect via3 [expr {$px - 32}] [expr {$vy - 32}] [expr {$px + 32}] [expr {$vy + 32}]
    }
    set reach [expr {$ty + $toward * 500}]
    rect metal4 [expr {$px - 60}] [expr {min($ty - 118, $reach)}] [expr {$vx + 118}] [expr {max($ty + 118, $reach)}]
    rect via4 [expr {$vx - 118}] [expr {$ty - 118}] [expr {$vx + 118}] [expr {$ty + 118}]
}

# OUTPUT
select top cell
puts "sm_array: [expr {[lindex [box values] 2] / 200.0}] x [expr {[lindex [box values] 3] / 200.0}] um"
gds write [file join $out sm_array.gds]
