===================================
Lock-in readout channel, datasheet
===================================

The full datasheet follows with the layouts and hand-over views. This part
holds the operating notes that the schematic benches already fix.

1. Notes
========

1.1 Supply ramp
---------------

VREF_F and VREF_F1 are shorted to VREF while the supply comes up, so that
A0 and the servo settle before the filters are released. A supply detector
in the bias cell trips when VDD passes the V_GS of a pMOS and an nMOS diode
in series, and a delay then runs on the timing capacitor before the short
opens. The detector re-arms whenever VDD falls below its threshold. The
sizer's figures at each corner's own supply are given below (netlist/report.txt).

==========  ==========  ==========  ==========  ==========  =====
Figure      tt          slow        fast        cold        Unit
==========  ==========  ==========  ==========  ==========  =====
Threshold   1.45        1.30        1.30        1.53        V
Delay       650         549         569         675         µs
==========  ==========  ==========  ==========  ==========  =====

In ngspice on a 1 ms ramp (bench/detector.sp, in the same report) the
threshold reads 1.38 V at tt, 1.24 V at slow, 1.22 V at fast and 1.47 V at
cold, and the delay 487 to 562 µs. A ramp is covered as long as the delay
outlasts the part of the ramp above the threshold. That holds for ramps up
to about 1.3 ms at the fast corner, 2.1 ms at slow, 2.4 ms at tt and 6 ms at
cold. OUT then settles within 10 mV of its operating point as the rows
startup and startup_ramp give, after ramps of 10 µs, 50 µs and 1 ms.

A 10 ms ramp is not covered. The short opens while VDD is still rising, and
VREF_F and VREF_F1, which only their pseudo-resistors then hold, lag VREF
by tens of mV. Brown-outs re-arm the detector and recover like a power-up.
The table gives ``make supply-events -j2`` on the schematic netlists of
commit 16da6ee: the settling from the end of each event, where VDD is back
at its level, or how far OUT still is from its operating point 2 ms after
the end of a 10 ms ramp. In the dip VDD falls to 1.0 V for 100 µs, and in
the drop to 0 V for 1 ms, with 10 µs edges. In that run OUT ended within
0.17 mV of its operating point after each brown-out.

=====  ===========  ===========  =============  ===========
Event  tt           slow         fast           cold
=====  ===========  ===========  =============  ===========
10 ms  899 mV off   190 mV off   62.3 mV off    34.2 mV off
dip    88 µs        69 µs        52 µs          114 µs
drop   76 µs        53 µs        39 µs          97 µs
=====  ===========  ===========  =============  ===========

1.2 Compensation unit
---------------------

The compensation unit is a 3.28 µm square MIM, 23.53 fF on the kit's model
at the nominal cap corner and 25.12 fF in the extracted bank at tt, not the
published 20 fF. With the kit's MIM corners a 20 fF unit leaves 48.8 fF at
C_E = 300 fF at the low cap corner. The sizer fits the unit on the
extracted bank (section 1.6), which leaves at most 8.61 fF at the three
specified C_E values and cap corners. The tables of both are in
netlist/report.txt, written by the sizer.


1.3 TIA amplifier after extraction
----------------------------------

A0 with C_F is laid out in 125.0 µm x 85.8 µm, 10716 µm² against the
7000 µm² of the floorplan's budget. The input pair is a common-centroid
array of four ten-finger units a side in rows ABBA and BAAB, with a dummy
finger at both ends of every row, inside a p+ ring on VSS. The Miller
capacitors lie over the tail-gate MOS capacitor, which sits under a VSS
plate on metal2, and C_F stands beside the pair's VG column.

The rows of A0 are given below on the extracted cell and on the schematic
(``signoff sim signoff/channel.toml tia_open tia_swing tia_noise``, with
and without ``--schematic``). The noise bench takes the bias cell's
schematic, which has no layout yet.

=========  =============  ==============  ==============  ==============
Row        Worst case     Extracted       Schematic       Limit
=========  =============  ==============  ==============  ==============
tia_gbw    fast           572.1 MHz       583.0 MHz       550 MHz or more
tia_noise  slow, 3.44 pF  52.20 fA/√Hz    51.26 fA/√Hz    55 fA/√Hz or less
tia_swing  slow           0.701 V         0.704 V         0.6 V or more
=========  =============  ==============  ==============  ==============

The extraction (``signoff extract signoff/channel.toml tia_amp``) adds the
wiring capacitances below. The MIM devices keep their drawn sizes, and
C_F's model gives 120.1 fF in ngspice at tt, as c_a (w + dw)(l + dw) does
with the kit's 2 fF/µm² and 0.15 µm.

==============  ====================
Nets            Wiring capacitance
==============  ====================
VG, all         58.5 fF
VG to D1        18.6 fF
VG to OUT       2.6 fF (C_F + 2.2 %)
GP to OUT       18.5 fF
GN to OUT       18.0 fF
OUT to VREF_F   0.02 fF
==============  ====================

