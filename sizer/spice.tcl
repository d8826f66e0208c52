#==============================================================================
# spice.tcl   corners, kit models and ngspice runs
#==============================================================================

namespace eval spice {
    variable kit_lib libs.tech/combined/sky130.lib.spice
}

#------------------------------------------------------------------------------
# Corners of the specification
#------------------------------------------------------------------------------

# Reads the [[corner]] tables of a limits file. Only the corner keys are
# parsed, so the rest of the TOML is left alone.
proc spice::corners {path} {
    if {![file isfile $path]} {
        error "limits file $path does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set corners [dict create]
    set inside 0
    set current [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                add_corner corners $current $path
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: can't read corner line '$line'"
        }
        dict set current $key [string trim $value {"}]
    }
    if {$inside} {
        add_corner corners $current $path
    }

    dict for {name corner} $corners {
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: corner $name has no $key"
            }
        }
        foreach key {res cap} {
            if {![dict exists $corner $key]} {
                dict set corners $name $key nom
            }
        }
    }
    if {[dict size $corners] == 0} {
        error "$path holds no \[\[corner\]\] table"
    }
    return $corners
}

proc spice::add_corner {corners_name corner path} {
    upvar $corners_name corners
    if {![dict exists $corner name]} {
        error "$path: a corner has no name"
    }
    dict set corners [dict get $corner name] $corner
}

proc spice::corner {corners name} {
    if {![dict exists $corners $name]} {
        error "no corner named $name (known: [join [dict keys $corners] {, }])"
    }
    dict get $corners $name
}

#------------------------------------------------------------------------------
# Kit model lines
#------------------------------------------------------------------------------

proc spice::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A]} {
        error "PDK_ROOT must name the folder that holds sky130A"
    }
    return $::env(PDK_ROOT)/sky130A
}

# The kit pairs its res and cap corners with tt only, so the section of the
# process is written out and its passive parameter files are swapped. The
# mismatch sections end in _mm.
proc spice::model_lines {corner {mismatch 0}} {
    variable kit_lib
    set lib [pdk_root]/$kit_lib
    set process [dict get $corner process]
    if {$process ni {tt ss ff sf fs}} {
        error "process '$process' is not one of tt ss ff sf fs"
    }
    set passive [dict create nom nom typ nom low low high high]
    set legacy [dict create nom typical low low high high]
    foreach key {res cap} {
        set value [dict get $corner $key]
        if {![dict exists $passive $value]} {
            error "$key corner '$value' is not one of nom low high"
        }
        set $key [dict get $passive $value]
    }

    set handle [open $lib r]
    set text [read $handle]
    close $handle
    set section [expr {$mismatch ? "${process}_mm" : $process}]
    if {![regexp "\n\\.lib $section\n(.*?)\n\\.endl" $text -> body]} {
        error "$lib has no section $section"
    }

    set lines {}
    foreach line [split $body \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> name]} {
            set name [string map [list parameters_res_nom parameters_res_$res \
                parameters_cap_nom parameters_cap_$cap \
                res_typical__cap_typical res_[dict get $legacy $res]__cap_[dict get $legacy $cap]] $name]
            set name [file dirname $lib]/$name
            if {![file isfile $name]} {
                error "the kit has no model file $name for res $res and cap $cap"
            }
            lappend lines ".include $name"
        } elseif {[string index $line 0] eq "."} {
            lappend lines $line
        }
    }
    return $lines
}

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

# Runs a deck in its own folder with one thread. Returns the log.
proc spice::run {folder name deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file mkdir $folder
    set init [open $folder/.spiceinit w]
    puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\noptran 1 1 1 0 10u 0"
    close $init
    set handle [open $folder/$name.sp w]
    puts $handle $deck
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp 2>@1} log]
    cd $here
    set handle [open $folder/$name.log w]
    puts $handle $log
    close $handle

    if {$status} {
        error "ngspice failed on $folder/$name.sp, see $folder/$name.log"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line] || [regexp {Timestep too small|aborted} $line]} {
            error "ngspice reported '[string trim $line]' on $folder/$name.sp"
        }
    }
    return $log
}

# The values printed as 'name = number'. Every name asked for must be there
# exactly once and numeric.
proc spice::values {log names} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(\s+(from|at|targ|trig)=.*)?\s*$} $line -> name value]} {
            dict lappend found [string tolower $name] $value
        }
    }
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "ngspice printed no value of $name"
        }
        set list [dict get $found $key]
        if {[llength $list] != 1} {
            error "ngspice printed $name [llength $list] times"
        }
        set value [lindex $list 0]
        if {![string is double -strict $value] || $value ne $value || [string match -nocase *nan* $value]} {
            error "ngspice printed $name = $value, which is not a number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

#------------------------------------------------------------------------------
# Benches outside sign-off
#------------------------------------------------------------------------------

# Runs a bench deck at one corner of the specification with the given
# netlists, as sign-off would: the kit's models, the corner's temperature
# and a last .param vdd, which overrides the deck's default, as do the
# params given (a dict of name and value). A seed of 1 or more draws one
# mismatch sample.
proc spice::bench {deck netlists corner folder {params {}} {seed 0}} {
    if {![file isfile $deck]} {
        error "bench deck $deck does not exist"
    }
    set handle [open $deck r]
    set lines [split [read $handle] \n]
    close $handle
    # $ROOT is the project's folder, as in sign-off, and includes of the
    # project's own files are read from the deck's folder
    if {![info exists ::sizer_root]} {
        error "spice::bench needs the sizer's root folder for \$ROOT"
    }
    set root $::sizer_root
    set body {}
    foreach line [lrange $lines 1 end] {
        set line [regsub -all {\$ROOT\y|\$\{ROOT\}} $line [string map {\\ \\\\ & \\&} $root]]
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> name] && [file pathtype $name] eq "relative"} {
            set path [file join [file dirname $deck] $name]
            if {![file isfile $path]} {
                error "$deck includes $name, which does not exist"
            }
            set line ".include [file normalize $path]"
        }
        if {[string tolower [string trim $line]] ne ".end"} {
            lappend body $line
        }
    }
    if {![string is integer -strict $seed] || $seed < 0} {
        error "seed '$seed' is not a whole number of zero or more"
    }
    set text [list "[lindex $lines 0] at [dict get $corner name]" {*}[model_lines $corner [expr {$seed > 0}]] \
        ".temp [dict get $corner temp]"]
    if {$seed > 0} {
        lappend text ".option seed=$seed"
    }
    foreach netlist $netlists {
        if {![file isfile $netlist]} {
            error "netlist $netlist does not exist"
        }
        lappend text ".include [file normalize $netlist]"
    }
    lappend text {*}$body ".param vdd=[dict get $corner vdd]"
    dict for {name value} $params {
        if {![regexp {^[a-z_][a-z0-9_]*$} $name]} {
            error "'$name' is not a parameter name"
        }
        lappend text ".param $name=$value"
    }
    lappend text .end
    run $folder [file rootname [file tail $deck]] [join $text \n]
}
