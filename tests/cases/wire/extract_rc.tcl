# Run from anywhere with the kit's Magic setup:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/wire/extract_rc.tcl
# Scratch cells and .ext files go to build/wire/extract, never next to the kit's layout.

# SETUP
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
set scratch [file join $root build wire extract]
set output [file join $here openram_dp_cell.rc]
set array sky130_sram_1kbyte_1rw1r_8x1024_8_bitcell_array
set cell sky130_fd_bd_sram__openram_dp_cell
set bitlines {bl0 br0 bl1 br1}
set wordlines {wl0 wl1}
set check_rows 4
set short_rows 6
set long_rows 8
set check_columns 4
set short_columns 6
set long_columns 8

proc fail {message} {
    error "extract_rc: $message"
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# KIT LAYOUT
proc kit_file {name} {
    set path [cellname list filepath $name].mag
    if {![file readable $path]} { fail "cannot read $path" }
    return $path
}

proc layout_only {text} {
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^(port |timestamp |string GDS_)} $line]} continue
        lappend kept $line
    }
    return [join $kept \n]
}

proc port_labels {path} {
    set labels {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^rlabel (metal[12]) s (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ ([a-z]+[0-9]?)$} \
                $line -> layer x1 y1 x2 y2 name]} {
            if {![dict exists $labels $name]} {
                dict set labels $name [list $layer [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
            }
        }
    }
    return $labels
}

proc array_placement {path} {
    set text [read_text $path]
    set masters [dict create]
    set x_offsets {}
    set y_offsets {}
    foreach {- master a b c d e f} [regexp -all -inline \
            {use (\S+)\s+\S+\n(?:timestamp \d+\n)?transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text] {
        if {$b != 0 || $d != 0} { fail "rotated cell in $path" }
        dict set masters $master 1
        lappend x_offsets [list $c $a]
        lappend y_offsets [list $f $e]
    }
    if {[dict size $masters] != 1} { fail "$path uses [dict keys $masters], expected one bitcell" }
    return [list [lindex [dict keys $masters] 0] $x_offsets $y_offsets]
}

# Columns and rows of the array, each with its mirror sign, from the placement offsets.
proc lattice {offsets pitch} {
    set signs [dict create]
    foreach item $offsets {
        lassign $item offset sign
        set origin [expr {$sign > 0 ? $offset : $offset - $pitch}]
        if {$origin % $pitch != 0} { fail "cell origin $origin is off the $pitch pitch" }
        set index [expr {$origin / $pitch}]
        if {[dict exists $signs $index] && [dict get $signs $index] != $sign} {
            fail "mixed mirroring in line $index"
        }
        dict set signs $index $sign
    }
    set count [dict size $signs]
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $signs $index]} { fail "gap at line $index" }
    }
    return $signs
}

proc place {signs index pitch local} {
    if {[dict get $signs $index] > 0} {
        return [expr {$pitch * $index + $local}]
    }
    return [expr {$pitch * ($index + 1) - $local}]
}

