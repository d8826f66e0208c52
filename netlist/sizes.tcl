#==============================================================================
# sizes.tcl   device sizes written by the sizer
#==============================================================================

pseudo_resistor.w        4
pseudo_resistor.l        1
pseudo_resistor.nf       1
pseudo_resistor.cz_w     17.17
pseudo_resistor.cz_l     17.17
amp.w_pair               477.12
amp.nf_pair              48
amp.l_pair               0.5
amp.w_load               1.41
amp.l_load               4.76
amp.w_fold               22.95
amp.nf_fold              3
amp.l_fold               0.5
amp.m_tail1              80
amp.m_tail2              8
amp.m_source             6
amp.m_cascode            2
amp.m_out                30
amp.m_float              1
amp.cm_side              14.82
amp.cf_side              7.60
