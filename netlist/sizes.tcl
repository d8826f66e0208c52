#==============================================================================
# sizes.tcl   device sizes written by the sizer
#==============================================================================

pseudo_resistor.w        4
pseudo_resistor.l        1
pseudo_resistor.nf       1
pseudo_resistor.cz_w     17.17
pseudo_resistor.cz_l     17.17
