#==============================================================================
# gmid.tcl   gm/ID table reader and interpolation
#==============================================================================

namespace eval gmid {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # noise value the sweep could not resolve, allowed in noise columns only
    variable marker        unresolved
    variable noise_columns {gamma vfl_*}
}

#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------

# Returns a dict with the file, its column names and, per length, the rows
# in file order.
proc gmid::load {path} {
    variable number
    variable marker
    if {![file isfile $path]} {
        error "gm/ID table $path does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set columns {}
    set lengths [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$columns eq ""} {
            set columns $line
            if {[lindex $columns 0] ne "l_um"} {
                error "$path:$line_number: the column line must start with l_um"
            }
            continue
        }
        if {[llength $line] != [llength $columns]} {
            error "$path:$line_number: [llength $line] fields where [llength $columns] columns are named"
        }
        foreach field $line name $columns {
            if {![regexp $number $field] && !($field eq $marker && [noise_column $name])} {
                error "$path:$line_number: $name is '$field', not a number"
            }
        }
        dict lappend lengths [expr {double([lindex $line 0])}] $line
    }
    if {$columns eq "" || [dict size $lengths] == 0} {
        error "gm/ID table $path holds no rows"
    }
    dict create file $path columns $columns lengths $lengths
}

proc gmid::noise_column {name} {
    variable noise_columns
    foreach pattern $noise_columns {
        if {[string match $pattern $name]} {
            return 1
        }
    }
    return 0
}

proc gmid::column {table name} {
    set index [lsearch -exact [dict get $table columns] $name]
    if {$index < 0} {
        error "gm/ID table [dict get $table file] has no column $name"
    }
    return $index
}

proc gmid::rows {table length} {
    set key [expr {double($length)}]
    if {![dict exists $table lengths $key]} {
        error "gm/ID table [dict get $table file] has no length $length um (has [join [dict keys [dict get $table lengths]] {, }])"
    }
    dict get $table lengths $key
}

#------------------------------------------------------------------------------
# Interpolation
#------------------------------------------------------------------------------

