# remnull extraction: drawn cells, fingers merged

# Run by make extract from the project's root, in Magic with the kit's magicrc, for the cells
# named in the environment's CELLS. It writes build/extracted_merged/CELL.spice: Magic's devices
# and wiring capacitance, no resistance, and each set of identical parallel MOSFET fingers as one
# device with m and mult.

if {![info exists ::env(CELLS)] || [llength $::env(CELLS)] == 0} {
    puts stderr "extract: name the cells to extract in CELLS"
    exit 1
}
set cells $::env(CELLS)
set root [pwd]
set out_dir [file join $root build extracted_merged]

# Stop with a message
proc fail {message} {
    puts stderr "extract: $message"
    exit 1
}

# Read a scaled SPICE number
proc spice_value {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkg]?)$} $text -> number suffix]} {
        fail "not a SPICE number: $text"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# Join continuation lines
proc spice_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Read the schematic's port order
proc schematic_ports {root cell} {
    set path [file join $root cir $cell.sp]
    if {![file readable $path]} {fail "no schematic $path"}
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    fail "no .subckt $cell in $path"
}

# Extract one cell flat
proc extract_cell {root cell work_dir} {
    set gds [file join $root build gds $cell.gds]
    if {![file readable $gds]} {fail "no layout $gds (run make layout)"}
    file delete -force $work_dir
    file mkdir $work_dir
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {fail "$gds holds no cell $cell"}
    load $cell
    select top cell
    # Keep Magic's default options
    # After 'extract no all', turning capacitance, coupling and adjust back on gave wiring
    # capacitance about 1000 times too large (Magic 8.3.629).
    cd $work_dir
    extract all
    if {![file exists $cell.ext]} {fail "Magic wrote no $cell.ext"}
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice subcircuit top on
    ext2spice -o $cell.flat.spice
    if {![file exists $cell.flat.spice]} {fail "Magic wrote no $cell.flat.spice"}
    cd $root
    return [file join $work_dir $cell.flat.spice]
}

# Merge identical parallel fingers
# Fingers merge only when model, w, l, terminals, junction areas and perimeters all agree,
# drain and source either way round: Magic's own 'merge conservative' multiplies one
# finger's junctions, which gave the tail of buf 1.5 times its junction area. m multiplies
# the device; mult divides the kit's mismatch draw by sqrt(w l mult), so that the merged
# device varies as the average of its fingers, not as one finger.
proc merge_cell {root cell flat_path out_path} {
    set order {}
    set groups [dict create]
    set others {}
    set caps {}
    set ports {}
    set total_fingers 0
    set shorted 0
    set total_farad 0.0
    foreach line [spice_lines $flat_path] {
        # Drop inline comments
        # Magic marks a capacitor on a net without MOSFETs with "$ **FLOATING".
        regsub {\s\$.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] ne $cell} {fail "$flat_path: subcircuit [lindex $words 1], not $cell"}
            set ports [lrange $words 2 end]
        } elseif {$first eq ".ends" || $first eq ".end"} {
            continue
        } elseif {[string index $first 0] eq "c"} {
            if {[llength $words] != 4} {fail "$flat_path: unparsed capacitor: $line"}
            set farad [spice_value [lindex $words 3]]
            if {$farad == 0} continue
            set total_farad [expr {$total_farad + $farad}]
            lappend caps [list {*}[lsort [lrange $words 1 2]] [lindex $words 3]]
        } elseif {[string index $first 0] eq "x"} {
            set nodes {}
            set params [dict create]
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            if {![string match sky130_fd_pr__* $model] || [llength $nodes] < 2} {
                fail "$flat_path: unknown device: $line"
            }
            # Drop shorted dummies
            # A dummy whose drain, gate and source are one net carries no current. Magic gives it
            # the junction of the strip that it shares with the first real finger as well, which
            # counted the buffer pair's TAIL junction twice (428 against 212.6 um2 drawn).
            if {[llength [lsort -unique [lrange $nodes 0 2]]] == 1} {
                incr shorted
                continue
            }
            if {![regexp {^sky130_fd_pr__[np]fet_} $model]} {
                lappend others [lrange $words 1 end]
                continue
            }
            if {[llength $nodes] != 4 || [lsort [dict keys $params]] ne {ad as l pd ps w}} {
                fail "$flat_path: unparsed MOSFET: $line"
            }
            lassign $nodes drain gate source bulk
            set side_d [list $drain [dict get $params ad] [dict get $params pd]]
            set side_s [list $source [dict get $params as] [dict get $params ps]]
            set sides [lsort [list $side_d $side_s]]
            set key [list $model [dict get $params w] [dict get $params l] $gate $bulk {*}$sides]
            if {![dict exists $groups $key]} {
                lappend order $key
                dict set groups $key 0
            }
            dict incr groups $key
            incr total_fingers
        } else {
            fail "$flat_path: unparsed line: $line"
        }
    }

    # Check ports against schematic
    set wanted [schematic_ports $root $cell]
    if {[lsort $ports] ne [lsort $wanted]} {
        fail "$cell: layout ports {$ports} differ from the schematic's {$wanted}"
    }

    # Write the merged netlist
    # Sort devices and capacitors: Magic lists capacitors in a different order at each run.
    set order [lsort $order]
    set others [lsort $others]
    set caps [lsort $caps]
    set handle [open $out_path w]
    puts $handle "* $cell, extracted by Magic, identical parallel fingers merged (layout/extract.tcl)"
    puts $handle ".subckt $cell [join $wanted]"
    set index 0
    foreach key $order {
        lassign $key model w l gate bulk side_a side_b
        lassign $side_a drain ad pd
        lassign $side_b source as ps
        set count [dict get $groups $key]
        set line "X$index $drain $gate $source $bulk $model ad=$ad pd=$pd as=$as ps=$ps w=$w l=$l"
        if {$count > 1} {append line " m=$count mult=$count"}
        puts $handle $line
        incr index
    }
    foreach device $others {
        puts $handle "X$index [join $device]"
        incr index
    }
    set index 0
    foreach cap $caps {
        puts $handle "C$index [join $cap]"
        incr index
    }
    puts $handle ".ends $cell"
    close $handle
    puts "extract: $cell: $total_fingers MOSFET fingers as [llength $order] devices,\
        [llength $others] other devices, $shorted shorted dummies dropped, [llength $caps]\
        capacitors of [format %.1f [expr {$total_farad * 1e15}]] fF -> $out_path"
}

# Extract and merge each cell
if {[catch {
    if {[tech name] ne "sky130A"} {fail "technology [tech name], not sky130A: give the kit's magicrc"}
    file mkdir $out_dir
    foreach cell $cells {
        puts "extract: $cell"
        file delete -force [file join $out_dir $cell.spice]
        set flat [extract_cell $root $cell [file join $out_dir work $cell]]
        merge_cell $root $cell $flat [file join $out_dir $cell.spice]
    }
} message]} {
    fail $message
}
quit -noprompt
