==============================
Channel benches, cost per run
==============================

Every channel bench loads the kit, solves the channel's operating point
through the start of bench/channel_start.inc and the checked ladder of
bench/channel_op.inc, and then runs its AC, noise or transient analysis.
Each analysis solves its own operating point again, so a run costs one
operating point per analysis plus the points of the analyses. The figures
below were measured on the schematic. They set which benches must become
cheaper before signoff runs them on the flat extracted channel, where an
operating point costs several times more.

1. Cost on the schematic
========================

The benches were timed with ``/usr/bin/time`` around
``signoff sim -j 1 signoff/channel.toml BENCH --schematic`` on commit
9a9dbb1, one bench after another (run B). Core-seconds are the user and
system time of signoff and its ngspice runs. Other work shared the machine
at a load average of about 3. The operating points and points per run were
counted from each run's log. The offset bench ran its 90 mismatch samples
as well as its 12 corner runs.

==============  ====  ===========  ============  ==========  ==================
Bench           Runs  Core-s       Core-s / run  Op / run    Points / run
==============  ====  ===========  ============  ==========  ==================
residual        12    420.6        35.1          48          3200 AC
offset_carrier  28    734.8        26.2          4           11645 transient
startup         12    256.0        21.3          2           13683 transient
overload        8     140.5        17.6          2           10398 transient
cosim           4     201.4        50.4          2           26640 transient
tf              12    46.7         3.9           4           348 AC
noise           8     36.8         4.6           4           4 noise
offset          102   159.7        1.6           1
op              4     8.3          2.1           1
==============  ====  ===========  ============  ==========  ==================

At the fast and cold corners every operating point of every bench starts
with gmin stepping, because the start values are those of tt. In the
residual bench dynamic gmin stepping fails there and true gmin stepping
then takes about 4000 iterations. In a copy of the residual deck with
``rusage all``, at the cold corner and C_E = 30 fF, the 48 operating points
took 90.7 s of the 91.6 s of analysis and the 3200 AC points 0.9 s. The
same run at tt took 2.6 s, of which the AC points took 1.1 s. A residual
run took 2 to 7 s of wall time at tt and slow and 42 to 94 s at fast and
cold. The transient benches are bound by their largest step, which sets
almost every point.

2. Offset under a carrier
=========================

2.1 Changes
-----------

The bench measured its mean with ``meas avg``, which starts at the first
time point past its ``from`` and drops the part step before it. With 0.4 V
peak on OUT and 40 points a period this moved the figure by up to 0.2 mV.
The mean is now taken over the points of ``linearize`` on the bench's own
step, over exactly the same whole periods, where the plain mean of the
points is exact. The first run measures the peak from 10 µs or 2 periods
on, whichever is later, instead of from 20 µs. The wait of 60 µs before the
averaged periods and the 20 periods at 100 kHz stay, because the servo has
not settled earlier (section 5).

2.2 Figures
-----------

The table gives offset_mv at every corner and at every stimulus frequency
of the rows offset_carrier and offset_carrier_sweep. Before is run B. Exact
is the deck of run B with its mean also taken over the linearized points,
through ``signoff sim -j 1`` with the deck copied into build/. After is
``signoff sim -j 2 signoff/channel.toml offset_carrier --schematic`` on the
deck of commit df4c024 (run A).

