==========================
Design review of the plan
==========================

1. Findings
===========

The plan of the channel was reviewed before any design work. Seven faults
were found, each with a failing case worked by hand or with small ngspice
decks on the kit's models. No limit was eased to clear any of them. The
table below gives each finding, its fix and the test or run that covers it.
Where that test is not written yet, the row names the delivery step of the
plan that brings it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R1
     - high
     - The input capacitance of A0 was taken as C_gs alone. The Miller part
       of C_gd and C_gb raise it to 3.2 to 3.9 pF for an nfet_01v8 pair, so
       β falls to about 0.02, the bandwidth to 10 to 11 MHz, and A0 alone
       adds 87 to 90 fA/√Hz at 500 kHz. A true 1.6 pF nfet_01v8 pair has
       6.1 nV/√Hz of 1/f noise at 500 kHz.
     - Input pair in nfet_01v8_lvt near W = 500 µm, L = 0.5 µm. The sizer
       computes C_in = C_gg/2 + C_gd (1 + A1/2) + C_gb from the gm/ID
       tables.
     - Sizer predictions of C_in and noise against ngspice (delivery step
       3). Rows bandwidth and noise_500k (step 6 on the schematic, step 7
       after extraction).
   * - R2
     - high
     - M_a rectifies the stimulus ripple on RA and shifts the DC output by
       13 to 16 mV, which an .op offset bench never sees. At 100 kHz RS must
       swing beyond OA_1's output range at 1.62 V.
     - Ripple on RA budgeted at 20 mV from 100 kHz to 10 MHz at 0.4 V peak
       on OUT, R(M_a) at most R1/2, and the binding row offset_carrier.
     - Row offset_carrier and the loop bench (step 6).
   * - R3
     - high
     - The first CI budget assumed 8 cores. About 406 ngspice runs at 7 s
       of kit loading each left CI near 100 minutes on 2 cores.
     - CI is budgeted at 120 core-minutes and aimed at 90. Mismatch runs in
       CI only on offset and phase_margin. Tables are rebuilt outside CI.
     - .ci/run prints its core-minutes on every run.
   * - R4
     - medium
     - A constant-gm reference rises 1.19 to 1.55 times at ff, 85 °C and
       low res, so a 2.4 mA typical target reaches 2.9 to 3.7 mA. The fast
       corner was at 0 °C and never ran that case.
     - Fast corner at ff, 1.98 V, 85 °C, res low, cap high. Typical target
       1.9 mA unless the reference is flat over temperature.
     - Row supply_current at the fast corner; the sizer's current
       prediction at that corner (step 3).
   * - R5
     - medium
     - Clear bank groups returned to VREF put up to 354 fF of CMP current
       into the divider, a ripple coherent with the stimulus that reaches RA
       and the mixers.
     - Clear groups return their top plates to VSS, and VREF carries no
       load but the mixers. The charge step of a code change is accepted
       and its recovery measured.
     - Row offset_carrier (step 6); recovery in the co-simulation bench
       (step 5).
   * - R6
     - medium
     - ±0.8 V of output swing does not fit at 1.62 V, and at the low cap
       corner 10 fF of residual at 10 V needs 0.96 V.
     - Rated swing ±0.6 V at 1.62 V, rated stimulus 0.6 V × C_F,min over
       the residual. Both go in the datasheet.
     - Swing figure of the tf bench at the slow corner (step 3 on the
       amplifier, step 6 on the channel).
   * - R7
     - medium
     - The kit's pseudo-resistor noise at 4 nA is 1.21 to 1.38 times
       √(2qI) = 35.8 fA/√Hz, so a 15 % band fails and a wrong count of both
       devices lies nearer the simulation than the hand value.
     - The budget carries 47 fA/√Hz. The bench reports the ratio and the
       row expects 1.15 to 1.5. A planted fault that doubles the current
       must fail it.
     - Row pr_noise_ratio of the pseudo_resistor cell and its planted fault
       tests/faults/pr_noise_double_current.patch, both run by signoff in
       CI.

2. Findings during design
=========================

