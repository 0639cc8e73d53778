set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root design arrays arrays.tcl]
source [file join $root lib sbcs.tcl]
source [file join $root layout draw.tcl]
namespace upvar ::geometry \
    source_drain source_drain endcap endcap head head head_offset head_offset \
    contact contact contact_margin contact_margin strip_inset strip_inset \
    strip_height strip_height pad_width pad_width pad_height pad_height \
    strap_gap strap_gap ring_contact_end ring_contact_end nwell_margin nwell_margin

# LEAF CELLS

proc unit_cell {type w l} {
    global source_drain endcap head head_offset contact contact_margin
    global strip_inset strip_height pad_width pad_height
    set diffusion [dict get {n hvndiff p hvpdiff} $type]
    set diffusion_contact [dict get {n hvndc p hvpdc} $type]
    set h [floorplan::unit_height $l]

    rect $diffusion 0 0 $w $h
    rect poly -$endcap $source_drain [expr {$w + $head}] [expr {$source_drain + $l}]

    # source and drain rows
    lassign [floorplan::strip_span $w] strip_left strip_right
    foreach y0 [list $strip_inset [expr {$h - $strip_inset - $strip_height}]] {
        rect m1 $strip_left $y0 $strip_right [expr {$y0 + $strip_height}]
    }
    foreach y0 [list $contact_margin [expr {$h - $contact_margin - $contact}]] {
        rect $diffusion_contact $contact_margin $y0 [expr {$w - $contact_margin}] [expr {$y0 + $contact}]
    }

    # gate head
    set centre [floorplan::gate_centre $l]
    set pad_left [expr {$w + $head_offset - ($pad_width - $contact) / 2}]
    rect m1 $pad_left [expr {$centre - $pad_height / 2}] \
        [expr {$pad_left + $pad_width}] [expr {$centre + $pad_height / 2}]
    rect pc [expr {$w + $head_offset}] [expr {$centre - $contact / 2}] \
        [expr {$w + $head_offset + $contact}] [expr {$centre + $contact / 2}]
}

proc hvn_unit {w l} {
    unit_cell n $w $l
}

proc hvp_unit {w l} {
    unit_cell p $w $l
}

proc stack_strap {w} {
    global strip_inset strip_height strap_gap
    rect m1 $strip_inset [expr {-$strip_inset - $strip_height}] \
        [expr {$w - $strip_inset}] [expr {$strap_gap + $strip_inset + $strip_height}]
}

# The plate ties source, drain and gate of the dummy to the rail it
# reaches, so the dummy is a shorted device that LVS drops.
proc dummy_end {type w l reach} {
    global strip_inset head_offset pad_width contact
    getcell [floorplan::unit_name $type $w $l] child 0 0 parent 0 0
    set h [floorplan::unit_height $l]
    set right [expr {$w + $head_offset - ($pad_width - $contact) / 2 + $pad_width}]
    rect m1 $strip_inset -$reach $right [expr {$h - $strip_inset}]
}

proc guard_segment {type width height} {
    global contact contact_margin ring_contact_end nwell_margin
    set tap [dict get {n hvntap p hvptap} $type]
    set tap_contact [dict get {n hvntapc p hvptapc} $type]
    if {$type eq "n"} {
        rect nwell -$nwell_margin -$nwell_margin \
            [expr {$width + $nwell_margin}] [expr {$height + $nwell_margin}]
    }
    rect $tap 0 0 $width $height
    rect m1 0 0 $width $height
    if {$width >= $height} {
        set y0 [expr {($height - $contact) / 2}]
        rect $tap_contact $ring_contact_end $y0 [expr {$width - $ring_contact_end}] [expr {$y0 + $contact}]
    } else {
        set x0 [expr {($width - $contact) / 2}]
        rect $tap_contact $x0 $ring_contact_end [expr {$x0 + $contact}] [expr {$height - $ring_contact_end}]
    }
}

# WRITE

proc leaf_name {spec} {
    set arguments [lassign $spec kind]
    switch -- $kind {
        unit   { return [floorplan::unit_name {*}$arguments] }
        dummy  { return [floorplan::dummy_name {*}$arguments] }
        strap  { return [floorplan::strap_name {*}$arguments] }
        guard  { return [floorplan::guard_name {*}$arguments] }
    }
}

proc leaf_draw {spec} {
    set arguments [lassign $spec kind]
    switch -- $kind {
        unit   { hv[lindex $arguments 0]_unit {*}[lrange $arguments 1 end] }
        dummy  { dummy_end {*}$arguments }
        strap  { stack_strap {*}$arguments }
        guard  { guard_segment {*}$arguments }
    }
}

# Magic stamps each file with the time it was written. Set the stamp to
# zero so that a rebuild from the same sources gives the same files.
proc clear_timestamp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all -line {^timestamp [0-9]+$} $text {timestamp 0} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc write_leaves {folder} {
    file mkdir $folder
    addpath $folder
    foreach old [glob -nocomplain -directory $folder *.mag] {
        file delete $old
    }

    # units first, since the dummy ends use them
    set specs [arrays::leaves]
    set loaded [sbcs::load_sizing [file join $::root design sbcs sizing.tcl]]
    foreach variant $sbcs::variants {
        foreach spec [dict get [sbcs::layout_plan $loaded $variant] leaves] {
            if {$spec ni $specs} {
                lappend specs $spec
            }
        }
    }
    set specs [lsort -command {apply {{a b} {
        expr {([lindex $a 0] ne "unit") - ([lindex $b 0] ne "unit")}
    }}} $specs]

    foreach spec $specs {
        set name [leaf_name $spec]
        load $name
        leaf_draw $spec
        property generator layout/leaf.tcl
        save [file join $folder $name]
        clear_timestamp [file join $folder $name.mag]
        puts "leaf $name"
    }
}

if {[catch {write_leaves [file join $root layout leaf]} message]} {
    puts stderr "leaf: $message"
    exit 1
}
quit -noprompt
