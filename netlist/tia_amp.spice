*==============================================================================
* tia_amp.spice   TIA amplifier A0 with C_F, written by the sizer
*==============================================================================

.subckt tia_amp VG VREF_F OUT IBIAS VDD VSS

* reference and nMOS sinks
XB0   IBIAS IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XT1   T1    TG    VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=80 mult=80
XT2   T2    IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=16 mult=16
XSP   VBP   IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XSC   VBPC  IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XSB   VBPAB IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=1

* pMOS bias and sources
XPD   VBP   VBP   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XPC   VBPC  VBPC  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2.67 l=2
XPS   VBNC  VBP   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XPSB  VBNAB VBP   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XNC   VBNC  VBNC  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1

* Tail-gate filter. The noise of the reference diode and of the bias
* current, mirrored 1:80, would move the common source and reach VG
* through the gate capacitance of the VG-side input.
XRF1  IBIAS VDD   TF1   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XRF2  TF1   VDD   TG    VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XCT   VSS   TG    VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=10 mult=10

* input pair, VG inverting
XM1   D1    VG     T1   VSS sky130_fd_pr__nfet_01v8_lvt w=362.40 l=0.5 nf=40
XM2   D2    VREF_F T1   VSS sky130_fd_pr__nfet_01v8_lvt w=362.40 l=0.5 nf=40
XR1   VDD   D1     VSS  sky130_fd_pr__res_high_po w=1.41 l=4.76
XR2   VDD   D2     VSS  sky130_fd_pr__res_high_po w=1.41 l=4.76

* folded cascode
XM3   F1    D2    T2    VSS sky130_fd_pr__nfet_01v8_lvt w=45.90 l=0.5 nf=5
XM4   F2    D1    T2    VSS sky130_fd_pr__nfet_01v8_lvt w=45.90 l=0.5 nf=5
XM5   F1    VBP   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=12 mult=12
XM6   F2    VBP   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=12 mult=12
XM7   X1    VBPC  F1    VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=4 mult=4
XM8   GP    VBPC  F2    VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=4 mult=4
XM9   X1    VBNC  Y1    VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4
XM10  GN    VBNC  Y2    VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4
XM11  Y1    X1    VSS   VSS sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 mult=4
XM12  Y2    X1    VSS   VSS sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 mult=4

* class-AB control and its replica stacks
XMFP  GN    VBPAB GP    VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=2 mult=2
XMFN  GP    VBNAB GN    VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=2 mult=2
XPB1  PA    PA    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XPB2  VBPAB VBPAB PA    VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XNB2  VBNAB VBNAB NA    VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XNB1  NA    NA    VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5

* output stage
XMPO  OUT   GP    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=30 mult=30
XMNO  OUT   GN    VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=30 mult=30

* Miller capacitors and C_F, top plates first
XCM1  GP    OUT   sky130_fd_pr__cap_mim_m3_1 w=21.59 l=21.59
XCM2  GN    OUT   sky130_fd_pr__cap_mim_m3_1 w=21.59 l=21.59
XCF   VG    OUT   sky130_fd_pr__cap_mim_m3_1 w=7.60 l=7.60

.ends tia_amp

