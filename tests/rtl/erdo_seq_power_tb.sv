// Erdo sequencer switching activity over whole regular frames, for the power report

`timescale 1ns / 1ps

module erdo_seq_power_tb;

    localparam real PERIOD = 1.0e9 / 32768.0;
    localparam int FRAME = 328;
    localparam int FRAMES = 2;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic en;
    logic samp;
    logic share;
    string vcd;

    erdo_seq dut (
        .clk  (clk),
        .pd   (pd),
        .en   (en),
        .samp (samp),
        .share(share)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // The dump starts a quarter period into the low phase of count 327 and
    // lasts whole frames, so every edge of a frame is counted exactly once.
    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) begin
            $display("power bench: no +vcd=FILE given");
            $fatal(1);
        end
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 4.0);
        pd = 1'b0;

        repeat (FRAME - 1) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 4.0);
        $dumpfile(vcd);
        $dumpvars(2, dut);
        #(FRAMES * FRAME * PERIOD);
        $dumpflush;
        $display("power bench frames %0d from %0.3f us", FRAMES, ($realtime - FRAMES * FRAME * PERIOD) / 1000.0);
        $display("power bench end");
        $finish;
    end

endmodule
