//==============================================================================
// iq_divider.v   divide-by-four quadrature clock
//==============================================================================

`timescale 1ns / 1ps

module iq_divider (
    input  wire CLK,
    input  wire RESET,
    output reg  I,
    output wire IB,
    output reg  Q,
    output wire QB
);

    // two-stage Johnson counter, so Q takes I one CLK period later
    always @(posedge CLK or posedge RESET)
        if (RESET) begin
            I <= 1'b0;
            Q <= 1'b0;
        end else begin
            I <= ~Q;
            Q <= I;
        end

    assign IB = ~I;
    assign QB = ~Q;

endmodule