======  =======  ===========  ==========  ==========
Corner  f_stim   Before (mV)  Exact (mV)  After (mV)
======  =======  ===========  ==========  ==========
tt      100 kHz  -3.5663      -3.7681     -3.7681
tt      300 kHz  -3.4112      -3.4206     -3.3974
tt      1 MHz    -1.5334      -1.5382     -1.5344
tt      2 MHz    -0.6161      -0.6133     -0.6131
tt      4 MHz    -0.6803      -0.6518     -0.6517
tt      5.6 MHz  -0.8357      -0.7821     -0.7819
tt      10 MHz   -0.7005      -0.5938     -0.5937
slow    100 kHz  -4.3193      -4.4223     -4.4223
slow    300 kHz  -3.8106      -3.8423     -3.8504
slow    1 MHz    -1.5155      -1.5398     -1.5372
slow    2 MHz    -0.7449      -0.7320     -0.7364
slow    4 MHz    -0.6201      -0.5698     -0.5683
slow    5.6 MHz  -0.8329      -0.7383     -0.7366
slow    10 MHz   -0.8060      -0.7784     -0.7784
fast    100 kHz  -3.6009      -3.6380     -3.6380
fast    300 kHz  -3.4271      -3.5028     -3.4979
fast    1 MHz    -1.8225      -1.8321     -1.8273
fast    2 MHz    -1.0083      -1.0041     -1.0026
fast    4 MHz    -0.5287      -0.4993     -0.4986
fast    5.6 MHz  -0.9160      -0.8636     -0.8635
fast    10 MHz   -0.7685      -0.7157     -0.7156
cold    100 kHz  -3.8205      -3.9080     -3.9080
cold    300 kHz  -3.5597      -3.5726     -3.5585
cold    1 MHz    -1.4374      -1.4360     -1.4357
cold    2 MHz    -0.6464      -0.6303     -0.6301
cold    4 MHz    -1.0291      -0.9746     -0.9693
cold    5.6 MHz  -0.9895      -0.8844     -0.8843
cold    10 MHz   -0.8057      -0.6691     -0.6690
======  =======  ===========  ==========  ==========

The tolerance is 1 % of the figure, which is tighter than a tenth of the
margin to 10 mV everywhere. After lies within 0.68 % of Exact (tt,
300 kHz, where the peak is now taken from 10 µs instead of 20 µs). Before
differs from Exact by up to 0.20 mV, which is the error of ``meas avg`` and
not a change of the circuit. OUT reached 0.3995 to 0.4007 V peak in run A.

2.3 Cost
--------

The transient points over the 28 runs fell from 326062 to 289399 (11 %).
Run A took 727.9 core-s against 734.8 in run B, at a load average of 7 to
8 against 3, so its core-seconds read high.

3. Start-up and overload
========================

3.1 Changes
-----------

Both benches ran a transient of 1 ms and more with a largest step of
0.1 µs. The largest step is now 0.25 µs. Runs at 0.05 µs were made as a
reference at the fast corner for start-up and at tt (VDD rail) and cold
(VSS rail) for overload. The table gives error_end_mv at these points.

=========  ============  =======  =======  =======
Bench      Case          0.05 µs  0.1 µs   0.25 µs
=========  ============  =======  =======  =======
startup    fast, 10 µs   0.2693   0.2735   0.2679
startup    fast, 50 µs   0.2678   0.2695   0.2570
startup    fast, 1 ms    0.2336   0.2376   0.2280
overload   tt, VDD       0.6732   0.6602   0.6735
overload   cold, VSS     0.0837   0.0627   0.1014
=========  ============  =======  =======  =======

At 0.25 µs error_end_mv stays within 0.02 mV of the reference, as close as
0.1 µs comes. At 0.5 µs and 1 µs it moved from the figure at 0.1 µs by up to
0.036 mV and 0.058 mV.

3.2 Figures
-----------

The table gives the start-up figures. Before is run B, and After is
``signoff sim -j 2 signoff/channel.toml startup --schematic`` on the deck
of commit 5ec4737 (run A). settle_us is in µs and error_end_mv in mV.

======  =====  ===========  ==========  ===========  ==========
Corner  Ramp   Before (µs)  After (µs)  Before (mV)  After (mV)
======  =====  ===========  ==========  ===========  ==========
tt      10 µs  70.250       70.269      0.110        0.104
tt      50 µs  87.342       87.396      0.112        0.104
tt      1 ms   17.608       17.608      0.113        0.104
slow    10 µs  80.365       80.359      0.098        0.091
slow    50 µs  58.830       58.816      0.096        0.092
slow    1 ms   18.993       18.994      0.095        0.095
fast    10 µs  73.486       73.502      0.274        0.268
fast    50 µs  88.288       88.281      0.270        0.257
fast    1 ms   22.051       22.051      0.238        0.228
cold    10 µs  66.085       66.125      0.000        0.002
cold    50 µs  59.308       59.348      0.001        0.002
cold    1 ms   15.675       15.676      0.000        0.002
======  =====  ===========  ==========  ===========  ==========

