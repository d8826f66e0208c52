*==============================================================================
* comp_bank.spice   compensation bank, written by the sizer
*==============================================================================

.subckt comp_bank VG CMP CODE0 CODE1 CODE2 CODE3 VDD VSS

* Each group's top plate T<n> goes to VG through a transmission gate when
* CODE<n> is high and to VSS through an nMOS when it is low. Bottom plates
* are on CMP.

* bit 0, 1 units
XI0N  NB0   CODE0 VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI0P  NB0   CODE0 VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB0N  B0    NB0   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB0P  B0    NB0   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XT0N  VG    B0    T0    VSS  sky130_fd_pr__nfet_01v8 w=7.00 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XT0P  VG    NB0   T0    VDD  sky130_fd_pr__pfet_01v8 w=7.00 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS0   T0    NB0   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC0   T0    CMP   sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28 m=1 mult=1

* bit 1, 2 units
XI1N  NB1   CODE1 VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1P  NB1   CODE1 VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB1N  B1    NB1   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB1P  B1    NB1   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XT1N  VG    B1    T1    VSS  sky130_fd_pr__nfet_01v8 w=9.55 l=0.15 nf=1 ad=2.769 as=2.769 pd=19.68 ps=19.68
XT1P  VG    NB1   T1    VDD  sky130_fd_pr__pfet_01v8 w=9.55 l=0.15 nf=1 ad=2.769 as=2.769 pd=19.68 ps=19.68
XS1   T1    NB1   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1   T1    CMP   sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28 m=2 mult=2

* bit 2, 4 units
XI2N  NB2   CODE2 VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2P  NB2   CODE2 VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB2N  B2    NB2   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB2P  B2    NB2   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XT2N  VG    B2    T2    VSS  sky130_fd_pr__nfet_01v8 w=19.10 l=0.15 nf=2 ad=2.769 as=5.539 pd=19.68 ps=39.36
XT2P  VG    NB2   T2    VDD  sky130_fd_pr__pfet_01v8 w=19.10 l=0.15 nf=2 ad=2.769 as=5.539 pd=19.68 ps=39.36
XS2   T2    NB2   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
XC2   T2    CMP   sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28 m=4 mult=4

* bit 3, 8 units
XI3N  NB3   CODE3 VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI3P  NB3   CODE3 VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB3N  B3    NB3   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB3P  B3    NB3   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XT3N  VG    B3    T3    VSS  sky130_fd_pr__nfet_01v8 w=38.08 l=0.15 nf=4 ad=5.522 as=8.282 pd=39.24 ps=58.86
XT3P  VG    NB3   T3    VDD  sky130_fd_pr__pfet_01v8 w=38.08 l=0.15 nf=4 ad=5.522 as=8.282 pd=39.24 ps=58.86
XS3   T3    NB3   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 nf=1 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
XC3   T3    CMP   sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28 m=8 mult=8

.ends comp_bank