Magic counts a MIM's metal4 over its bottom plate at 0.084 fF/µm² on top
of the device. With the metal4 over the whole capm that gave about 50 fF
from GP and from GN to OUT, so the top plates' contacts cover a fifth of
each capacitor's width. The capacitance at VG with OUT held
(bench/tia_cin.sp) rises from 1.193 pF on the schematic to 1.326 pF on
the extracted cell at tt, mostly from VG to D1 times the first stage's
gain.


1.4 Auxiliary amplifiers after extraction
-----------------------------------------

OA_1 and OA_2 are drawn by one generator from the sizes file. Each input
pair is a common-centroid array of four units a side in rows ABBA and BAAB,
with a dummy at both ends of every row, inside a p+ ring on VSS. The mirror
load is drawn the same way in an n-well, with M6 in a row of its own above
it. The Miller capacitors lie over the mirror, the sinks and the tail-gate
MOS capacitor, whose wiring stays on metal1 and metal2, and RZ stands
beside the cell's columns.

The cells take the areas below (``signoff run signoff/channel.toml --only
drc,lvs,pex``). Section 5.2 of the plan gives the whole servo 12000 µm²,
of which the parts listed for each OA come to about 2700 µm², so the two
cells alone are over the servo's budget.

===========  ======================  ==========
Cell         Outline                 Area
===========  ======================  ==========
aux_amp_oa1  76.0 µm x 87.8 µm       6707 µm²
aux_amp_oa2  68.8 µm x 110.6 µm      7644 µm²
===========  ======================  ==========

The rows of OA_1 and OA_2 are given below on the extracted cells and on the
schematic (``signoff sim signoff/channel.toml aux_open aux_offset``, with
and without ``--schematic``). The offset rows are the sigma of 30 samples
at tt.

==============  ==========  ==============  ==============  ===============
Row             Worst case  Extracted       Schematic       Limit
==============  ==========  ==============  ==============  ===============
aux_gbw_oa1     fast        13.77 MHz       14.08 MHz       10 MHz or more
aux_pm_oa1      fast        53.3°           59.6°           45° or more
aux_pm_oa2      fast        65.8°           70.7°           45° or more
aux_noise_oa2   slow        8.91 nV/√Hz     8.91 nV/√Hz     12 nV/√Hz or less
aux_offset_oa1  tt          0.401 mV        0.456 mV        0.6 mV or less
aux_offset_oa2  tt          0.587 mV        0.551 mV        0.6 mV or less
==============  ==========  ==============  ==============  ===============

The extraction adds the wiring capacitances below. The coupling from OUT
to TG comes from the Miller capacitors' bottom plates over the sinks'
gates, and the rows above hold with it. Without mismatch the extracted
cells keep the schematic's offset within 0.05 mV at every corner
(``--samples 0``).

==============  ==============  ==============
Nets            OA_1            OA_2
==============  ==============  ==============
all wiring      761 fF          925 fF
OUT to TG       23.1 fF         39.4 fF
INP to B        27.7 fF         21.1 fF
OUT to INP      0.29 fF         0.30 fF
==============  ==============  ==============


1.5 Bias cell after extraction
------------------------------

The bias cell is laid out in 90.9 µm x 109.3 µm, 9952 µm² against the
4000 µm² of the floorplan's budget. It stacks in five bands: the timing
capacitor's MIM over the two MOS capacitors of the VREF_F and VREF_F1
filters, a core row, the resistors with the replica's current return, one
deep n-well holding the p-wells of N2 (on NR), the replica (on VC) and the
three pseudo-resistor halves (on VREF, VREF_F and VREF_F1), and the pMOS
well. The mirror row of VP is common-centroid (IA0 IO1 IO2 P1 P2 IO2 IO1
IA0). The dividers are straight 0.69 µm res_xhigh_po segments, each
57.06 µm resistor drawn as three 19.02 µm segments in series, which LVS
merges into the netlist's one device.

The rows that take the bias cell are given below on the extracted cells
(CI run of commit bd2d318, ``signoff run signoff/channel.toml``) and on the
schematic (``signoff sim signoff/channel.toml bias_op bias_startup
tia_noise --schematic`` on commit 010477c).

=============  =============  ==============  ==============  ========
Row            Worst case     Extracted       Schematic       Limit
=============  =============  ==============  ==============  ===============
bias_ma_ratio  slow           0.4078          0.4078          0.25 to 0.5
bias_startup   cold           12.43 µs        12.37 µs        100 µs or less
cells_supply   fast           2.378 mA        2.378 mA        3 mA or less
tia_noise      slow, 3.44 pF  52.51 fA/√Hz    51.68 fA/√Hz    55 fA/√Hz or less
=============  =============  ==============  ==============  ===============


