*==============================================================================
* aux_amp.spice   OA_1 and OA_2 two-stage Miller amplifiers, written by the sizer
*==============================================================================

.subckt aux_amp_oa1 INP INN OUT IBIAS VDD VSS

* reference and sinks
XB0   IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4
XT    T     TG    VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 m=4 mult=4
XM7   OUT   TG    VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 m=6 mult=6

* Filter of the sinks' gate. The tail's noise moves the common source, and
* the gate capacitance of the VREF_F-side input passes it to VREF_F, which
* A0 also takes.
XRF1  IBIAS VDD   TF1   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XRF2  TF1   VDD   TF2   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XRF3  TF2   VDD   TF3   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XRF4  TF3   VDD   TF4   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XRF5  TF4   VDD   TF5   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XRF6  TF5   VDD   TG    VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XCT   VSS   TG    VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=4 mult=4

* input pair and mirror load
XM1   A     INN   T   VSS sky130_fd_pr__nfet_01v8_lvt w=364.00 l=1 nf=40
XM2   B     INP   T   VSS sky130_fd_pr__nfet_01v8_lvt w=364.00 l=1 nf=40
XM3   A     A     VDD VDD sky130_fd_pr__pfet_01v8_lvt w=17.36 l=4
XM4   B     A     VDD VDD sky130_fd_pr__pfet_01v8_lvt w=17.36 l=4

* second stage and compensation
XM6   OUT   B     VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.15 l=0.5 nf=1
XRZ   B     C     VSS     sky130_fd_pr__res_high_po w=1.41 l=24.45
XCC   C     OUT   sky130_fd_pr__cap_mim_m3_1 w=22.05 l=22.05 m=4 mult=4

.ends aux_amp_oa1

.subckt aux_amp_oa2 INP INN OUT IBIAS VDD VSS

* reference and sinks
XB0   IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4
XT    T     TG    VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 m=8 mult=8
XM7   OUT   TG    VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 m=10 mult=10

* Filter of the sinks' gate. The tail's noise moves the common source, and
* the gate capacitance of the VREF_F-side input passes it to VREF_F, which
* A0 also takes.
XRF1  IBIAS VDD   TF1   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XRF2  TF1   VDD   TF2   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XRF3  TF2   VDD   TF3   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XRF4  TF3   VDD   TF4   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XRF5  TF4   VDD   TF5   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XRF6  TF5   VDD   TG    VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XCT   VSS   TG    VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=4 mult=4

* input pair and mirror load
XM1   A     INN   T   VSS sky130_fd_pr__nfet_01v8_lvt w=268.52 l=1 nf=28
XM2   B     INP   T   VSS sky130_fd_pr__nfet_01v8_lvt w=268.52 l=1 nf=28
XM3   A     A     VDD VDD sky130_fd_pr__pfet_01v8_lvt w=34.72 l=4
XM4   B     A     VDD VDD sky130_fd_pr__pfet_01v8_lvt w=34.72 l=4

* second stage and compensation
XM6   OUT   B     VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.91 l=0.5 nf=1
XRZ   B     C     VSS     sky130_fd_pr__res_high_po w=1.41 l=14.20
XCC   C     OUT   sky130_fd_pr__cap_mim_m3_1 w=24.54 l=24.54 m=6 mult=6

.ends aux_amp_oa2

