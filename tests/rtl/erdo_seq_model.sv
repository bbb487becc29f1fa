// Cycle-level reference for the Erdo sequencer, taken from the sequence tables.

`timescale 1ns / 1ps

module erdo_seq_model (
    input  logic clk,
    input  logic pd,
    output int   cycles,
    output logic en,
    output logic samp,
    output logic share
);

    localparam int FRAME = 328;

    logic second_half = 1'b0;

    // rising edges since the last release
    always @(posedge pd) cycles = 0;

    always @(posedge clk) begin
        second_half = 1'b0;
        if (pd)
            cycles = 0;
        else
            cycles = cycles + 1;
    end

    always @(negedge clk) second_half = 1'b1;

    // expected levels, listed as {en, samp, share}
    always @* begin
        if (pd)
            {en, samp, share} = 3'b000;
        else if (cycles < 6)
            case (cycles)
                0, 1:    {en, samp, share} = 3'b100;
                2:       {en, samp, share} = second_half ? 3'b111 : 3'b110;
                3, 4:    {en, samp, share} = 3'b111;
                default: {en, samp, share} = 3'b101;
            endcase
        else
            case (cycles % FRAME)
                0:       {en, samp, share} = 3'b100;
                1:       {en, samp, share} = 3'b110;
                2:       {en, samp, share} = second_half ? 3'b100 : 3'b110;
                3:       {en, samp, share} = second_half ? 3'b000 : 3'b001;
                default: {en, samp, share} = 3'b000;
            endcase
    end

endmodule
