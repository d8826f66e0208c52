*==============================================================================
* aux_amp.spice   OA_1 and OA_2 two-stage Miller amplifiers, written by the sizer
*==============================================================================

.subckt aux_amp_oa1 INP INN OUT IBIAS VDD VSS

* reference and sinks
XB0   IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XT    T     IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
XM7   OUT   IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=6

* input pair and mirror load
XM1   A     INN   T   VSS sky130_fd_pr__nfet_01v8_lvt w=86.13 l=1 nf=9
XM2   B     INP   T   VSS sky130_fd_pr__nfet_01v8_lvt w=86.13 l=1 nf=9
XM3   A     A     VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.7 l=4
XM4   B     A     VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.7 l=4

* second stage and compensation
XM6   OUT   B     VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.15 l=0.5 nf=1
XRZ   B     C     VSS     sky130_fd_pr__res_high_po w=1.41 l=24.45
XCC   C     OUT   sky130_fd_pr__cap_mim_m3_1 w=21.46 l=21.46 m=2

.ends aux_amp_oa1

.subckt aux_amp_oa2 INP INN OUT IBIAS VDD VSS

* reference and sinks
XB0   IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XT    T     IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=8
XM7   OUT   IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=10

* input pair and mirror load
XM1   A     INN   T   VSS sky130_fd_pr__nfet_01v8_lvt w=67.27 l=1 nf=7
XM2   B     INP   T   VSS sky130_fd_pr__nfet_01v8_lvt w=67.27 l=1 nf=7
XM3   A     A     VDD VDD sky130_fd_pr__pfet_01v8_lvt w=34.7 l=4
XM4   B     A     VDD VDD sky130_fd_pr__pfet_01v8_lvt w=34.7 l=4

* second stage and compensation
XM6   OUT   B     VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.91 l=0.5 nf=1
XRZ   B     C     VSS     sky130_fd_pr__res_high_po w=1.41 l=14.20
XCC   C     OUT   sky130_fd_pr__cap_mim_m3_1 w=24.61 l=24.61 m=5

.ends aux_amp_oa2