The table gives the overload figures from the same runs. error_end_mv is
the figure of the row overload_recovery, and the value 200 µs after the
release is printed only.

======  ====  ===========  ==========  ==================  =================
Corner  Rail  Before (mV)  After (mV)  Before 200 µs (mV)  After 200 µs (mV)
======  ====  ===========  ==========  ==================  =================
tt      VSS   -0.4956      -0.4847     -0.6235             -0.6084
tt      VDD   0.6602       0.6735      0.9064              0.9230
slow    VSS   0.1998       0.1984      1.3475              1.3548
slow    VDD   0.5747       0.5730      6.3409              6.3381
fast    VSS   0.1860       0.1892      0.8531              0.8662
fast    VDD   -0.1060      -0.1053     2.6936              2.6867
cold    VSS   0.0627       0.1014      0.0432              0.0832
cold    VDD   -0.2707      -0.2628     -0.1859             -0.1783
======  ====  ===========  ==========  ==================  =================

settle_us is held to 1 % of the figure, and moved by at most 0.06 µs
(0.07 %). error_end_mv of both benches is held to a tenth of its margin to
1 mV, because halving the old step to 0.05 µs already moves it by 0.6
to 33 % of its value (section 3.1), so 1 % is below what the old bench
resolves. The largest change is 0.039 mV (overload, cold, VSS) against a
tenth of the margin of 0.094 mV, and 0.013 mV at tt, VDD against 0.034 mV.
VG and OUT held at the rail (vg_held, out_held) agree within 0.011 mV.

3.3 Cost
--------

The table gives the cost of the 12 start-up and 8 overload runs.

=========  ===============  ==============  ==============  =============
Bench      Points, before   Points, after   Core-s, before  Core-s, after
=========  ===============  ==============  ==============  =============
startup    164199           67582           256.0           120.5
overload   83187            34492           140.5           69.2
=========  ===============  ==============  ==============  =============

4. Noise
========

At the fast corner and +4 nA the second case of the noise bench needed
step 3 of the start ladder, and ngspice then named its noise plots noise3
and noise4. The bench selected noise1, so the run printed no figure and
signoff counted the row as not measured. The bench now selects the plot
before the integrated noise. Run A gives 54.92 fA/√Hz at 100 kHz and
71.52 fA/√Hz at 500 kHz there, and every other figure of the 8 runs is
unchanged from run B.

5. Open items
=============

The residual bench is unchanged. Its AC points cost little, and its 48
operating points, three for each code, are the least that two excitations
at 100 kHz, 500 kHz and 10 MHz allow while each code's start is checked.
The checked start can be the first AC sweep only through ``start_ac``,
which bench/channel_op.inc passes to ``ac dec``, and no decade grid holds
both 100 kHz and 500 kHz. If bench/channel_op.inc took the whole sweep
(``ac $start_ac``, with loop.sp's value led by ``dec``), the electrode
sweep at ``lin 100 100k 10meg`` would carry the check and a run would need
32 operating points. A copy of both files made this way printed the same 48
residual lines at the cold corner and C_E = 30 fF, and took 32 operating
points and 57.2 s of analysis against 48 and 91.6 s.

The start values of bench/channel_start.inc are those of tt, so every
operating point at fast and cold runs gmin stepping, at about 2 s each on
the schematic against 0.03 s at tt. Start values at the corner's own
levels on A0's first stage and the bias lines alone did not remove it.

At 1 to 5.6 MHz the mean of a period is still moving when the averaged
periods start at 60 µs. At tt and 1 MHz it reaches -1.97 mV at 21 µs and
then drifts to -1.47 mV at 77 µs. A wait of 30 µs and 3 periods moved the
figure by up to 0.68 mV at the slow corner and 2 MHz. The row's figure at
these frequencies therefore depends on the wait.

The co-simulation bench is unchanged. Its 26640 points a run follow from
its 10 ns step and the edges of the 40 MHz divider clock, which the I/Q
phase figure needs.