The findings below came from the sizer's runs and the schematic benches.
R8 came from the pseudo-resistor sweep of the sizer at the four corners
(netlist/report.txt, written by ``make sizes``), R9 and R10 from the
open-loop bench of A0 (bench/tia_open.sp) at tt and at the slow corner,
R11 to R13 from the bias cell's benches (bench/bias_op.sp,
bench/bias_startup.sp) and a lone res_xhigh_po swept over temperature, and
R14 from a noise case of A0 closed through C_F with the pseudo-resistor
(tests/cases/tia_noise_ideal.sp), R15 and R18 from the second review of
the plan (findings L2 and L3 there), R16 and R17 from the channel's
noise and start-up benches (bench/noise.sp, bench/startup.sp), and R19 from
the supply events of bench/supply_events.sp.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R8
     - medium
     - At the cold corner (ss, 0 °C) the kit's model gives a narrow
       pseudo-resistor less noise than the shot noise of its own current:
       0.94 times √(2qI) at W = L = 0.5 µm, and 1.03 to 1.05 at W = 1 µm.
       R7's range holds only for wider devices. The
       smallest device that meets headroom would fail the noise row.
     - The sizer judges each candidate by its noise ratio at every corner
       and keeps it within 1.25 to 1.45. It chooses W = 4 µm, L = 1 µm,
       with ratios of 1.31 to 1.38.
     - Sizer tests of the choice (tests/sizer.test) and row pr_noise_ratio
       at every corner.
   * - R9
     - medium
     - A0's input noise at 500 kHz is 2.9 nV/√Hz at tt and 3.6 nV/√Hz at
       the slow corner, above the 2.8 nV/√Hz that the plan's noise budget
       carries at ss and 85 °C. The kit gives the lvt input pair a white
       noise factor of 1.4 to 1.6, so the pair alone gives about 3.0
       nV/√Hz at 85 °C.
     - The pair is thermal-noise bound and the stage behind it added a
       third of the noise power, so the folding current is doubled to
       80 µA per side, which halves that third for 80 µA of supply. With
       C_VG outside A0 at 2.6 to 3.4 pF the pair's gm/ID no longer rises
       with its width, so the pair is matched to 1.2 pF rather than 1.6 pF.
       A0 in the TIA configuration gives 50 fA/√Hz at slow and the largest
       C_VG (bench/tia_noise.sp).
     - Row tia_noise at every corner; row noise_500k (delivery step 6).
       The sizer's noise in the TIA configuration within 15 % of the bench
       at every corner (tests/amplifier.test).
   * - R10
     - medium
     - The pMOS sources of the folded cascode sit at 0.2 V of V_SD, where
       their g_ds is a quarter of the cascode's g_m, so a fifth of the
       signal current of stage 2 is lost at the folding node. A GBW
       predicted with g_ds at 0.9 V was 35 % high.
     - The gm/ID tables carry gm/g_ds on a V_DS axis from 0.1 to 1.35 V,
       five points of it in the knee from 0.15 to 0.35 V, and the sizer
       takes every stage's g_ds at its own V_DS. The node voltages come
       from an ngspice operating point of A0 at the corner, because the
       cascode's body effect moves the sources' V_SD by about 40 mV and the
       tables hold none. A GBW with the 0.2 V column alone erred 23 % at
       slow and 34 % at fast; it now errs 3 to 12 % at every corner.
     - gm and GBW of A0, OA_1 and OA_2 within 20 % and C_in within 10 % at
       every corner (tests/amplifier.test, tests/aux.test), with both
       columns in netlist/report.txt.
   * - R11
     - medium
     - ngspice drops the temperature coefficient of res_xhigh_po, whose
       body is a voltage-dependent expression. A 230 kOhm resistor reads
       the same at 0 °C and 85 °C, so every simulation, sign-off's too,
       shows the constant-gm reference rising 1.38 times at ff, 85 °C and
       low res. With the kit's coefficient it rises 1.60 times, above the
       plan's 1.2 to 1.55.
     - The sizer predicts the supply both ways. The cells built so far
       draw 2.19 mA at that corner in ngspice and 2.53 mA predicted with
       the coefficient, under the 3 mA limit. The item stays on
       signoff/pending.
     - tests/supply.test against ngspice; the coefficient's column of the
       sizer report.
   * - R12
     - low
     - The power-on pulse is timed from the start of the reference, so it
       covers supply ramps up to about 30 µs. After a 100 µs ramp VREF_F
       is still 110 mV low 3 ms later.
     - The pulse now holds VREF_F on VREF for about 100 µs (R17), which
       covers supply ramps up to 50 µs at every corner, and the datasheet
       states that ramp. A 1 ms ramp still leaves VREF_F 60 mV low at the
       slow corner, so the case stays listed.
     - Rows startup and startup_ramp (50 µs) at the four corners; the 1 ms
       case in tests/channel.test, a listed miss.
   * - R13
     - low
     - VGA is driven weakly, about 6 MOhm at DC with a corner near 90 kHz
       and 0.3 pF of its own capacitance, so ripple on RS couples onto it
       through the gate capacitance of M_a.
     - The servo's sizing reports the gate capacitance of the N + 1 units
       on VGA (205 fF of 504 fF at tt) and the share of RS that reaches VGA,
       0.33 at 100 kHz and 0.41 from 500 kHz up. M_a and M_b share both
       their gate and their source, so the ratio N holds while VGA moves.
     - The share against a deck of the units on the bias cell
       (tests/servo.test); the loop bench with the real bias cell; the
       offset_carrier bench (delivery step 6).
   * - R14
     - high
     - Noise of the tail current moves the common source of A0's pair.
       VREF_F holds one gate while VG is a capacitive node, so the gate
       capacitance of the VG-side device turns the movement into an input
       current of about ω (C_gs + A1 C_gd) i_tail / (2 g_m). The reference
       diode's 1/f noise, mirrored 1:80 into the tail, gave 174 fA/√Hz at
       500 kHz, and the channel 185 fA/√Hz against the 80 fA/√Hz row, with
       ideal IBIAS and VREF_F, C_E = 300 fF and +4 nA at tt. The open-loop
       bench drives VG through 1 F and could not see the path.
     - The tail gate is filtered by two nfet_01v8_lvt segments in triode,
       gates on VDD, and 7.3 pF of MOS capacitance, with a corner of
       20 kHz at tt and 8 kHz at the slow corner. A0 is benched in the TIA
       configuration with the bias cell's own outputs (bench/tia_noise.sp),
       and the sizer's noise prediction carries the tail path, the
       balance at VREF_F and the bias noise. The same case now gives
       64 fA/√Hz.
     - Row tia_noise at every corner and C_VG, with its planted fault
       tests/faults/tail_filter_removed.patch; the failing case and its
       return without the filter (tests/amplifier.test).
   * - R15
     - high
     - The output offset is V_os1 (1 + R1/R(M_a)) − V_os2 R1/R(M_a). With
       OA offsets of σ = 0.82 and 0.95 mV and R1/R(M_a) ≈ 3 it was about
       4.3 mV, so the 10 mV offset row held at 2.3 σ.
     - R(M_a) is set to 0.42 R1 and each OA to σ = 0.55 mV, with OA_1's pair
       current doubled to 20 µA so that its mirror fits the budget. The
       sizer predicts σ = 2.27 mV at tt and shows the trade against both in
       netlist/report.txt. The aux_offset rows are tightened to 0.6 mV.
     - The sizer's σ and each OA's weight against 30 mismatch samples of
       the loop at DC (tests/servo.test); rows aux_offset_oa1 and
       aux_offset_oa2; 30 samples of the loop bench give σ = 2.48 mV.
   * - R16
     - high
     - The tail path of R14 holds in OA_1 and OA_2 as well. Their tails move
       their common source, and the gate capacitance of the VREF_F-side
       input passes the movement to VREF_F, which A0 amplifies by its noise
       gain. The wide pairs of R15 made it worse: the channel gave 102 to
       139 fA/√Hz at 500 kHz, with each OA's reference diode near
       50 fA/√Hz.
     - The sinks of both OAs take their gate through the same filter as
       A0's tail, and the OA tail unit is 8/4 µm, the sink's W/L on sixteen
       times its area. The channel gives 61 to 74 fA/√Hz over the corners.
     - Row noise_500k at every corner with its split by device
       (bench/noise.sp); the hand sum of tests/channel.test.
   * - R17
     - high
     - The power-on short of VREF_F opened at 20 to 22 µs, while OUT was
       still at a rail. A0's common source then pulled VREF_F down through
       the gate capacitance of its VREF_F-side input, and only the filter
       could restore it: VREF_F was 59 mV low at 400 µs at the slow corner,
       and OUT with it. This is the second review's finding L5.
     - The pulse is lengthened to about 100 µs at tt (70 to 100 µs over
       the corners), after A0 and the servo have settled. OUT settles 70 to
       128 µs after the 10 µs ramp. The startup bench takes its settled
       value from the operating point at the final supply.
     - Rows startup and startup_ramp at every corner (bench/startup.sp).
   * - R18
     - high
     - The bank's switches pass VG at mid-supply, weakest at 1.62 V, ss and
       0 °C, and the quadrature term ω R_on C_on failed the residual row at
       10 MHz (second review, L3). Sized for ω R C ≤ 0.02, the switches put
       70 fF on VG with every group clear and 280 fF more with every group
       set, where the plan carried 150 fF.
     - The sizer takes the bank's own capacitance on VG, from ngspice, into
       its C_VG bounds. A0's stage 2 takes twice the current and the pair
       is matched to 1.2 pF to keep the noise within the row (R9).
     - Row residual at 100 kHz, 500 kHz and 10 MHz over the 16 codes; row
       tia_noise at the largest C_VG.

   * - R19
     - medium
     - The release of VREF_F and VREF_F1 is timed from a supply detector
       (L11 and the start-up issue) and covers ramps whose part above the
       threshold is shorter than the delay, about 1.3 ms at the fast corner.
       After a 10 ms ramp the short opens while VDD is still rising, both
       filters lag VREF, and OUT is 34 mV (cold) to 899 mV (tt) off its
       operating point 2 ms after the ramp (``make supply-events``).
     - None yet. A threshold close to the final supply can't serve 1.62 to
       1.98 V, and a delay of several ms would make every start-up bench
       several times longer. A detector of VDD's slope that holds the timer
       while VDD rises would cover any ramp. Brown-outs to 1.0 V and to 0 V
       re-arm the detector and recover within 114 µs.
     - ``make supply-events`` and the datasheet's section 1.1; an open row
       of signoff/pending.

