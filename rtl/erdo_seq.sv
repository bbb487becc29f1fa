// Erdo refresh sequencer.
//
// A counter on rising clk runs from 0 to 327 and wraps. Every regular frame
// wakes the core (EN) for counts 0 to 2, closes SAMP from the falling edge in
// count 0 to the end of count 1, and closes SHARE from the falling edge in
// count 2 until count 3 starts. PD is the asynchronous reset: while it is high
// the count is held at 0, FIRST is set and EN, SAMP and SHARE are low. When PD
// falls, EN rises at once, and counting the rising edges that follow as E1, E2
// and so on, SAMP closes at E2, SHARE closes half a cycle later, SAMP opens at
// E5, and SHARE, EN and FIRST fall at E6, after which the count runs on into
// regular frames.

module erdo_seq (
    input  logic clk,
    input  logic pd,
    output logic en,
    output logic samp,
    output logic share
);

    localparam logic [8:0] LAST = 9'd327;

    logic [8:0] count;
    logic [8:0] count_next;
    logic       first;
    logic       en_reg;
    logic       samp_first;
    logic       samp_window;
    logic       samp_late;
    logic       share_window;
    logic       share_late;

    assign count_next = (count == LAST) ? 9'd0 : count + 9'd1;

    // Registers are loaded with the value for the count they enter, so every
    // output comes straight from a flop.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            count        <= 9'd0;
            first        <= 1'b1;
            en_reg       <= 1'b0;
            samp_first   <= 1'b0;
            samp_window  <= 1'b0;
            share_window <= 1'b0;
        end else begin
            count        <= count_next;
            first        <= first && count_next != 9'd6;
            en_reg       <= !first && count_next <= 9'd2;
            samp_first   <= first && count_next >= 9'd2 && count_next <= 9'd4;
            samp_window  <= !first && count_next <= 9'd1;
            share_window <= first ? (count_next >= 9'd2 && count_next <= 9'd5) : count_next == 9'd2;
        end
    end

    // falling-edge copies of the regular sample window and the share window
    always_ff @(negedge clk or posedge pd) begin
        if (pd) begin
            samp_late  <= 1'b0;
            share_late <= 1'b0;
        end else begin
            samp_late  <= samp_window;
            share_late <= share_window;
        end
    end

    // A regular SAMP closes half a cycle after EN rises, so the VBUF clamp has
    // let go before the sample switch closes. Each AND pairs a rising-edge flop
    // with its falling-edge copy, which never switch on the same edge, and the
    // two SAMP terms are never high in the same cycle, so nothing can glitch.
    // The FIRST term of EN is a flop gated by the PD pin alone, which lets the
    // core start at the release without waiting for clk.
    assign samp  = samp_first | (samp_window & samp_late);
    assign share = share_window & share_late;
    assign en    = en_reg | (first & ~pd);

endmodule
