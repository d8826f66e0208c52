#==============================================================================
# faults.test   planted faults apply to a copy
#==============================================================================

source [file join [pwd] tests common.tcl]

set folder [scratch faults]

foreach patch [lsort [glob -nocomplain tests/faults/*.patch]] {
    set name [file rootname [file tail $patch]]

    test faults-$name-1 "$name opens by saying it is a deliberate test bug" -body {
        string match -nocase "deliberate test bug*" [lindex [split [read_file $patch] \n] 0]
    } -result 1

    test faults-$name-2 "$name applies to a copy of the project" -body {
        set copy [file join $folder $name]
        file mkdir $copy
        foreach part {bench netlist sizer layout signoff digital} {
            file copy -force $part $copy
        }
        exec patch -p1 -d $copy -i [file normalize $patch]
    } -match glob -result {patching file *}
}

cleanupTests
