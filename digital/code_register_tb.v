//==============================================================================
// code_register_tb.v   Icarus testbench of the code register
//==============================================================================

`timescale 1ns / 1ps

module code_register_tb;

    reg        sclk   = 1'b0;
    reg        sdata  = 1'b0;
    reg        load   = 1'b0;
    reg        reset  = 1'b0;
    wire [3:0] code;
    integer    checks = 0;
    integer    frame;

    reg [3:0] frames [0:7];

    code_register dut (
        .SCLK  (sclk),
        .SDATA (sdata),
        .LOAD  (load),
        .RESET (reset),
        .CODE  (code)
    );

    //--------------------------------------------------------------------------
    // Stimulus and checks
    //--------------------------------------------------------------------------

    task expect_code(input [3:0] expected, input [8*48-1:0] label);
        begin
            checks = checks + 1;
            if (code !== expected)
                $fatal(1, "%0t, %0s: CODE = %b, expected %b", $time, label, code, expected);
        end
    endtask

    // one bit, set up while SCLK is low
    task shift(input value);
        begin
            sdata = value;
            #25 sclk = 1'b1;
            #25 sclk = 1'b0;
        end
    endtask

    task strobe;
        begin
            #25 load = 1'b1;
            #25 load = 1'b0;
        end
    endtask

    // four bits MSB first, CODE held until the strobe
    task send(input [3:0] value);
        integer k;
        reg [3:0] previous;
        begin
            previous = code;
            for (k = 3; k >= 0; k = k - 1) begin
                shift(value[k]);
                expect_code(previous, "held while shifting");
            end
            strobe;
            expect_code(value, "loaded frame");
        end
    endtask

    //--------------------------------------------------------------------------
    // Sequence
    //--------------------------------------------------------------------------

    initial begin
        frames[0] = 4'b0101;
        frames[1] = 4'b1010;
        frames[2] = 4'b1111;
        frames[3] = 4'b0000;
        frames[4] = 4'b1001;
        frames[5] = 4'b0110;
        frames[6] = 4'b0001;
        frames[7] = 4'b1000;

        $timeformat(-9, 1, " ns", 0);

        // Raise RESET just after time 0, because Icarus sees no edge in a
        // value that a declaration sets, and the registers stay x until then.
        #1 reset = 1'b1;
        #1 expect_code(4'b0000, "power-up reset");
        shift(1'b1);
        shift(1'b1);
        strobe;
        expect_code(4'b0000, "strobe during reset");
        #25 reset = 1'b0;
        strobe;
        expect_code(4'b0000, "strobe after reset");

        // full frames
        for (frame = 0; frame < 8; frame = frame + 1)
            send(frames[frame]);

        // short frames keep the older bits above the new ones
        send(4'b1010);
        shift(1'b1);
        shift(1'b1);
        strobe;
        expect_code(4'b1011, "strobe after two bits");
        shift(1'b0);
        strobe;
        expect_code(4'b0110, "strobe after one bit");
        strobe;
        expect_code(4'b0110, "strobe after no bit");

        // LOAD while SCLK is high takes the bit of that SCLK edge
        shift(1'b1);
        shift(1'b1);
        shift(1'b0);
        sdata = 1'b0;
        #25 sclk = 1'b1;
        #10 load = 1'b1;
        #1 expect_code(4'b1100, "LOAD while SCLK is high");
        #14 sclk = 1'b0;
        #25 load = 1'b0;
        #1 expect_code(4'b1100, "LOAD falling");

        // SCLK edges while LOAD is high leave CODE alone
        #24 load = 1'b1;
        shift(1'b0);
        shift(1'b0);
        shift(1'b1);
        shift(1'b1);
        expect_code(4'b1100, "shift while LOAD is high");
        load = 1'b0;
        strobe;
        expect_code(4'b0011, "strobe after shift under LOAD");

        // SDATA is taken at the rising SCLK edge only
        sdata = 1'b1;
        #25 sclk = 1'b1;
        #10 sdata = 1'b0;
        #15 sclk = 1'b0;
        shift(1'b0);
        shift(1'b1);
        shift(1'b0);
        strobe;
        expect_code(4'b1010, "SDATA changed while SCLK is high");

        // reset in the middle of a frame clears both registers
        shift(1'b1);
        shift(1'b1);
        #10 reset = 1'b1;
        #1 expect_code(4'b0000, "reset in a frame");
        #14 reset = 1'b0;
        strobe;
        expect_code(4'b0000, "strobe after reset in a frame");
        shift(1'b1);
        strobe;
        expect_code(4'b0001, "one bit after reset");

        $display("code_register: %0d checks passed", checks);
        $finish;
    end

endmodule
