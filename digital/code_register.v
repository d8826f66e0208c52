//==============================================================================
// code_register.v   compensation code shift register
//==============================================================================

`timescale 1ns / 1ps

module code_register (
    input  wire       SCLK,
    input  wire       SDATA,
    input  wire       LOAD,
    input  wire       RESET,
    output reg  [3:0] CODE
);

    reg [3:0] shifter;

    // shift, MSB first
    always @(posedge SCLK or posedge RESET)
        if (RESET)
            shifter <= 4'b0000;
        else
            shifter <= {shifter[2:0], SDATA};

    // load the last four bits shifted in
    always @(posedge LOAD or posedge RESET)
        if (RESET)
            CODE <= 4'b0000;
        else
            CODE <= shifter;

endmodule
