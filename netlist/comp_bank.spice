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
XC0   T0    CMP   sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 m=1 mult=1

* bit 1, 2 units
XI1N  NB1   CODE1 VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1P  NB1   CODE1 VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB1N  B1    NB1   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB1P  B1    NB1   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XT1N  VG    B1    T1    VSS  sky130_fd_pr__nfet_01v8 w=9.70 l=0.15 nf=1 ad=2.813 as=2.813 pd=19.98 ps=19.98
XT1P  VG    NB1   T1    VDD  sky130_fd_pr__pfet_01v8 w=9.70 l=0.15 nf=1 ad=2.813 as=2.813 pd=19.98 ps=19.98
XS1   T1    NB1   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1   T1    CMP   sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 m=2 mult=2

* bit 2, 4 units
XI2N  NB2   CODE2 VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2P  NB2   CODE2 VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB2N  B2    NB2   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB2P  B2    NB2   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XT2N  VG    B2    T2    VSS  sky130_fd_pr__nfet_01v8 w=19.38 l=0.15 nf=2 ad=2.81 as=5.62 pd=19.96 ps=39.92
XT2P  VG    NB2   T2    VDD  sky130_fd_pr__pfet_01v8 w=19.38 l=0.15 nf=2 ad=2.81 as=5.62 pd=19.96 ps=39.92
XS2   T2    NB2   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.59 l=0.15 nf=1 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
XC2   T2    CMP   sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 m=4 mult=4

* bit 3, 8 units
XI3N  NB3   CODE3 VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI3P  NB3   CODE3 VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB3N  B3    NB3   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB3P  B3    NB3   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XT3N  VG    B3    T3    VSS  sky130_fd_pr__nfet_01v8 w=38.76 l=0.15 nf=4 ad=5.62 as=8.43 pd=39.92 ps=59.88
XT3P  VG    NB3   T3    VDD  sky130_fd_pr__pfet_01v8 w=38.76 l=0.15 nf=4 ad=5.62 as=8.43 pd=39.92 ps=59.88
XS3   T3    NB3   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.99 l=0.15 nf=1 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
XC3   T3    CMP   sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 m=8 mult=8

.ends comp_bank

