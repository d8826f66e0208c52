#!/usr/bin/env tclsh
#==============================================================================
# flicker_check.tcl   table 1/f parts against ngspice's own 1/f source
#==============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gmid sweep.tcl]
source [file join $root sizer gmid.tcl]

namespace eval flicker {
    variable columns   {vfl_100k 100e3 vfl_500k 500e3}
    variable source    1overf
    variable reproduce 1e-4
    variable keys      {device corner values largest_pct column l_um vgs_v table_crc32}
}

#------------------------------------------------------------------------------
# Table points
#------------------------------------------------------------------------------

proc flicker::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc flicker::table_crc {path} {
    format 0x%08x [zlib crc32 [read_text $path]]
}

# The header must name the device, the corner and the bias of the sweep,
# because the points are rerun with the sweep's own values.
proc flicker::header {path device name} {
    set lines [split [read_text $path] \n]
    foreach pattern [list \
        "# device   sky130_fd_pr__$device" \
        "# corner   $name: *" \
        "# bias     W = $sweep::width um, nf = 1, V_DS = $sweep::vds V, *"] {
        if {[llength [lsearch -all -glob $lines $pattern]] != 1} {
            error "gm/ID table $path has no header line '$pattern'"
        }
    }
}

# Rows with a resolved vfl value, every Nth of them in file order, each as
# l_um, vgs_v, id_w, gm_id and the vfl values
proc flicker::points {table every} {
    variable columns
    if {![string is integer -strict $every] || $every < 1} {
        error "'$every' is not a whole number of rows of 1 or more"
    }
    set indices [lmap name [list l_um vgs_v id_w gm_id {*}[dict keys $columns]] {gmid::column $table $name}]
    set points {}
    set count 0
    dict for {length rows} [dict get $table lengths] {
        foreach row $rows {
            set point [lmap index $indices {lindex $row $index}]
            if {[lsearch -exact -not [lrange $point 4 end] $gmid::marker] < 0} {
                continue
            }
            if {$count % $every == 0} {
                lappend points $point
            }
            incr count
        }
    }
    if {[llength $points] == 0} {
        error "gm/ID table [dict get $table file] holds no resolved vfl value"
    }
    return $points
}

# resolved vfl values of a loaded table
proc flicker::resolved {table} {
    set count 0
    foreach point [points $table 1] {
        incr count [llength [lsearch -all -exact -not [lrange $point 4 end] $gmid::marker]]
    }
    return $count
}

#------------------------------------------------------------------------------
# Deck and log
#------------------------------------------------------------------------------

proc flicker::vector {device} {
    variable source
    return "onoise.m.xn.msky130_fd_pr__$device.$source"
}

# The noise run keeps a vector per source of each device only when a
# summary interval is given, hence the trailing 1 of the noise line.
proc flicker::deck {device corner points} {
    variable columns
    set model sky130_fd_pr__$device
    set sign [expr {[string match p* $device] ? -1 : 1}]
    set width $sweep::width
    set junction [expr {$width * 0.29}]
    set perimeter [expr {2 * ($width + 0.29)}]
    set geometry "w=$width l={len} nf=1 ad=$junction as=$junction pd=$perimeter ps=$perimeter"

    set lines [list "1/f check of $device at [dict get $corner process], [dict get $corner temp] C"]
    lappend lines {*}[spice::model_lines [dict create process [dict get $corner process] res nom cap nom]]
    lappend lines ".temp [dict get $corner temp]" ".param len=[lindex $points 0 0]"

    # device, its drain-current noise through 1 Ohm
    lappend lines "vgn gn 0 dc 0 ac 1" "vdn sn 0 dc [expr {$sign * $sweep::vds}]" "vbn bn 0 dc 0" \
        "vmeas sn dn 0" "hout out 0 vmeas 1" "xn dn gn 0 bn $model $geometry"

    # points
    lappend lines .control "set numdgt=10"
    set length ""
    foreach point $points {
        lassign $point l vgs
        if {$l ne $length} {
            lappend lines "alterparam len=$l" reset
            set length $l
        }
        lappend lines "echo point $l $vgs" "destroy all" "alter vgn dc = [expr {$sign * $vgs}]" op \
            "let id = abs(@m.xn.m$model\[id\])" "let gm = @m.xn.m$model\[gm\]" "print id gm" \
            "destroy all" "noise v(out) vgn lin 2 [join [dict values $columns] { }] 1" "setplot noise1" \
            "let count = length(frequency)" "print count"
        foreach name [dict keys $columns] index {0 1} {
            lappend lines "let fl_$name = [vector $device]\[$index\]" "print fl_$name"
        }
    }
    lappend lines .endc .end
    join $lines \n
}

