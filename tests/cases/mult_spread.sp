Mismatch of parallel units
*==============================================================================
* mult_spread.sp   current spread of m=24 units with and without mult
*==============================================================================

* M_a's unit drawn as 24 parallel units: with m alone, with the kit's mult
* equal to m, and with mult doubled
.subckt alone g
vd d 0 0.9
x1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=24
.ends alone

.subckt units g
vd d 0 0.9
x1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=24 mult=24
.ends units

.subckt doubled g
vd d 0 0.9
x1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=24 mult=48
.ends doubled

* common gate, each drain at 0.9 V
vg g 0 0.55

* 40 instances of alone
xa0   g alone
xa1   g alone
xa2   g alone
xa3   g alone
xa4   g alone
xa5   g alone
xa6   g alone
xa7   g alone
xa8   g alone
xa9   g alone
xa10  g alone
xa11  g alone
xa12  g alone
xa13  g alone
xa14  g alone
xa15  g alone
xa16  g alone
xa17  g alone
xa18  g alone
xa19  g alone
xa20  g alone
xa21  g alone
xa22  g alone
xa23  g alone
xa24  g alone
xa25  g alone
xa26  g alone
xa27  g alone
xa28  g alone
xa29  g alone
xa30  g alone
xa31  g alone
xa32  g alone
xa33  g alone
xa34  g alone
xa35  g alone
xa36  g alone
xa37  g alone
xa38  g alone
xa39  g alone

* 40 instances of units
xb0   g units
xb1   g units
xb2   g units
xb3   g units
xb4   g units
xb5   g units
xb6   g units
xb7   g units
xb8   g units
xb9   g units
xb10  g units
xb11  g units
xb12  g units
xb13  g units
xb14  g units
xb15  g units
xb16  g units
xb17  g units
xb18  g units
xb19  g units
xb20  g units
xb21  g units
xb22  g units
xb23  g units
xb24  g units
xb25  g units
xb26  g units
xb27  g units
xb28  g units
xb29  g units
xb30  g units
xb31  g units
xb32  g units
xb33  g units
xb34  g units
xb35  g units
xb36  g units
xb37  g units
xb38  g units
xb39  g units

* 40 instances of doubled
xc0   g doubled
xc1   g doubled
xc2   g doubled
xc3   g doubled
xc4   g doubled
xc5   g doubled
xc6   g doubled
xc7   g doubled
xc8   g doubled
xc9   g doubled
xc10  g doubled
xc11  g doubled
xc12  g doubled
xc13  g doubled
xc14  g doubled
xc15  g doubled
xc16  g doubled
xc17  g doubled
xc18  g doubled
xc19  g doubled
xc20  g doubled
xc21  g doubled
xc22  g doubled
xc23  g doubled
xc24  g doubled
xc25  g doubled
xc26  g doubled
xc27  g doubled
xc28  g doubled
xc29  g doubled
xc30  g doubled
xc31  g doubled
xc32  g doubled
xc33  g doubled
xc34  g doubled
xc35  g doubled
xc36  g doubled
xc37  g doubled
xc38  g doubled
xc39  g doubled

* relative spread of the drain currents in each group
.control
op
let ia = vector(40)
let ib = vector(40)
let ic = vector(40)
let k = 0
repeat 40
  let ia[k] = -i(v.xa{$&k}.vd)
  let ib[k] = -i(v.xb{$&k}.vd)
  let ic[k] = -i(v.xc{$&k}.vd)
  let k = k + 1
end
let spread_alone   = sqrt(mean((ia - mean(ia))^2)) / mean(ia)
let spread_units   = sqrt(mean((ib - mean(ib))^2)) / mean(ib)
let spread_doubled = sqrt(mean((ic - mean(ic))^2)) / mean(ic)
print spread_alone
print spread_units
print spread_doubled
.endc
.end