# EXT FILES
proc read_ext {path} {
    if {![file readable $path]} { fail "no extraction result $path" }
    set ground ""
    set nodes [dict create]
    set couplings [dict create]
    foreach line [split [read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            scale {
                if {[lindex $fields 2] != 1} { fail "$path: capacitance scale [lindex $fields 2], expected aF" }
            }
            node - substrate {
                set name [string trim [lindex $fields 1] \"]
                dict set nodes $name [lindex $fields 3]
                if {[lindex $fields 0] eq "substrate"} { set ground $name }
            }
            cap {
                set first [string trim [lindex $fields 1] \"]
                set second [string trim [lindex $fields 2] \"]
                add couplings "$first $second" [lindex $fields 3]
            }
        }
    }
    if {$ground eq ""} { fail "$path: no substrate node" }
    return [list $ground $nodes $couplings]
}

proc add {dictionary key value} {
    upvar $dictionary target
    set base [expr {[dict exists $target $key] ? [dict get $target $key] : 0.0}]
    dict set target $key [expr {$base + $value}]
}

# Capacitance of one labelled line, in aF, grouped by what it couples to. Lines of the other
# family cross this one and keep their own names. Lines of the same family with another index
# lie in the adjacent rows or columns and are summed as "next".
proc line_totals {ext line parted} {
    lassign $ext ground nodes couplings
    if {![dict exists $nodes $line]} { fail "no net $line in the extraction" }
    lassign [split $line _] kind index
    set own_ground [expr {$parted ? "substrate" : "ground"}]
    set totals [dict create ground 0.0 gnd 0.0 substrate 0.0 vdd 0.0 cell 0.0 next 0.0]
    dict set totals $own_ground [dict get $nodes $line]
    dict for {pair value} $couplings {
        lassign $pair first second
        if {$first eq $line} {
            set other $second
        } elseif {$second eq $line} {
            set other $first
        } else {
            continue
        }
        if {$other eq $ground} {
            set group $own_ground
        } elseif {$other eq "gnd"} {
            set group gnd
        } elseif {[string match vdd_* $other]} {
            set group vdd
        } elseif {[regexp {^([bw][lr][01])_([cr]\d+)$} $other -> other_kind other_index]} {
            if {[string index $other_kind 0] ne [string index $kind 0] || $other_index eq $index} {
                set group $other_kind
            } else {
                set group next
            }
        } else {
            set group cell
        }
        add totals $group $value
    }
    return $totals
}

# Magic writes no cap line for a pair of nets that do not couple, which is a value of zero.
proc coupling {totals first second} {
    if {[dict exists $totals $first $second]} {
        return [dict get $totals $first $second]
    }
    return 0.0
}

proc largest_difference {first second} {
    set largest 0.0
    dict for {group value} $first {
        set other [expr {[dict exists $second $group] ? [dict get $second $group] : 0.0}]
        set largest [expr {max($largest, abs($value - $other))}]
    }
    return $largest
}

proc per_cell {short long count} {
    set result [dict create]
    dict for {group value} $long {
        set base [expr {[dict exists $short $group] ? [dict get $short $group] : 0.0}]
        dict set result $group [expr {($value - $base) / $count}]
    }
    return $result
}

# WINDOWS
# A window is a flat copy of part of the kit's array, with our own labels on every line.
proc label_point {name x y layer} {
    box values $x $y $x $y
    label $name center $layer
}

proc window {name first_column columns first_row rows parted} {
    global array scratch pitch_x pitch_y column_signs row_signs ports bitlines wordlines
    load $array
    box values [expr {$pitch_x * $first_column}] [expr {$pitch_y * $first_row}] \
        [expr {$pitch_x * ($first_column + $columns)}] [expr {$pitch_y * ($first_row + $rows)}]
    flatten -nolabels -dobox $name
    load $name

    # LABELS
    set middle_y [place $row_signs $first_row $pitch_y [lindex [dict get $ports bl0] 2]]
    for {set column 0} {$column < $columns} {incr column} {
        foreach line [concat $bitlines vdd] {
            lassign [dict get $ports $line] layer local_x
            label_point ${line}_c$column [place $column_signs [expr {$first_column + $column}] $pitch_x $local_x] \
                $middle_y $layer
        }
    }
    set middle_x [place $column_signs $first_column $pitch_x [lindex [dict get $ports wl0] 1]]
    for {set row 0} {$row < $rows} {incr row} {
        foreach line $wordlines {
            lassign [dict get $ports $line] layer - local_y
            label_point ${line}_r$row $middle_x [place $row_signs [expr {$first_row + $row}] $pitch_y $local_y] $layer
        }
    }
    lassign [dict get $ports gnd] layer local_x local_y
    label_point gnd [place $column_signs $first_column $pitch_x $local_x] \
        [place $row_signs $first_row $pitch_y $local_y] $layer

    # Erasing the tap contacts parts the substrate from the gnd net, which the cell's taps
    # otherwise merge into one extracted node.
    if {$parted} {
        select top cell
        erase psubdiffcont
    }
    save [file join $scratch $name]
    extract all
    return [read_ext [file join $scratch $name.ext]]
}

# The kit's cell on its own, labelled like a window of one cell.
proc lone {name parted} {
    global cell scratch ports bitlines wordlines
    load $cell
    flatten -nolabels $name
    load $name
    foreach line [concat $bitlines vdd] {
        lassign [dict get $ports $line] layer local_x local_y
        label_point ${line}_c0 $local_x $local_y $layer
    }
    foreach line $wordlines {
        lassign [dict get $ports $line] layer local_x local_y
        label_point ${line}_r0 $local_x $local_y $layer
    }
    lassign [dict get $ports gnd] layer local_x local_y
    label_point gnd $local_x $local_y $layer
    if {$parted} {
        select top cell
        erase psubdiffcont
    }
    save [file join $scratch $name]
    extract all
    return [read_ext [file join $scratch $name.ext]]
}

# Drawn width of the wire under a point, from the rectangle of one layer that holds it.
proc drawn_width {x y layer} {
    box values $x $y $x $y
    select clear
    select chunk $layer
    lassign [select bbox] x1 y1 x2 y2
    select clear
    if {$x1 > $x || $x2 < $x || $y1 > $y || $y2 < $y} { fail "no $layer at $x $y" }
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc sheet_resistance {tech layer} {
    set class [dict get {metal1 allm1 metal2 allm2} $layer]
    if {![regexp -line "^\\s*resist\\s+\\($class\\)/$layer\\s+(\\d+(?:\\.\\d+)?)\\s*$" [read_text $tech] -> milliohms]} {
        fail "no sheet resistance for $layer in $tech"
    }
    return [expr {$milliohms / 1000.0}]
}

# MAIN
proc main {} {
    global array cell scratch output pitch_x pitch_y column_signs row_signs ports bitlines wordlines
    global check_rows short_rows long_rows check_columns short_columns long_columns
    file mkdir $scratch
    units microns
    box values 0 0 1 1
    units internal
    set per_micron [lindex [box values] 2]
    snap internal

    # ARRAY AND CELL
    load $array
    set array_path [kit_file $array]
    lassign [array_placement $array_path] master x_offsets y_offsets
    load $master
    load $cell
    set master_path [kit_file $master]
    set cell_path [kit_file $cell]
    if {[layout_only [read_text $master_path]] ne [layout_only [read_text $cell_path]]} {
        fail "$master differs from $cell in more than port numbers"
    }
    if {![regexp {string FIXED_BBOX 0 0 (\d+) (\d+)} [read_text $master_path] -> pitch_x pitch_y]} {
        fail "no FIXED_BBOX in $master_path"
    }
    set column_signs [lattice $x_offsets $pitch_x]
    set row_signs [lattice $y_offsets $pitch_y]
    set ports [port_labels $master_path]
    foreach line [concat $bitlines $wordlines vdd gnd] {
        if {![dict exists $ports $line]} { fail "no $line label in $master_path" }
    }

    set first_column [expr {[dict size $column_signs] / 2 - 2}]
    set first_row [expr {[dict size $row_signs] / 2 - 4}]

    # WINDOWS, AS DRAWN AND WITH THE TAPS PARTED
    set results [dict create]
    foreach parted {0 1} {
        set suffix [expr {$parted ? "_split" : ""}]
        set bit_short [window bit$short_rows$suffix $first_column 3 $first_row $short_rows $parted]
        set bit_long [window bit$long_rows$suffix $first_column 3 $first_row $long_rows $parted]
        foreach line $bitlines {
            dict set results $parted $line [per_cell [line_totals $bit_short ${line}_c1 $parted] \
                [line_totals $bit_long ${line}_c1 $parted] [expr {$long_rows - $short_rows}]]
        }

        # BITLINE WIDTHS AND WINDOW LENGTH
        if {!$parted} {
            foreach line $bitlines {
                lassign [dict get $ports $line] layer local_x local_y
                set x [place $column_signs [expr {$first_column + 1}] $pitch_x $local_x]
                set y [place $row_signs [expr {$first_row + 1}] $pitch_y $local_y]
                lassign [drawn_width $x $y $layer] width length
                if {$length <= $width} { fail "$line at $x $y is not a vertical wire" }
                dict set widths $line $width
            }
            set bit_check [window bit$check_rows $first_column 3 $first_row $check_rows 0]
            foreach line $bitlines {
                set early [per_cell [line_totals $bit_check ${line}_c1 0] [line_totals $bit_short ${line}_c1 0] \
                    [expr {$short_rows - $check_rows}]]
                lappend window_spread [largest_difference $early [dict get $results 0 $line]]
            }
        }

        set word_short [window word$short_columns$suffix $first_column $short_columns [expr {$first_row + 1}] 3 $parted]
        set word_long [window word$long_columns$suffix $first_column $long_columns [expr {$first_row + 1}] 3 $parted]
        foreach line $wordlines {
            dict set results $parted $line [per_cell [line_totals $word_short ${line}_r1 $parted] \
                [line_totals $word_long ${line}_r1 $parted] [expr {$long_columns - $short_columns}]]
        }

        # WORDLINE WIDTHS AND WINDOW LENGTH
        if {!$parted} {
            foreach line $wordlines {
                lassign [dict get $ports $line] layer local_x local_y
                set x [place $column_signs [expr {$first_column + 1}] $pitch_x $local_x]
                set y [place $row_signs [expr {$first_row + 2}] $pitch_y $local_y]
                lassign [drawn_width $x $y $layer] length width
                if {$length <= $width} { fail "$line at $x $y is not a horizontal wire" }
                dict set widths $line $width
            }
            set word_check [window word$check_columns $first_column $check_columns [expr {$first_row + 1}] 3 0]
            foreach line $wordlines {
                set early [per_cell [line_totals $word_check ${line}_r1 0] [line_totals $word_short ${line}_r1 0] \
                    [expr {$short_columns - $check_columns}]]
                lappend window_spread [largest_difference $early [dict get $results 0 $line]]
            }
        }
    }

    # LONE CELL
    set lone_ext [lone lone 0]
    set lone_bl0 [line_totals $lone_ext bl0_c0 0]
    set lone_br0 [line_totals $lone_ext br0_c0 0]
    set lone_br0_split [line_totals [lone lone_split 1] br0_c0 1]

    # CHECKS
    set window_error [tcl::mathfunc::max {*}$window_spread]
    if {$window_error > 1.0} {
        fail "windows of $check_rows and $short_rows cells differ by $window_error aF a cell from longer ones"
    }
    set drawn [dict get $results 0]
    set apart [dict get $results 1]
    set parting_error 0.0
    foreach line [concat $bitlines $wordlines] {
        set ground [dict get $drawn $line ground]
        set sum [expr {[dict get $apart $line gnd] + [dict get $apart $line substrate]}]
        if {abs($ground - $sum) > 0.02 * $ground + 1.0} {
            fail "$line: ground $ground aF as drawn, $sum aF with the taps parted"
        }
        set parting_error [expr {max($parting_error, abs($ground - $sum) / $ground)}]
        dict for {group value} [dict get $drawn $line] {
            if {$value < -0.05} { fail "$line: negative $group capacitance $value aF" }
        }
        dict for {group value} [dict get $apart $line] {
            if {$value < -0.05} { fail "$line: negative $group capacitance $value aF with the taps parted" }
        }
        if {$ground <= 0.0} { fail "$line: no capacitance to ground" }
    }
    set crossing_error 0.0
    foreach word $wordlines {
        foreach bit $bitlines {
            set from_bit [coupling $drawn $bit $word]
            set from_word [coupling $drawn $word $bit]
            if {abs($from_bit - $from_word) > 0.02 * $from_word + 0.5} {
                fail "$word-$bit coupling is $from_word aF along the row and $from_bit aF along the column"
            }
            set crossing_error [expr {max($crossing_error, abs($from_bit - $from_word))}]
        }
    }

    # RESISTANCE
    set tech [tech file]
    foreach line [concat $bitlines $wordlines] {
        set layer [lindex [dict get $ports $line] 0]
        set pitch [expr {[string index $line 0] eq "w" ? $pitch_x : $pitch_y}]
        dict set resistance $line [expr {[sheet_resistance $tech $layer] * $pitch / [dict get $widths $line]}]
        dict set sheet $line [sheet_resistance $tech $layer]
    }

    # OUTPUT
    set date [exec date -u +%Y-%m-%d]
    catch {exec magic --version} magic_version
    set out [open $output.tmp w]
    puts $out "# Wire RC of $cell, per cell, in the array of sky130_sram_1kbyte_1rw1r_8x1024_8."
    puts $out "# Generated by tests/cases/wire/extract_rc.tcl on $date with Magic [string trim $magic_version],"
    puts $out "# tech [tech name] [lindex [tech version] 0], extract style ngspice(). Edit the script, not this file."
    puts $out "# The array places $master, whose layout is that of $cell."
    puts $out "# Capacitance is the difference between windows of $long_rows and $short_rows rows (bitlines) or"
    puts $out "# $long_columns and $short_columns columns (wordlines), divided by the cells added."
    puts $out "# ground is the gnd net and the substrate, which the cell's taps join into one node."
    puts $out "# gnd and sub are the same with the tap contacts erased, gnd wires and substrate apart."
    puts $out "# next is lines of the same kind in the adjacent rows (wordlines) or columns (bitlines)."
    puts $out "# Resistance is sheet resistance times squares of the drawn line over one pitch."
    puts $out [format "# Windows of %d and %d rows or columns give figures within %.2f aF of these." \
        $check_rows $short_rows $window_error]
    puts $out [format "# ground and gnd plus sub differ by at most %.2f percent." [expr {100.0 * $parting_error}]]
    puts $out [format "# Wordline-to-bitline coupling differs by at most %.3f aF between row and column windows." \
        $crossing_error]
    puts $out ""
    puts $out "# CELL"
    puts $out [format "cell_width %.4f um" [expr {double($pitch_x) / $per_micron}]]
    puts $out [format "cell_height %.4f um" [expr {double($pitch_y) / $per_micron}]]
    foreach line [concat $wordlines $bitlines] {
        set layer [lindex [dict get $ports $line] 0]
        puts $out ""
        puts $out [format "# %s, %s %.3f um wide, %.3f ohm/sq" [string toupper $line] $layer \
            [expr {double([dict get $widths $line]) / $per_micron}] [dict get $sheet $line]]
        puts $out [format "r_%s %.4f ohm" $line [dict get $resistance $line]]
        foreach group {ground vdd cell next} {
            puts $out [format "c_%s_%s %.4f fF" $line $group [expr {[dict get $drawn $line $group] / 1000.0}]]
        }
        puts $out [format "c_%s_gnd %.4f fF" $line [expr {[dict get $apart $line gnd] / 1000.0}]]
        puts $out [format "c_%s_sub %.4f fF" $line [expr {[dict get $apart $line substrate] / 1000.0}]]
    }
    puts $out ""
    puts $out "# COUPLING"
    foreach {first second} {bl0 br0 bl1 br1 bl0 bl1 bl0 br1 br0 bl1 br0 br1} {
        puts $out [format "c_%s_%s %.4f fF" $first $second [expr {[coupling $drawn $first $second] / 1000.0}]]
    }
    puts $out [format "c_wl0_wl1 %.4f fF" [expr {[coupling $drawn wl0 wl1] / 1000.0}]]
    foreach word $wordlines {
        foreach bit $bitlines {
            set mean [expr {([coupling $drawn $word $bit] + [coupling $drawn $bit $word]) / 2000.0}]
            puts $out [format "c_%s_%s %.4f fF" $word $bit $mean]
        }
    }
    puts $out ""
    puts $out "# LONE CELL"
    puts $out [format "# Extracted alone, bl0 has %.4f fF to ground and %.4f fF to br0, br0 has %.4f fF to ground" \
        [expr {[dict get $lone_bl0 ground] / 1000.0}] [expr {[dict get $lone_bl0 br0] / 1000.0}] \
        [expr {[dict get $lone_br0 ground] / 1000.0}]]
    puts $out [format "# and %.4f fF to vdd. With the taps parted, %.4f fF of br0's ground is to the substrate itself." \
        [expr {[dict get $lone_br0 vdd] / 1000.0}] [expr {[dict get $lone_br0_split substrate] / 1000.0}]]
    puts $out "# Its lines overhang the pitch and it has no neighbours, so these are not used."
    close $out
    file rename -force $output.tmp $output
    puts "extract_rc: wrote $output"
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
exit 0