proc flicker::log_names {} {
    variable columns
    list id gm count {*}[lmap name [dict keys $columns] {string cat fl_ $name}]
}

# Values printed after each 'point L VGS' line, keyed by "L VGS"
proc flicker::readings {log} {
    set names [log_names]
    set readings [dict create]
    set key ""
    foreach line [split $log \n] {
        if {[regexp {^point (\S+) (\S+)$} $line -> l vgs]} {
            set key [list $l $vgs]
            if {[dict exists $readings $key]} {
                error "ngspice printed point $l um, $vgs V twice"
            }
            dict set readings $key [dict create]
        } elseif {$key ne "" && [regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $names} {
            if {[dict exists $readings $key $name]} {
                error "point [lindex $key 0] um, [lindex $key 1] V printed $name twice"
            }
            dict set readings $key $name $value
        }
    }
    return $readings
}

#------------------------------------------------------------------------------
# Comparison
#------------------------------------------------------------------------------

# Each point must come back with the table's I_D/W and gm/ID and with a 1/f
# density at each frequency. Returns the count of values compared and the
# largest |table - ngspice| / ngspice, with its column and point.
proc flicker::compare {points readings device} {
    variable columns
    variable reproduce
    set width $sweep::width
    set count 0
    set largest -1.0
    set worst {}
    foreach point $points {
        lassign $point l vgs id_w gm_id
        set where "L = $l um, V_GS = $vgs V"
        if {![dict exists $readings [list $l $vgs]]} {
            error "ngspice printed nothing at $where"
        }
        set reading [dict get $readings [list $l $vgs]]
        foreach name [log_names] {
            if {![dict exists $reading $name]} {
                error "ngspice printed no $name at $where"
            }
            if {![string is double -strict [dict get $reading $name]]} {
                error "ngspice printed $name = [dict get $reading $name] at $where, which is not a number"
            }
        }
        if {[dict get $reading count] != [dict size $columns]} {
            error "the noise run at $where gave [dict get $reading count] frequencies, not [dict size $columns]"
        }

        # operating point
        set id [dict get $reading id]
        set gm [dict get $reading gm]
        if {$id <= 0 || $gm <= 0} {
            error "ngspice gives I_D = $id A and gm = $gm S at $where"
        }
        foreach label {id_w gm_id} fresh [list [expr {$id / $width}] [expr {$gm / $id}]] stored [list $id_w $gm_id] {
            if {abs($fresh - $stored) > $reproduce * abs($stored)} {
                error "the table's point at $where does not come back: $label is $fresh in ngspice and $stored in the table"
            }
        }

        # 1/f parts
        set area [expr {$width * $l}]
        foreach name [dict keys $columns] stored [lrange $point 4 end] {
            if {$stored eq $gmid::marker} {
                continue
            }
            set density [dict get $reading fl_$name]
            if {$density <= 0} {
                error "ngspice gives no noise of [vector $device] at $where, where the table holds $name = $stored"
            }
            set fresh [expr {$density / $gm * sqrt($area)}]
            set difference [expr {abs($stored - $fresh) / $fresh}]
            incr count
            if {$difference > $largest} {
                set largest $difference
                set worst [list $name $l $vgs]
            }
        }
    }
    dict create values $count largest $largest worst $worst
}

proc flicker::judge {result limit} {
    if {![string is double -strict $limit] || $limit <= 0} {
        error "limit '$limit' is not a positive number"
    }
    set largest [dict get $result largest]
    if {$largest > $limit} {
        lassign [dict get $result worst] name l vgs
        error [format "%s differs by %.3f %% from ngspice at L = %s um, V_GS = %s V, over the limit of %.3f %%" \
            $name [expr {$largest * 100}] $l $vgs [expr {$limit * 100}]]
    }
    return $result
}

#------------------------------------------------------------------------------
# One table
#------------------------------------------------------------------------------

proc flicker::check {device name path folder {every 1}} {
    if {$device ni $sweep::devices} {
        error "device $device is not one of $sweep::devices"
    }
    set corners [sweep::corners [file join $::root gmid corners.txt]]
    if {![dict exists $corners $name]} {
        error "no table corner named $name in gmid/corners.txt"
    }
    set table [gmid::load $path]
    header $path $device $name
    set points [points $table $every]
    set log [spice::run $folder flicker [deck $device [dict get $corners $name] $points]]
    set result [compare $points [readings $log] $device]
    dict set result crc [table_crc $path]
    return $result
}

# a result as a record, keyed like the column line
proc flicker::record {device name result} {
    variable keys
    lassign [dict get $result worst] column l vgs
    set values [list $device $name [dict get $result values] \
        [format %.3f [expr {[dict get $result largest] * 100}]] $column $l $vgs [dict get $result crc]]
    set record [dict create]
    foreach key $keys value $values {
        dict set record $key $value
    }
    return $record
}

proc flicker::record_line {record} {
    format "%-14s %-6s %6s %11s %-9s %-5s %-6s %s" {*}[dict values $record]
}

#------------------------------------------------------------------------------
# Records of every table
#------------------------------------------------------------------------------

proc flicker::parse_record {line where} {
    variable keys
    variable columns
    if {[llength $line] != [llength $keys]} {
        error "$where: [llength $line] fields where [llength $keys] are named"
    }
    set record [dict create]
    foreach key $keys value $line {
        dict set record $key $value
    }
    dict with record {
        set good [dict create \
            device      [expr {$device in $sweep::devices}] \
            values      [expr {[string is integer -strict $values] && $values > 0}] \
            largest_pct [expr {[string is double -strict $largest_pct] && $largest_pct >= 0}] \
            column      [expr {$column in [dict keys $columns]}] \
            l_um        [string is double -strict $l_um] \
            vgs_v       [string is double -strict $vgs_v] \
            table_crc32 [regexp {^0x[0-9a-f]{8}$} $table_crc32]]
    }
    dict for {key fine} $good {
        if {!$fine} {
            error "$where: $key is '[dict get $record $key]'"
        }
    }
    return $record
}

# Records of a file with a column line, keyed by device and corner
proc flicker::records {text where} {
    variable keys
    set records [dict create]
    set named 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {!$named} {
            if {[regexp -all -inline {\S+} $line] ne $keys} {
                error "$where:$line_number: the column line must be '$keys'"
            }
            set named 1
            continue
        }
        set record [parse_record $line $where:$line_number]
        set key [list [dict get $record device] [dict get $record corner]]
        if {[dict exists $records $key]} {
            error "$where:$line_number: a second record of [join $key { }]"
        }
        dict set records $key $record
    }
    if {[dict size $records] == 0} {
        error "$where holds no records"
    }
    return $records
}

