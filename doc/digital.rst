==============================
Code register and I/Q divider
==============================

1. Code register
================

The code register holds the 4-bit code of the compensation bank. The code is
shifted in serially, MSB first, and copied to CODE[3:0] by a load strobe, so
the bank never sees a half-shifted code. Every register is an edge-triggered
flip-flop with an asynchronous reset.

The ports of code_register are listed below.

=========  =========  =====================================================
Port       Direction  Function
=========  =========  =====================================================
SCLK       input      shift clock, the shift register moves on its rising edge
SDATA      input      serial data, MSB first, taken at the rising edge of SCLK
LOAD       input      load strobe, CODE takes the shift register on its rising edge
RESET      input      asynchronous reset, active high, clears both registers
CODE[3:0]  output     compensation code, CODE[3] is the MSB
=========  =========  =====================================================

SDATA should change on the falling edge of SCLK. LOAD must not rise at the
same instant as SCLK, because which edge is taken first is then a race.

The testbench checks the cases below, beside full frames of four bits.

==============================  ===============================================
Case                            Result
==============================  ===============================================
LOAD after fewer than 4 bits    CODE takes the last four bits shifted in, so older bits stay above the new ones (1010, then 11, gives 1011)
LOAD with no new bit            CODE takes the shift register again
LOAD while SCLK is high         the bit of that rising SCLK edge is included
SCLK edges while LOAD is high   the shift register moves, CODE holds until the next rising edge of LOAD
SDATA changed while SCLK high   no effect, the bit was taken at the rising edge
RESET in a frame                CODE and the shift register are 0 at once, and a LOAD before any new bit gives 0
==============================  ===============================================

2. I/Q divider
==============

The divider is a two-stage Johnson counter on the rising edge of CLK, which
runs at four times the stimulus frequency. I and Q are square waves at the
stimulus frequency with a 50 % duty cycle, Q follows I by one CLK period
(90°), and IB and QB are their complements.

The ports of iq_divider are listed below.

=====  =========  ====================================================
Port   Direction  Function
=====  =========  ====================================================
CLK    input      clock at four times the stimulus frequency
RESET  input      asynchronous reset, active high
I, IB  output     in-phase clock and its complement
Q, QB  output     quadrature clock and its complement, 90° after I
=====  =========  ====================================================

After RESET falls, the rising edges of CLK step the outputs as below, and the
sequence repeats from edge 1 after edge 4.

=========  ===  ===
CLK edge   I    Q
=========  ===  ===
in reset   0    0
1          1    0
2          1    1
3          0    1
4          0    0
=========  ===  ===

A reset anywhere in the period sets I and Q to 0 at once, and counting
restarts from edge 1 at the first rising CLK edge after RESET falls. RESET
should fall away from a rising edge of CLK.

3. Power-up
===========

Power-up is modelled by RESET, which the power-on reset holds high while the
supply comes up. CODE is 0 and I and Q are 0 while RESET is high, and they
stay so after it falls until the first LOAD or CLK edge.

Icarus Verilog starts every register at x, and a value set in a declaration
is no edge, so the testbenches raise RESET 1 ns after time 0. Verilator
starts every register at 0. d_cosim holds every output at 0 from time 0
until the first evaluation of the model, at the first accepted time step,
and drives its result one output delay (1 ns) later. In the co-simulation
bench IB and QB therefore rise at 1 ns, and CODE stays at 0, which is the
code of the operating point.

4. Co-simulation
================

`make digital` compiles each module with ngspice's vlnggen (Verilator and
g++) into build/digital/, and d_cosim loads the library. The build stops
when Verilator's port order differs from the one below, when any compile
line carries -march, or when the library lacks Cosim_setup.

d_cosim takes the ports in the order below, inputs first. Verilator puts the
edge inputs first, so it differs from the order in the Verilog.

=============  =========================  ==========================
Module         Inputs                     Outputs
=============  =========================  ==========================
code_register  SCLK, LOAD, RESET, SDATA   CODE[3], CODE[2], CODE[1], CODE[0]
iq_divider     CLK, RESET                 I, IB, Q, QB
=============  =========================  ==========================

Three hazards of the flow are handled as follows.

- Every vlnggen library exports the same names, and d_cosim opens them into
  one global scope, so a second model would run the first one's code. Each
  library is linked again from vlnggen's objects with -Bsymbolic.
- ngspice crashes when two d_cosim instances share one irreversible value,
  so each instance in a bench is given its own.
- A library that cannot be loaded only prints a message, and the instance
  then does nothing while the run goes on. The bench's figures catch it.

The bench bench/cosim.sp joins both models to the channel through dac_bridge
outputs. The serial frames come from a d_source table written by
bench/cosim_serial.tcl, and the divider clock from a digital oscillator. It
prints the figures below.

=============  ================================================================
Figure         Meaning
=============  ================================================================
code_errors    samples of CODE that differ from the expected code, 50 ns before and 400 ns after each LOAD
divide_ratio   mean period of I over 400 cycles, in CLK periods
iq_phase_deg   delay of the rise of Q after a rise of I, over the period of I
iq_error_deg   magnitude of the difference of iq_phase_deg from 90°
recovery_us    time from the code step 0 to 15 until OUT stays within 10 mV of its offset before the step, with the bench's leakage of 0 nA
error_end_mv   distance of OUT from that offset at the end of the recovery window
=============  ================================================================
