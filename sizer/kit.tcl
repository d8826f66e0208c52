#==============================================================================
# kit.tcl   device parameters read from the PDK
#==============================================================================

namespace eval kit {}

# text of one of the kit's continuous parameter files
proc kit::parameter_file {file} {
    set path [spice::pdk_root]/libs.tech/combined/continuous/$file
    if {![file isfile $path]} {
        error "the kit has no parameter file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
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
    set text [parameter_file $file]
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set pattern [format {(?n)^\.param\s+%s\s*=\s*\{(%s)\+corner_factor\*(%s)\}} $name $number $number]
    if {![regexp $pattern $text -> base step]} {
        error "$file has no corner form for .param $name"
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