1.6 Compensation bank after extraction
--------------------------------------

The fifteen units of the bank are one array of 3 x 5 units in rows 3 3 3,
2 1 2, 3 0 3, 2 1 2 and 3 3 3 (the bit of each unit), so that every group is
symmetric about the LSB at the centre. A ring of 20 dummy units surrounds
the core, each with both plates on CMP. The switch slices stand left of the
array, where VG enters on metal3 at the cell's edge. The cell is 40.7 µm x
34.5 µm, 1403 µm² against the budget of 1500 µm².

``make bank-fit`` extracts the drawn bank and writes sizer/bank_fit.txt,
from which the sizer fits the unit. Three rounds of sizing, layout and
extraction moved the side from 3.41 µm to 3.27, 3.28 and 3.28 µm. The
extracted figures at the fitted side are given below (netlist/report.txt).

======  ====  ============  ===========  ===========
Corner  Cap   CMP to VG at  Unit,        Unit, kit's
              code 0        extracted    model
======  ====  ============  ===========  ===========
tt      nom   0.0016 fF     25.12 fF     23.53 fF
slow    low   0.0022 fF     21.39 fF     19.80 fF
fast    high  0.0020 fF     29.30 fF     27.71 fF
cold    low   0.0016 fF     21.39 fF     19.80 fF
======  ====  ============  ===========  ===========

Each unit carries about 1.6 fF of wiring from CMP besides its MIM, which
the bottom plates' comb keeps equal in every group. The residual bench
(bench/residual.sp, run through the tests' spice::bench on commit 90775bd)
on the channel's schematic with build/extracted/comp_bank.spice in place of
netlist/comp_bank.spice gives at most 8.89 fF, at cold, C_E = 120 fF and
code 6. On the schematic bank the same bench gives 9.61 fF at cold, C_E =
30 fF and code 2 (``signoff sim signoff/channel.toml residual`` on the same
commit), because the unit is fitted to the extracted bank. The bank adds about 39 fF of wiring from VG
to the top plates, on top of 66.6 fF of switch junctions at code 0.

=======
1.7 Servo after extraction
--------------------------

The servo is drawn by its own generator from the sizes file and places the
OA_1 and OA_2 cells as the OA generator builds them. M_a and M_b are one
array of 25 units in five rows of five, with M_b at the centre and a dummy
at both ends of every row, in an isolated p-well tied to RS inside one deep
n-well on VDD. R1 is four straight res_xhigh_po segments beside the array.
C_RA lies over R1 and the array, and two of the four C1 units lie over each
OA's input pair, whose wiring stays on metal1 and metal2. OUT, RA and the
joints of R1 stay at the cell's left edge, away from VREF_F and VREF_F1.

The cell takes the area below (``signoff run signoff/channel.toml --only
drc,lvs,pex`` on commit 539786d, where the servo's layout was given to
sign-off). Section 5.2 of the plan gives the servo 12000 µm², and the
two OA cells alone take 14351 µm² of the cell.

===========  ======================  ==========
Cell         Outline                 Area
===========  ======================  ==========
servo        153.1 µm x 112.1 µm     17164 µm²
===========  ======================  ==========

The phase-margin rows are given below on the extracted cells and on the
schematic (``signoff sim -j 3 signoff/channel.toml loop``, with and without
``--schematic``, on commit 539786d). The mismatch row takes 30 samples at tt for each leakage.

====================  =====================  ==========  ==========  ===========
Row                   Worst case             Extracted   Schematic   Limit
====================  =====================  ==========  ==========  ===========
phase_margin          tt, +3.5 nA            58.25°      55.92°      45° or more
phase_margin_corners  cold, +3.5 nA          57.27°      56.09°      45° or more
====================  =====================  ==========  ==========  ===========

Three samples at -3.5 nA find their operating point on the extracted cells
only at the loop bench's last start step, where node voltages converge to
100 µV. The couplings of the servo's own wiring to the filtered references
are given below (``signoff extract signoff/channel.toml servo``). No
capacitance from OUT to VREF_F or VREF_F1 is extracted. The coupling from
RA to VREF_F1 lies inside OA_1 (9.835 fF in the OA cell alone), and VINT
couples to both references through C1's bottom plate over the input pairs.

================  ==========
Nets              Servo
================  ==========
all wiring        2247 fF
OUT to VREF_F     none
OUT to VREF_F1    none
RA to VREF_F1     9.84 fF
VINT to VREF_F    14.3 fF
VINT to VREF_F1   17.4 fF
================  ==========

On the extracted cells a mismatch sample of the loop bench costs 49 to 60
core-seconds against 0.86 on the schematic, because its operating point
falls back to gmin and source stepping. The phase-margin rows and their
two sampled faults would then take well over the 120 core-minutes of CI,
so sign-off runs the servo's schematic, with the OA cells extracted, until
the start on the extracted servo is mended.
