# Lock-in readout channel on SKY130

The channel reads one contactless waveguide conductance probe for a silicon
photonics lab. A capacitive-feedback transimpedance amplifier holds the
sensor electrode at a virtual ground (VG), an active DC servo removes up to
±4 nA of photo-generated leakage through a subthreshold pseudo-resistor,
and a 4-bit capacitor bank driven in counter-phase cancels the electrode
capacitance. It follows the readout of "Wide dynamic range multichannel
lock-in amplifier for contactless optical sensors with sub-pS resolution"
(section II) and is built on the 1.8 V devices of the SKY130 PDK.

Every cell is sized by a Tcl sizing tool, which writes its SPICE netlist and
a sizes file. A Magic Tcl generator draws the cell's layout from the same
sizes file through the kit's device generators and the shared procedures
of layout/lib.tcl, and ngspice benches characterise it at the corners of
the specification.

## 1. State

The table lists the cells built so far.

| cell | netlist | layout | benches |
|---|---|---|---|
| pseudo_resistor | netlist/pseudo_resistor.spice | layout/pseudo_resistor.tcl | bench/pseudo_resistor.sp |
| tia_amp | netlist/tia_amp.spice | layout/tia_amp.tcl | bench/tia_open.sp, bench/tia_cin.sp, bench/tia_swing.sp, bench/tia_noise.sp |
| aux_amp_oa1, aux_amp_oa2 | netlist/aux_amp.spice | layout/aux_amp.tcl | bench/aux_open.sp, bench/aux_offset.sp |
| bias | netlist/bias.spice | layout/bias.tcl | bench/bias_op.sp, bench/bias_startup.sp, bench/supply.sp |
| servo | netlist/servo.spice | layout/servo.tcl, left out of sign-off (see signoff/pending) | bench/loop.sp |
| comp_bank | netlist/comp_bank.spice | layout/comp_bank.tcl | bench/residual.sp, on the channel netlist |
| channel | netlist/channel.spice | not yet | bench/tf.sp, bench/noise.sp, bench/offset.sp, bench/offset_carrier.sp, bench/op.sp, bench/startup.sp, bench/overload.sp, bench/residual.sp, bench/cosim.sp |

The channel instantiates the cells and nothing else, and the binding rows of
the specification are held on it. Its benches share one start of the
operating point on labelled nets, bench/channel_start.inc, and one check of
it, bench/channel_op.inc, which each bench runs before every analysis. The
servo closes the channel's only DC path, and ngspice can otherwise land on a
false state held by the start's clamps, so a run whose operating point
fails the check fails.

The digital control is written in Verilog in digital/: the compensation
code register and the I/Q clock divider, described in doc/digital.rst. Each
has an Icarus Verilog testbench, and both are compiled with ngspice's
vlnggen (Verilator) for d_cosim and run with the channel in bench/cosim.sp.

The sizer stands on gm/ID tables of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt,
one file per device and device corner (process and temperature), written by
gmid/sweep.tcl and read through sizer/gmid.tcl.

Every row, cell and fault of the specification that is not met or not built
yet is listed in signoff/pending, which CI prints at its end.

## 2. Commands

| command | what it does |
|---|---|
| `make` | sizes the cells, rewrites netlist/, draws the layouts, builds the d_cosim libraries and runs sign-off |
| `make test` | runs every test suite and the Icarus testbenches, draws the layouts, builds the d_cosim libraries and runs sign-off, as CI does |

`make sizes` alone reruns the sizer. Its outputs in netlist/ are committed,
and a test checks them against a rebuild.

`make bank-fit` extracts the drawn bank and writes sizer/bank_fit.txt, the
capacitance from CMP into VG at code 0 and of each group at every corner,
on which the sizer fits the bank's unit side. A new side redraws the bank,
so `make sizes` and `make bank-fit` are repeated until the side stays. The
file is committed, and the step is not part of CI.

`make layout-check` runs the project's own check of the guard ring and the
VG shield, layout/check.tcl, on the drawn channel. Magic reads the GDS,
flattens a copy and follows each net from its label in the top cell. The
check prints a line for each part and a last line of PASS or FAIL, and it
fails when it cannot run. `make layout-check CELL=tia_amp PARTS=ring`
checks the ring of tia_amp alone, which the guard_ring_removed fault runs
until the channel is drawn. The parts are judged by the rules below.

| part | rule |
|---|---|
| ring | The transistors with their gates on VG, and those on VREF_F within 5 µm of them, are the input pair. A closed ring of contacted p+ tap on VSS must surround the pair, with its inner edge less than 5 µm from the gates. No opening is allowed, because the pair's wiring crosses the ring on metal2 and metal3. |
| shield | VG's metal2 in the top cell must have VSS metal1 below and VSS metal3 above, reaching 0.5 µm past its edges. A plane may open up to 0.5 µm around a VG via1 (metal1) or via2 (metal3) for its landing. In the top cell VG runs on no other metal outside such a landing. VG's wiring inside the placed cells is left to those cells. |

`make supply-events -j4` runs a 10 ms supply ramp and two brown-outs (VDD
to 1.0 V for 100 µs, and to 0 V for 1 ms) at every corner and writes their
settling to build/events/table.txt. It is not part of CI.

`make tables -j8` rebuilds the gm/ID tables in gmid/tables/ and their
summary gmid/summary.txt. It is not part of CI, which compares one point of
the tables with a fresh ngspice run instead.

`make flicker-check -j2` reruns every table row that holds a resolved 1/f
value in an ngspice noise run, and compares the table's vfl_100k and
vfl_500k with the noise of the model's own 1/f source, referred to the gate
and scaled by sqrt(W L) as in the tables. The largest difference of each
table is written to gmid/flicker.txt and the largest of all to
gmid/summary.txt. It is not part of CI either, which checks the table of
nfet_01v8 at tt_27 this way and holds it within 10 %.

## 3. Sign-off

The project is signed off by the `signoff` command installed on the
project's machines (`signoff help`), which runs DRC, LVS, extraction and
every row of signoff/channel.toml. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, and no release is cut while that list holds a row.

## 4. Tools

The project needs the tools below. The machine image carries them, and
.ci/run installs the Debian packages it uses.

| tool | version used | Debian package |
|---|---|---|
| tclsh, tcltest | 8.6.16 | tcl8.6 |
| ngspice | 45 | ngspice 44.2 is the nearest served |
| Magic | 8.3 | none is served |
| netgen | 1.5 | netgen-lvs |
| Icarus Verilog | 13.0 | iverilog 12.0 is the nearest served |
| Verilator | 5.046 | verilator 5.032 is the nearest served |
| C++ compiler (g++) | 12.4 | g++ |
| signoff | as installed | none |

The PDK is found through $PDK_ROOT, which must hold sky130A.