# the count of values over the records, and the record of the largest difference
proc flicker::totals {records} {
    set values 0
    set largest -1.0
    set worst {}
    foreach record $records {
        incr values [dict get $record values]
        if {[dict get $record largest_pct] > $largest} {
            set largest [dict get $record largest_pct]
            set worst $record
        }
    }
    dict create values $values worst $worst
}

proc flicker::column_line {} {
    variable keys
    format "%-14s %-6s %6s %11s %-9s %-5s %-6s %s" {*}$keys
}

proc flicker::write {path lines} {
    set part $path.part
    set handle [open $part w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $part $path
}

# Result files of single tables into one, sorted by device and corner
proc flicker::merge {output results} {
    if {[llength $results] == 0} {
        error "no result file to merge"
    }
    set merged [dict create]
    foreach path $results {
        if {![file isfile $path]} {
            error "result file $path does not exist"
        }
        set records [records [read_text $path] $path]
        if {[dict size $records] != 1} {
            error "result file $path holds [dict size $records] records, not 1"
        }
        dict for {key record} $records {
            if {[dict exists $merged $key]} {
                error "result file $path holds [join $key { }] a second time"
            }
            dict set merged $key $record
        }
    }
    set lines [list \
        "#==============================================================================" \
        "# [file tail $output]   1/f check of the gm/ID tables, written by gmid/flicker_check.tcl" \
        "#==============================================================================" \
        "# Each resolved vfl_100k and vfl_500k against sqrt(S) / gm times sqrt(W L)," \
        "# with S the output noise of the device's own $flicker::source source in an" \
        "# ngspice noise run at the row's bias. largest_pct is the largest" \
        "# |table - ngspice| / ngspice, at the column and point named." \
        [column_line]]
    foreach key [lsort [dict keys $merged]] {
        lappend lines [record_line [dict get $merged $key]]
    }
    write $output $lines
}

# Summary lines of a merged file whose records match every table in the
# folder by CRC, or a note where the tables have changed since
proc flicker::figure {path folder} {
    if {![file isfile $path]} {
        error "1/f check file $path does not exist"
    }
    set records [records [read_text $path] $path]
    set tables [lsort [glob -nocomplain -directory $folder *.txt]]
    if {[llength $tables] == 0} {
        error "no gm/ID table in $folder"
    }
    set changed 0
    foreach table $tables {
        set key [split [file rootname [file tail $table]] .]
        if {![dict exists $records $key] || [dict get $records $key table_crc32] ne [table_crc $table]} {
            incr changed
        }
    }
    set name [file tail $path]
    if {$changed > 0 || [dict size $records] != [llength $tables]} {
        return [comment_lines "The 1/f check in gmid/$name was made on other tables than these,\
            so its figure is left out until make flicker-check is run again."]
    }

    set resolved 0
    foreach table $tables {
        incr resolved [resolved [gmid::load $table]]
    }
    set total [totals [dict values $records]]
    set worst [dict get $total worst]
    comment_lines [format "The resolved vfl values lie within %.2f %% of the 1/f noise that\
        ngspice gives for the model's own source, over %d of the %d resolved values. The largest\
        difference is in %s of %s at %s, L = %s um, V_GS = %s V. Made by make flicker-check\
        (gmid/flicker_check.tcl), with the figure of each table in gmid/%s." \
        [dict get $worst largest_pct] [dict get $total values] $resolved \
        [dict get $worst column] [dict get $worst device] [dict get $worst corner] \
        [dict get $worst l_um] [dict get $worst vgs_v] $name]
}

proc flicker::comment_lines {text} {
    set lines {}
    set line "#"
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string length "$line $word"] > 78} {
            lappend lines $line
            set line "#"
        }
        append line " $word"
    }
    lappend lines $line
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc flicker::main {argv} {
    set usage "usage: flicker_check.tcl check DEVICE TABLE_CORNER TABLE RUN_FOLDER RESULT ?EVERY? ?LIMIT?\
        | merge OUTPUT RESULT..."
    set mode [lindex $argv 0]
    if {$mode eq "merge" && [llength $argv] >= 3} {
        merge [lindex $argv 1] [lrange $argv 2 end]
        return
    }
    if {$mode ne "check" || [llength $argv] < 6 || [llength $argv] > 8} {
        error $usage
    }
    lassign $argv - device name path folder output every limit
    if {$every eq ""} {
        set every 1
    }
    file delete -force $output
    set result [check $device $name $path $folder $every]
    puts [format "%s %s: %d values, largest difference %.3f %% (%s at L = %s um, V_GS = %s V)" \
        $device $name [dict get $result values] [expr {[dict get $result largest] * 100}] {*}[dict get $result worst]]
    if {$limit ne ""} {
        judge $result $limit
    }
    write $output [list [column_line] [record_line [record $device $name $result]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flicker::main $argv} message]} {
        puts stderr "flicker_check.tcl: $message"
        exit 1
    }
}
