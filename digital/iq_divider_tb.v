//==============================================================================
// iq_divider_tb.v   Icarus testbench of the I/Q divider
//==============================================================================

`timescale 1ns / 1ps

module iq_divider_tb;

    localparam real PERIOD = 25.0;

    reg     clk    = 1'b0;
    reg     reset  = 1'b0;
    wire    i, ib, q, qb;
    integer checks = 0;
    integer step;
    real    i_rise = -1.0;
    real    q_rise = -1.0;

    // I and Q after each rising CLK edge, counted from the release of RESET
    reg [1:0] states [0:3];

    iq_divider dut (
        .CLK   (clk),
        .RESET (reset),
        .I     (i),
        .IB    (ib),
        .Q     (q),
        .QB    (qb)
    );

    always #(PERIOD / 2) clk = ~clk;

    //--------------------------------------------------------------------------
    // Checks
    //--------------------------------------------------------------------------

    task expect_outputs(input [1:0] expected, input [8*48-1:0] label);
        begin
            checks = checks + 1;
            if ({i, ib, q, qb} !== {expected[1], ~expected[1], expected[0], ~expected[0]})
                $fatal(1, "%0t, %0s: I IB Q QB = %b %b %b %b, expected I = %b, Q = %b",
                       $realtime, label, i, ib, q, qb, expected[1], expected[0]);
        end
    endtask

    // the I period is four CLK periods
    always @(posedge i) begin
        if (i_rise >= 0.0 && $realtime - i_rise != 4.0 * PERIOD)
            $fatal(1, "%0t: I rose %0.3f ns after its last rise", $realtime, $realtime - i_rise);
        i_rise = $realtime;
    end

    // Q rises a quarter of that period after I
    always @(posedge q) begin
        checks = checks + 1;
        if ($realtime - i_rise != PERIOD)
            $fatal(1, "%0t: Q rose %0.3f ns after I", $realtime, $realtime - i_rise);
        q_rise = $realtime;
    end

    //--------------------------------------------------------------------------
    // Sequence
    //--------------------------------------------------------------------------

    initial begin
        states[0] = 2'b10;
        states[1] = 2'b11;
        states[2] = 2'b01;
        states[3] = 2'b00;
        $timeformat(-9, 1, " ns", 0);

        // Raise RESET just after time 0, because Icarus sees no edge in a
        // value that a declaration sets, and the flip-flops stay x until then.
        #1 reset = 1'b1;
        #1 expect_outputs(2'b00, "power-up reset");
        repeat (3) begin
            @(posedge clk) #1 expect_outputs(2'b00, "CLK during reset");
        end

        // count from a release between edges
        @(negedge clk) reset = 1'b0;
        for (step = 0; step < 12; step = step + 1) begin
            @(posedge clk) #1 expect_outputs(states[step % 4], "after a CLK edge");
            @(negedge clk) expect_outputs(states[step % 4], "between CLK edges");
        end

        // reset in the middle of a period, with I and Q high
        for (step = 0; step < 2; step = step + 1)
            @(posedge clk);
        #1 expect_outputs(2'b11, "before reset in a period");
        #4 reset = 1'b1;
        i_rise = -1.0;
        #1 expect_outputs(2'b00, "reset in a period");
        repeat (2) begin
            @(posedge clk) #1 expect_outputs(2'b00, "CLK during reset");
        end

        // restart from the first state after a release in the low half of CLK
        @(negedge clk) #5 reset = 1'b0;
        for (step = 0; step < 8; step = step + 1) begin
            @(posedge clk) #1 expect_outputs(states[step % 4], "after restart");
            @(negedge clk) expect_outputs(states[step % 4], "between edges after restart");
        end

        if (q_rise < 0.0)
            $fatal(1, "Q never rose");
        $display("iq_divider: %0d checks passed", checks);
        $finish;
    end

endmodule
