#==============================================================================
# compare.tcl   agreement of predictions with simulation
#==============================================================================

namespace eval compare {}

# Relative error of a prediction against a simulated value.
proc compare::error_of {predicted simulated} {
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$simulated == 0} {
        error "a simulated value of zero can't judge a prediction"
    }
    expr {($predicted - $simulated) / double(abs($simulated))}
}

# 1 when the prediction lies within the tolerance of the simulation.
proc compare::agrees {predicted simulated tolerance} {
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        error "tolerance '$tolerance' must be a positive number"
    }
    expr {abs([error_of $predicted $simulated]) <= $tolerance}
}
