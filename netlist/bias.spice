*==============================================================================
* bias.spice   bias cell, written by the sizer
*==============================================================================

.subckt bias VDD VSS VREF VREF_F VREF_F1 IB_A0 IB_OA1 IB_OA2 VGA

* beta multiplier, N2 in its own p-well on NR
XN1   VN    VN    VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 m=2 mult=2
XN2   VP    VN    NR    NR  sky130_fd_pr__nfet_01v8_lvt w=10 l=2 m=16 mult=16
XRR   NR    VSS   VSS       sky130_fd_pr__res_xhigh_po w=0.69 l=6.36
XP1   VP    VP    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2
XP2   VN    VP    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2

* outputs to the amplifiers
XIA0  IB_A0  VP   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=2 mult=2
XIO1  IB_OA1 VP   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=2 mult=2
XIO2  IB_OA2 VP   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=2 mult=2

* start-up
XSP   SU    VSS   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
XSD   SU    VN    VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2
XST   VP    SU    VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=1

* VREF divider and its copy for the replica
XRD1  VDD   VREF  VSS       sky130_fd_pr__res_xhigh_po w=0.69 l=57.06
XRD2  VREF  VSS   VSS       sky130_fd_pr__res_xhigh_po w=0.69 l=57.06
XRC1  VDD   VC    VSS       sky130_fd_pr__res_xhigh_po w=0.69 l=57.06
XRC2  VC    VSS   VSS       sky130_fd_pr__res_xhigh_po w=0.69 l=57.06

* low-current line
XDV1  VL    VN    DV1   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2
XDV2  DV1   VN    DV2   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2
XDV3  DV2   VN    DV3   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2
XDV4  DV3   VN    DV4   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2
XDV5  DV4   VN    DV5   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2
XDV6  DV5   VN    DV6   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2
XDV7  DV6   VN    DV7   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2
XDV8  DV7   VN    DV8   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2
XDV9  DV8   VN    DV9   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2
XDV10 DV9   VN    VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2
XPL   VL    VL    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=25 mult=25

* replica of M_a, all in one p-well on VC
XPY   VGA   VL    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XPG   GF    VL    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XPX   VX    VL    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=17 mult=17
XRX1  VX    RX1   VSS       sky130_fd_pr__res_xhigh_po w=0.69 l=18.23
XRX2  RX1   RX2   VSS       sky130_fd_pr__res_xhigh_po w=0.69 l=18.23
XRX3  RX2   RX3   VSS       sky130_fd_pr__res_xhigh_po w=0.69 l=18.23
XRX4  RX3   VC    VSS       sky130_fd_pr__res_xhigh_po w=0.69 l=18.23
XMG   GF    GF    VX    VC  sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XMF   VGA   GF    VD    VC  sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XMR   VD    VGA   VC    VC  sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XCG   VSS   VGA   VSS   VSS sky130_fd_pr__nfet_01v8 w=6.32 l=6.32

* return of the replica current from VC
XPK   K2    VL    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XNK2  K2    K2    K1    VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XNK1  K1    K1    VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XNS2  VC    K2    KS    VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=19 mult=19
XNS1  KS    K1    VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=19 mult=19

* Supply detector. DY falls once VDD passes the V_GS of both diodes, where
* the mirror of the stack outweighs one unit of the low-current line.
XDP   DA    DA    VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XDN   DA    DA    VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XDM   DY    DA    VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=1 mult=1
XDU   DY    VL    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4

* Delay, which starts when DY falls and holds VREF_F and VREF_F1 on VREF
* until A0 and the servo have settled. DY resets the timing capacitor
* whenever VDD is below the threshold.
XPT1  PM    VL    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XPT2  PT    VL    PM    VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XCT   PT    VSS   sky130_fd_pr__cap_mim_m3_1 w=24.60 l=24.60 m=3 mult=3
XRS   PT    DY    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XI1P  POR   PT    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XI1N  POR   PT    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XI2P  PORB  POR   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XI2N  PORB  POR   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1

* VREF_F filter, pseudo-resistor in deep n-well, shorted during the delay
XSWN  VREF  POR   VREF_F VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XSWP  VREF  PORB  VREF_F VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XPRA  VREF  VREF  VREF_F VREF_F sky130_fd_pr__nfet_01v8_lvt w=5.62 l=1
XPRB  VREF_F VREF_F VREF VREF   sky130_fd_pr__nfet_01v8_lvt w=5.62 l=1
XCF   VSS   VREF_F VSS  VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=7 mult=7

* OA_1's own copy, VREF_F1, filtered again from VREF_F, so that OA_1 puts
* no ripple of RA on A0's reference
XSWN1 VREF  POR   VREF_F1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XSWP1 VREF  PORB  VREF_F1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XPRC  VREF_F VREF_F VREF_F1 VREF_F1 sky130_fd_pr__nfet_01v8_lvt w=28.12 l=1
XPRD  VREF_F1 VREF_F1 VREF_F VREF_F sky130_fd_pr__nfet_01v8_lvt w=28.12 l=1
XCF1  VSS   VREF_F1 VSS  VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=7 mult=7

.ends bias