3. Cases of the second review
=============================

The second review of the plan brought the cases below, found by reading the
plan and the specification. The resonance of case 7.1 was reworked with the
sizer's ripple equation and lands near 4 MHz at 133 mV, as the case says
(tests/aux.test). The loop gain of case 7.2 was read and not reworked.

Both are answered by one choice in the sizing of OA_1. The capacitor of the
RA network, C_RA = 1.5 pF, is placed across M_a, from RA to RS. It is part
of OA_1's feedback, so above 1/(2π R(M_a) C_RA) it carries the ripple
current and OA_1's output hardly moves. The ripple on RA then stays flat
near 8.6 mV from 1 MHz to 10 MHz with a 20 MHz OA_1, with no resonance, at
R(M_a) = R1/4 and R1/2 (netlist/report.txt). C_RA returns to RS, OA_1's
output, so no stimulus current flows into VREF_F.

Case 7.2 is closed. The servo cell places C_RA from RA to RS
(netlist/servo.spice, checked by tests/servo.test), and the loop bench
(bench/loop.sp) with the real TIA, servo, pseudo-resistor and bias cell
meets the phase_margin row at every corner on the schematic, 56.7° at the
cold corner and 55.6° at the least of 90 mismatch samples at tt. Case 7.1
stays on signoff/pending until the offset_carrier bench runs between the
band edges.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - Failing case
     - Rule for the part
   * - 7.1
     - OA_1 in a 20 MHz single pole acts as an inductor of about
       R(M_a) / (2π f_u) = 0.9 mH at RA. A 1.7 pF capacitor on RA, enough
       for 20 mV at 10 MHz, resonates with it near 4 MHz, where RA carries
       about 133 mV. The offset_carrier row tests only 100 kHz and 10 MHz,
       so both can pass while 4 MHz shifts OUT far beyond 10 mV.
     - OA_1 and the RA network are sized for 20 mV of ripple at every
       frequency from 100 kHz to 10 MHz, with the RA network damped. The
       project's own offset_carrier sweep runs between the band edges,
       including the ripple peak that the sizer predicts.
   * - 7.2
     - A capacitor from RA to VREF_F closes a loop through the TIA. VREF_F
       reaches OUT with a gain near +37, and near 4 to 5 MHz the loop gain
       is about +3, so the channel oscillates or peaks in mid-band.
     - The RA capacitor returns to RS, across M_a, and no stimulus current
       flows into VREF_F.

