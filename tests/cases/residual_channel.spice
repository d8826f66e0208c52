*==============================================================================
* residual_channel.spice   ideal amplifier around the bank for a hand check
*==============================================================================

* The residual bench divides out the channel's transfer, so an ideal
* amplifier that holds VG at VDD/2 stands in for every cell but the bank.
.subckt channel VDD VSS VG OUT CMP CODE0 CODE1 CODE2 CODE3 VREF
EREF  VREF 0    VDD  VSS 0.5
EAMP  OUT  VREF VREF VG  1e4
CF    VG   OUT  120f
RF    VG   OUT  1g
XBANK VG CMP CODE0 CODE1 CODE2 CODE3 VDD VSS comp_bank
.ends channel
