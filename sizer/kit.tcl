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

# MIM capacitance per area (F/um2) and edge growth (um) at the nominal corner
proc kit::mim {} {
    set ca [parameter parameters_cap_nom.spice sw_cap_mim_ca]
    set dw [expr {[parameter parameters_cap_nom.spice sw_cap_mim_dw] * 1e6}]
    list $ca $dw
}

# side of a square cap_mim_m3_1 of capacitance c
proc kit::mim_side {c} {
    lassign [mim] ca dw
    if {$c <= 0} {
        error "MIM capacitance must be positive, got $c"
    }
    expr {sqrt($c / $ca) - $dw}
}
