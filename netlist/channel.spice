*==============================================================================
* channel.spice   readout channel of the cells, written by the sizer
*==============================================================================

.subckt channel VDD VSS VG OUT CMP CODE0 CODE1 CODE2 CODE3 VREF

* references and bias currents
XBIAS  VDD VSS VREF VREF_F VREF_F1 IB_A0 IB_OA1 IB_OA2 VGA bias

* TIA with C_F, and the servo's path from OUT back to VG
XAMP   VG VREF_F OUT IB_A0 VDD VSS tia_amp
XSERVO OUT VINT VREF_F VREF_F1 VGA IB_OA1 IB_OA2 VDD VSS servo
XPR    VINT VG VDD VSS pseudo_resistor

* compensation bank on VG, driven from CMP
XBANK  VG CMP CODE0 CODE1 CODE2 CODE3 VDD VSS comp_bank

.ends channel

