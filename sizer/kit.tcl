#==============================================================================
# kit.tcl   device parameters read from the PDK
#==============================================================================

namespace eval kit {}

# The nominal value of a .param in one of the kit's continuous parameter
# files, e.g. sw_cap_mim_ca = {2e-15+corner_factor*0.0}.
proc kit::parameter {file name} {
    set path [spice::pdk_root]/libs.tech/combined/continuous/$file
    if {![file isfile $path]} {
        error "the kit has no parameter file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set pattern [format {(?n)^\.param\s+%s\s*=\s*\{?([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $name]
    if {![regexp $pattern $text -> value]} {
        error "$path has no numeric .param $name"
    }
    return [expr {double($value)}]
}

# MIM capacitance per area (F/um2) and edge growth (um) at a cap corner
proc kit::mim {{corner nom}} {
    set ca [corner_value parameters_cap_$corner.spice sw_cap_mim_ca]
    set dw [expr {[corner_value parameters_cap_$corner.spice sw_cap_mim_dw] * 1e6}]
    list $ca $dw
}

# The kit writes each corner as {nominal+corner_factor*step}, and every
# section of its library sets corner_factor to 1.
proc kit::corner_value {file name} {
    set path [spice::pdk_root]/libs.tech/combined/continuous/$file
    if {![file isfile $path]} {
        error "the kit has no parameter file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set pattern [format {(?n)^\.param\s+%s\s*=\s*\{(%s)\+corner_factor\*(%s)\}} $name $number $number]
    if {![regexp $pattern $text -> base step]} {
        error "$path has no corner form for .param $name"
    }
    expr {double($base) + double($step)}
}

# side of a square cap_mim_m3_1 of capacitance c
proc kit::mim_side {c} {
    lassign [mim] ca dw
    if {$c <= 0} {
        error "MIM capacitance must be positive, got $c"
    }
    expr {sqrt($c / $ca) - $dw}
}

# A capacitance as m equal square MIM units no wider than max_side, since
# the kit's generator draws one capacitor up to 30 um a side.
proc kit::mim_units {c {max_side 25.0}} {
    lassign [mim] ca dw
    set largest [expr {$ca * ($max_side + $dw) * ($max_side + $dw)}]
    set m [expr {max(1, int(ceil($c / $largest - 1e-9)))}]
    list [format %.2f [mim_side [expr {$c / $m}]]] $m
}