# Linear interpolation over xs, which may rise or fall but must be strictly
# monotonic. A value outside the range of xs is an error, and so is a
# bracketing row whose y holds the marker.
proc gmid::interpolate {xs ys x what} {
    variable marker
    set count [llength $xs]
    if {$count < 2} {
        error "$what needs two rows or more"
    }
    if {$marker in $xs} {
        error "$what: the abscissa holds '$marker'"
    }
    set rising [expr {[lindex $xs end] > [lindex $xs 0]}]
    for {set i 1} {$i < $count} {incr i} {
        set step [expr {[lindex $xs $i] - [lindex $xs $i-1]}]
        if {$rising ? $step <= 0 : $step >= 0} {
            error "$what is not monotonic"
        }
    }
    set low [expr {min([lindex $xs 0], [lindex $xs end])}]
    set high [expr {max([lindex $xs 0], [lindex $xs end])}]
    if {$x < $low || $x > $high} {
        error "$what: $x lies outside the table ($low to $high)"
    }
    for {set i 1} {$i < $count} {incr i} {
        set x0 [lindex $xs $i-1]
        set x1 [lindex $xs $i]
        if {($x - $x0) * ($x - $x1) <= 0} {
            set y0 [lindex $ys $i-1]
            set y1 [lindex $ys $i]
            if {$x == $x0 && $y0 ne $marker} {
                return $y0
            }
            if {$x == $x1 && $y1 ne $marker} {
                return $y1
            }
            foreach xk [list $x0 $x1] yk [list $y0 $y1] {
                if {$yk eq $marker} {
                    return -code error -errorcode {GMID UNRESOLVED} \
                        "$what: no value at $x, because the row at $xk is marked $marker"
                }
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    error "$what: $x was not bracketed"
}

# A column at a given V_GS.
proc gmid::at_vgs {table length vgs name} {
    set x [column $table vgs_v]
    set y [column $table $name]
    set xs {}
    set ys {}
    foreach row [rows $table $length] {
        lappend xs [lindex $row $x]
        lappend ys [lindex $row $y]
    }
    interpolate $xs $ys $vgs "$name by V_GS at L = $length um in [dict get $table file]"
}

# A column at a given value of another column, on the monotonic tail of the
# sweep: from the highest V_GS back to where the other column turns. For
# gm/ID this is the branch of strong inversion, and some pfet tables have a
# shallow second peak in weak inversion that it leaves out.
proc gmid::by {table length xname x name} {
    set xi [column $table $xname]
    set yi [column $table $name]
    set rows [rows $table $length]
    set first [expr {[llength $rows] - 1}]
    if {$first > 0} {
        set falling [expr {[lindex $rows $first-1 $xi] > [lindex $rows $first $xi]}]
        while {$first > 0} {
            set before [lindex $rows $first-1 $xi]
            set here [lindex $rows $first $xi]
            if {$falling ? $before <= $here : $before >= $here} {
                break
            }
            incr first -1
        }
    }
    set xs {}
    set ys {}
    foreach row [lrange $rows $first end] {
        lappend xs [lindex $row $xi]
        lappend ys [lindex $row $yi]
    }
    interpolate $xs $ys $x "$name by $xname at L = $length um in [dict get $table file]"
}

proc gmid::at_gm_id {table length gm_id name} {
    by $table $length gm_id $gm_id $name
}

proc gmid::at_id_w {table length id_w name} {
    by $table $length id_w $id_w $name
}

#------------------------------------------------------------------------------
# V_DS axis
#------------------------------------------------------------------------------

# V_DS values N in mV of the id_w_vdsN and gm_gds_vdsN pairs, rising
proc gmid::vds_axis {table} {
    set file [dict get $table file]
    set columns [dict get $table columns]
    set axis {}
    foreach name $columns {
        if {[regexp {^gm_gds_vds([0-9]+)$} $name -> millivolts]} {
            if {"id_w_vds$millivolts" ni $columns} {
                error "gm/ID table $file has $name but no id_w_vds$millivolts"
            }
            lappend axis $millivolts
        } elseif {[regexp {^id_w_vds([0-9]+)$} $name -> millivolts] && "gm_gds_vds$millivolts" ni $columns} {
            error "gm/ID table $file has $name but no gm_gds_vds$millivolts"
        }
    }
    if {[llength $axis] < 2} {
        error "gm/ID table $file has no V_DS axis of two gm_gds_vdsN columns or more"
    }
    lsort -integer $axis
}

# gm/gds at a current density and V_DS: by I_D/W in the two V_DS columns
# that bracket vds, then linear in V_DS
proc gmid::gm_gds_at {table length id_w vds} {
    set axis [vds_axis $table]
    if {![string is double -strict $vds]} {
        error "V_DS '$vds' is not a number"
    }
    set millivolts [expr {round($vds * 1e6) / 1e3}]
    if {$millivolts < [lindex $axis 0] || $millivolts > [lindex $axis end]} {
        error "gm/ID table [dict get $table file]: V_DS = $vds V lies outside its axis\
            ([expr {[lindex $axis 0] / 1e3}] to [expr {[lindex $axis end] / 1e3}] V)"
    }
    for {set i 1} {$i < [llength $axis]} {incr i} {
        set low [lindex $axis $i-1]
        set high [lindex $axis $i]
        if {$millivolts <= $high} {
            break
        }
    }
    if {$millivolts == $low} {
        return [by $table $length id_w_vds$low $id_w gm_gds_vds$low]
    }
    if {$millivolts == $high} {
        return [by $table $length id_w_vds$high $id_w gm_gds_vds$high]
    }
    set y0 [by $table $length id_w_vds$low $id_w gm_gds_vds$low]
    set y1 [by $table $length id_w_vds$high $id_w gm_gds_vds$high]
    expr {$y0 + ($y1 - $y0) * ($millivolts - $low) / double($high - $low)}
}

#------------------------------------------------------------------------------
# Input noise
#------------------------------------------------------------------------------

# Gate-referred noise PSD of a device of gate area W L, at gm and a column
# vfl_<frequency>: white 4 k T gamma / gm plus the 1/f part. Where the 1/f
# part is marked unresolved it was below 1e-3 of the white floor, so that
# bound stands for it; the reader itself still refuses the row.
proc gmid::input_noise {table length id_w frequency temp gm area} {
    set white [expr {4.0 * 1.380649e-23 * ($temp + 273.15) * [at_id_w $table $length $id_w gamma] / $gm}]
    try {
        set flicker [expr {pow([at_id_w $table $length $id_w vfl_$frequency], 2) / $area}]
    } trap {GMID UNRESOLVED} {} {
        set flicker [expr {1e-3 * $white}]
    }
    expr {$white + $flicker}
}
