// Erdo refresh sequencer.
//
// A count of clk runs from 0 to 327 and wraps. Each regular frame wakes the
// core (EN) for counts 0 to 2, closes SAMP from the start of count 1 to the
// middle of count 2, and closes SHARE for the first half of count 3, with the
// core asleep again. PD is the asynchronous reset: it holds the count at 0 and
// sets FIRST, and when it falls, EN rises at once and a longer first refresh
// follows (SAMP closes at E2, SHARE half a cycle later, SAMP opens at E5, and
// SHARE, EN and FIRST fall at E6). To keep the clock load small, only the
// lowest count bit and one clock gate see every clk edge. The next two bits
// ripple, the upper bits are clocked once in eight cycles and the wake flops
// only from count 327 to count 7.

module erdo_seq (
    input  logic clk,
    input  logic pd,
    output logic en,
    output logic samp,
    output logic share
);

    // count 327 is 8 * 40 + 7
    localparam logic [5:0] TOP_LAST = 6'd40;

    logic       count0;
    logic       count1;
    logic       count2;
    logic [5:0] top;
    logic [3:0] position;
    logic [3:0] count_next;
    logic       wake_window;
    logic       wake_clk;
    logic       first;
    logic       en_reg;
    logic       samp_first;
    logic       samp_window;
    logic       samp_late;
    logic       share_window;
    logic       share_late;

    // Low bits, a ripple counter: each bit toggles as the one below it falls.
    // Every stage is clocked by a flop output, which cannot glitch.
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            count0 <= 1'b0;
        else
            count0 <= !count0;
    end

    always_ff @(negedge count0 or posedge pd) begin
        if (pd)
            count1 <= 1'b0;
        else
            count1 <= !count1;
    end

    always_ff @(negedge count1 or posedge pd) begin
        if (pd)
            count2 <= 1'b0;
        else
            count2 <= !count2;
    end

    // upper bits, on the edges that carry out of the low bits
    always_ff @(negedge count2 or posedge pd) begin
        if (pd)
            top <= 6'd0;
        else
            top <= (top == TOP_LAST) ? 6'd0 : top + 6'd1;
    end

    // Wake flops, on the edges that leave counts 327 and 0 to 7. The enable
    // settles a few flop delays after a rising edge, while the gate's latch
    // is shut.
    assign wake_window = top == 6'd0 || (top == TOP_LAST && count2 && count1 && count0);

    erdo_seq_clock_gate wake_gate (
        .clk   (clk),
        .enable(wake_window),
        .gated (wake_clk)
    );

    // Each wake flop is loaded with its value for the count it enters, so
    // every output comes straight from a flop. Outside the window that value
    // is the one the flop already holds, so its edges can be dropped there.
    // The wake flops keep their own copy of the count (position, 0 to 8), so
    // their logic does not follow the low bits in every cycle. Inside the
    // window top is 40 or 0, and top[5] marks the edge into count 0.
    assign count_next = top[5] ? 4'd0 : position + 4'd1;

    always_ff @(posedge wake_clk or posedge pd) begin
        if (pd) begin
            position     <= 4'd0;
            first        <= 1'b1;
            en_reg       <= 1'b0;
            samp_first   <= 1'b0;
            samp_window  <= 1'b0;
            share_window <= 1'b0;
        end else begin
            position     <= count_next;
            first        <= first && count_next != 4'd6;
            en_reg       <= !first && count_next <= 4'd2;
            samp_first   <= first && count_next >= 4'd2 && count_next <= 4'd4;
            samp_window  <= !first && (count_next == 4'd1 || count_next == 4'd2);
            share_window <= first ? (count_next >= 4'd2 && count_next <= 4'd5) : count_next == 4'd3;
        end
    end

    // Falling-edge flops: the share window's copy, and the end of the regular
    // sample in the middle of count 2. The wake clock's falling edges are those
    // of clk in counts 0 to 8, which holds every edge where they change.
    always_ff @(negedge wake_clk or posedge pd) begin
        if (pd) begin
            samp_late  <= 1'b0;
            share_late <= 1'b0;
        end else begin
            samp_late  <= samp_window && position == 4'd2;
            share_late <= share_window;
        end
    end

    // A regular SAMP closes a whole cycle after EN rises and stays closed to
    // the middle of count 2, because Cs follows VBUF through erdo_sh's filter
    // and the core can take most of two cycles to come out of its start (fast
    // and cold). SHARE follows for the first half of count 3, as EN falls,
    // while erdo_core holds its VBUF clamp off. A first-refresh SHARE closes on
    // a falling edge and opens on a rising one, a regular SHARE the other way
    // round, so FIRST picks the share window's copy or its inverse. Each AND
    // pairs a rising-edge flop with a falling-edge flop, which never switch on
    // the same edge, and the two SAMP terms are never high in the same cycle.
    // FIRST falls only at E6, together with the share window, when the
    // window's copy is high and SHARE goes low whichever switches first.
    // The FIRST term of EN is a flop gated by the PD pin alone, which lets the
    // core start at the release without waiting for clk. PD reaches that AND
    // through one gate but sets FIRST through a flop, so as PD rises the AND
    // sees PD first and EN does not pulse.
    assign samp  = samp_first | (samp_window & ~samp_late);
    assign share = share_window & (first ~^ share_late);
    assign en    = en_reg | (first & ~pd);

endmodule

// Clock gate: a latch that is open while clk is low, then an AND with clk.
// The latched enable can only move while clk is low, when the AND output is
// held low, so the gated clock has no glitch and no cut pulse. Synthesis takes
// the kit's gate, which is built the same way.
module erdo_seq_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 cell (
        .CLK (clk),
        .GATE(enable),
        .GCLK(gated)
    );
`else
    logic enable_held;

    always_latch begin
        if (!clk)
            enable_held = enable;
    end

    assign gated = clk & enable_held;
`endif

endmodule
