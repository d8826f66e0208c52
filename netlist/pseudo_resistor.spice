*==============================================================================
* pseudo_resistor.spice   pseudo-resistor with C_Z, written by the sizer
*==============================================================================

.subckt pseudo_resistor VINT VG VDD VSS

* each device in its own deep n-well, p-well tied to its source
XMA VG   VG   VINT VINT sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
XMB VINT VINT VG   VG   sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1

* C_Z, top plate on VG
XCZ VG VINT sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29

.ends pseudo_resistor

