// Erdo sequencer against its cycle-level reference.

`timescale 1ns / 1ps

module erdo_seq_tb;

    `include "erdo_seq_tb_common.svh"

    // Icarus 13 gives 1 from $isunknown on known values, so the XOR
    // reduction, which is x for any x or z bit, stands in for it.
    task automatic check(input string moment);
        checks++;
        if ((^{en, samp, share}) === 1'bx)
            unknowns++;
        if ({en, samp, share} !== {model_en, model_samp, model_share}) begin
            failures++;
            $display("mismatch %s at %0.3f us, cycle %0d: en samp share %b%b%b, expected %b%b%b",
                     moment, $realtime / 1000.0, cycles, en, samp, share, model_en, model_samp, model_share);
        end
    endtask

    // middle of every half cycle
    always @(clk)
        if (armed) begin
            #(HALF / 2.0);
            check("mid-half");
        end

    // PD acts at once
    always @(pd)
        if (armed) begin
            #1;
            check("after pd");
        end

    // The model's count is read 1 ns after the edge that moves it.
    task automatic reach(input int position, input bit second_half);
        do begin
            @(posedge clk);
            #1;
        end while (cycles < 6 || cycles % FRAME != position);
        if (second_half)
            @(negedge clk);
    endtask

    task automatic reach_first(input int edge_count, input bit second_half);
        do begin
            @(posedge clk);
            #1;
        end while (cycles != edge_count);
        if (second_half)
            @(negedge clk);
    endtask

    task automatic pulse(input real length);
        pd = 1'b1;
        #(length);
        pd = 1'b0;
    endtask

    initial begin
        #10;
        armed = 1'b1;
        pd = 1'b1;
        repeat (3) @(posedge clk);

        // release 0.5 ns before a rising edge, then the first refresh and two whole frames
        @(negedge clk);
        #(HALF - 0.5);
        pd = 1'b0;
        repeat (3 * FRAME) @(posedge clk);

        // in sleep
        reach(100, 0);
        #(HALF / 2.0);
        pulse(0.3 * PERIOD);
        reach(100, 1);
        #(HALF / 3.0);
        pulse(4.6 * PERIOD);

        // during the wake
        reach(1, 0);
        #(HALF / 2.0);
        pulse(0.25 * PERIOD);
        reach(0, 1);
        #(HALF / 2.0);
        pulse(3.5 * PERIOD);

        // during the share
        reach(2, 1);
        #(HALF / 4.0);
        pulse(0.2 * PERIOD);
        reach(2, 1);
        #(HALF / 2.0);
        pulse(5.2 * PERIOD);

        // during the first refresh
        reach_first(3, 0);
        #(HALF / 2.0);
        pulse(0.4 * PERIOD);
        reach_first(1, 1);
        #(HALF / 2.0);
        pulse(2.3 * PERIOD);
        reach_first(2, 1);
        #(HALF / 2.0);
        pulse(0.1 * PERIOD);
        reach_first(4, 0);
        #(HALF / 2.0);
        pulse(1.5 * PERIOD);
        reach_first(5, 1);
        #(HALF / 2.0);
        pulse(0.3 * PERIOD);

        // releases next to a falling edge
        reach(50, 0);
        pd = 1'b1;
        repeat (2) @(posedge clk);
        #(HALF - 0.5);
        pd = 1'b0;
        reach(50, 0);
        pd = 1'b1;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #0.5;
        pd = 1'b0;

        // release 0.5 ns after a rising edge, then two whole frames
        reach(200, 0);
        pd = 1'b1;
        repeat (2) @(posedge clk);
        #0.5;
        pd = 1'b0;
        repeat (2 * FRAME + 10) @(posedge clk);

        #(HALF);
        $display("seqbench functional checks %0d failures %0d unknowns %0d", checks, failures, unknowns);
        $display("seqbench end");
        $finish;
    end

    initial begin
        #1.0e9;
        $display("seqbench watchdog: the stimulus did not finish");
        $fatal(1);
    end

endmodule
