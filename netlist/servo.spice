*==============================================================================
* servo.spice   DC servo with OA_1, OA_2 and the current reducer, written by the sizer
*==============================================================================

.subckt servo OUT VINT VREF_F VREF_F1 VGA IB_OA1 IB_OA2 VDD VSS

* R1 from OUT to RA in equal segments
XR11  OUT   RN1   VSS       sky130_fd_pr__res_xhigh_po w=0.69 l=18.23
XR12  RN1   RN2   VSS       sky130_fd_pr__res_xhigh_po w=0.69 l=18.23
XR13  RN2   RN3   VSS       sky130_fd_pr__res_xhigh_po w=0.69 l=18.23
XR14  RN3   RA    VSS       sky130_fd_pr__res_xhigh_po w=0.69 l=18.23

* Current reducer, M_a and M_b in one p-well on RS. C_RA is placed across
* M_a and returns to RS, so no stimulus current reaches VREF_F.
XMA   RA    VGA   RS    RS  sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=24 mult=24
XMB   RB    VGA   RS    RS  sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XCRA  RA    RS    sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 m=2 mult=2

* OA_1 holds RA on its own filtered copy VREF_F1, and OA_2 holds RB on
* VREF_F
XOA1  VREF_F1 RA  RS    IB_OA1 VDD VSS aux_amp_oa1
XOA2  VREF_F RB   VINT  IB_OA2 VDD VSS aux_amp_oa2

* integrator, top plate on RB
XC1   RB    VINT  sky130_fd_pr__cap_mim_m3_1 w=22.45 l=22.45 m=4 mult=4

.ends servo