4. Cases of the third review
============================

The third review of the plan, before the layouts, brought the cases below.
Each was reworked on the committed netlists before it was closed. The
state of the halved input pair (L10) was read back from ngspice with the
earlier start: OUT at 1.620 V, VG at 0.126 V and VINT at 0 V, with RN2 at
2.69 V and RN3 at −1.07 V. The clamps of the bench put less than 2 pA into
RA, RB and RS, and VG has none, but the clamps on RN2 and RN3 carried
0.64 A each through the third segment of R1. The body of the kit's
res_xhigh_po is a voltage-dependent expression that turns negative above
about 127 V across it, and the model's inner nodes of that segment sat
near ±80 V. Without the clamps there is no path for that current, so the
state is a false solution of the bench and not a DC state of the circuit.
With the checked start the copy gives 22.3 MHz at the cold corner against
21.4 MHz for the whole pair.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - L6
     - high
     - The channel benches started from nodesets and clamps on R1's inner
       model nodes, which extraction does not keep. With a start on the
       ports alone 5 of 12 offset cases failed, and mismatch samples that
       CI never ran landed on states held by the clamps (−807 mV at slow,
       −1868 mV at cold).
     - The start stands on labelled nets only: OUT, VG, VREF_F, RA, RB,
       RS, R1's joints and VINT (bench/channel_start.inc). Every channel
       bench checks its operating point before each analysis
       (bench/channel_op.inc): VREF_F within 1 mV of VREF, |V(VINT) − V(VG)|
       at most 0.45 V, RB within 0.1 mV of RS, because M_b's drain has no
       other DC path, and no clamp above 1 pA. It runs at gmin 1e-15 and
       reltol 1e-4, because ngspice's 1e-12 S across each junction pulled
       VREF_F by up to 1.25 mV at the cold corner and a reltol of 1e-3 by
       0.32 mV at tt. Where the check fails, source stepping alone and then
       the default gmin are tried, and a run with no true state fails.
       ngspice's transient fallback is switched off.
     - tests/start.test: the check's limits on a stand-in, the start equal
       to the earlier one at every corner and leakage, VREF_F within 10 µV
       of its value at reltol 1e-6, and the four offset samples and the
       loop sample of the case.
   * - L7
     - high
     - The faults ma_equal_mb, tail_filter_removed and pair_w_half
       patched the schematic netlist alone, while the generators draw
       from netlist/sizes.tcl. Once a cell is laid out, its extracted
       netlist keeps the circuit without the fault, which is then caught
       by LVS or not at all.
     - Every fault patches the sizes file or the generator together with
       the netlist, is built in its copy with ``make layout`` and is aimed
       at the row on the extracted netlist once its cell is laid out. The
       tia_amp generator takes the tail sinks' gate net from one line,
       which tail_filter_removed changes with the netlist. Its copy passes
       DRC and LVS and reads 67 to 96 fA/√Hz at 500 kHz over the corners
       on the extracted cell (``signoff sim signoff/channel.toml
       tia_noise`` in the patched copy), against the 55 fA/√Hz of
       tia_noise. pair_w_half halves amp.w_pair in the sizes file and the
       netlist, and cz_quarter already patched the sizes file. ma_equal_mb
       patches servo.spice alone until the servo is laid out.
     - Fault entry tail_filter_removed on spec:tia_noise, built with
       ``make layout``; cz_quarter and cz_quarter_corners, built with
       ``make layout``; listed miss channel-3.2 for pair_w_half.
   * - L8
     - medium
     - signoff draws a row's samples at the typical corner only, so
       phase_margin and offset never ran at slow, fast or cold.
     - Own rows phase_margin_corners and offset_corners with the same
       figure and limit and no samples, at all four corners. The faults
       cz_quarter and ma_equal_mb are aimed at the corner row as well.
     - Rows phase_margin_corners and offset_corners; fault entries
       cz_quarter_corners and ma_equal_mb_corners.
   * - L9
     - medium
     - A coupling from CMP to VG present at every code shifts the
       residual, which stood at 8.63 of 10 fF on the kit's model. With the
       3.41 µm unit, 2 fF of coupling gives 10.2 fF at the low cap corner,
       C_E = 120 fF and code 6. The first drawing of the bank added 2.1 to
       2.4 fF of wiring from CMP to each unit, more to the small groups
       than to the MSB. On its extracted figures (``make bank-fit`` on
       commit 26cb920) the fit gave 12.6 fF at 3.41 µm (fast corner,
       300 fF, code 9), and no side met the sizer's 9 fF target (9.29 fF
       at 3.23 µm).
     - The sizer fits the unit side on figures of the extracted bank in
       sizer/bank_fit.txt, which ``make bank-fit`` writes outside CI: the
       coupling from CMP to VG at code 0 and each group's capacitance per
       unit at every corner. Each group keeps its extracted part over the
       kit's model, and the side with the least worst residual over C_E =
       30, 120 and 300 fF at every corner is drawn. The bottom plates lie
       on a slotted comb of metal3, so the lanes to the top plates run off
       CMP, which brought the wiring to 1.6 to 1.7 fF a unit in every
       group. The side went from 3.41 µm to 3.27 µm, 3.28 µm and 3.28 µm
       in three rounds of sizes, layout and extraction. The extracted
       coupling at code 0 is 0.002 fF, and the fit predicts a worst
       in-phase residual of 8.61 fF (slow and cold, 30 fF, code 1).
     - tests/bank.test: the 2 fF case by hand at 10.23 fF, the fit's move
       to 3.37 µm for it, missing and garbled fit files, and the worst
       over corners in both orders. The residual bench on the channel
       schematic with the extracted bank gave at most 8.89 fF (cold,
       120 fF, code 6). Row residual on the extracted channel once the
       channel is laid out.
   * - L10
     - medium
     - A copy with the input pair at half width landed on OUT = 1.620 V at
       the cold corner on one machine and on the normal state on another.
     - A false state of the bench, as read above. The channel must leave a
       real second state by itself: VG held at either rail for 10 µs, and a
       power-up ramp, end within 1 mV of the operating point at every
       corner.
     - Rows overload_recovery and startup_end; listed miss channel-3.2,
       which now prints one figure or says that its run failed.
   * - L11
     - medium
     - VREF_F is held at signal frequencies by its filter capacitor alone,
       and OA_1's input pair coupled the ripple on RA into it, so VREF_F
       carried 0.19 % of OUT at 1 MHz and A0 returned it with its noise
       gain. Through a 0.3 pF test capacitor the gain at 1 MHz was 2.666
       at tt against 0.3 pF / 120.1 fF = 2.498 (+6.7 %, +8 % at slow).
     - OA_1 takes its own copy VREF_F1, filtered from VREF_F through a
       second pseudo-resistor and a 5.25 pF MOS capacitor in the bias cell.
       OUT moves by 1 + R1/R(M_a) = 3.4 times the difference of the two
       references, so VREF_F1's filter is five times faster than VREF_F's
       (8 ms at tt). With a filter as slow as VREF_F's, OUT was still
       1.03 mV off 1 ms after an overload at the slow corner. A faster one
       adds its pseudo-resistor's noise to VREF_F: at 2 ms A0's noise at
       100 kHz in the TIA configuration rose from 12.5 to 18.0 fA/√Hz at
       slow, at 8 ms to 14.3. Both filters are shorted to VREF at
       power-on. The gain at 1 MHz is
       held within 5 % of 0.3 pF / C_F, with C_F at the corner's MIM
       density and edge, and the bench prints VREF_F's share of OUT.
     - Row tf_gain at every corner and leakage; C_F of its bench against
       the kit's formula by hand at every corner (tests/channel.test).
   * - L12
     - low
     - The kit scales a device's mismatch by its own mult, while the
       netlists multiplied with ngspice's m alone, so M_a with m = 24 drew
       the mismatch of one unit.
     - The sizer writes mult equal to m on every kit device drawn as
       parallel units, through one writer, and refuses a netlist where
       they differ. In runs of 30 samples at tt with signoff sim, made
       before the checked start of L6 and leaving out the five runs that
       then landed on false states, the phase margin's least value at
       ±3.5 nA rose from 56.1° to 58.0°, and the offset's sigma moved from
       2.71 to 2.66 mV.
     - tests/sizer.test and tests/spice.test, with a deck of 40 units at
       m = 24 whose spread with mult is 0.20 of the spread without
       (1/√24 = 0.204).
