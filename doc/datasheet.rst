===================================
Lock-in readout channel, datasheet
===================================

The full datasheet follows with the layouts and hand-over views. This part
holds the operating notes that the schematic benches already fix.

1. Notes
========

1.1 Supply ramp
---------------

The power-on pulse shorts VREF_F to VREF for 70 to 100 µs from the start of
the reference, so that A0 and the servo settle before the filter is
released. Supply ramps up to 50 µs are covered: OUT is within 10 mV of its
settled value 88 to 111 µs after a 50 µs ramp at the four corners (row
startup_ramp, signoff run of the schematic). A slower ramp releases VREF_F
before A0 has settled. After a 1 ms ramp VREF_F is still 60 mV off VREF at
3 ms at the slow corner, and the filter needs milliseconds to seconds to
restore it.

1.2 Compensation unit
---------------------

The compensation unit is 25.35 fF (3.41 µm square), not the published
20 fF. With the kit's MIM corners a 20 fF unit leaves 48.8 fF at C_E =
300 fF at the low cap corner, and the chosen unit leaves at most 8.6 fF at
the three specified C_E values and cap corners. The table of both is in
netlist/report.txt, written by the sizer.
