// Power-up sequencer for the Wader-Quad oscillator. bias_en follows enable
// directly, and a low enable clears every flop at once. A flop clocked by
// amp_ok records a rising amp_ok after release, so a stale amp_ok that is high
// across release is never taken. buf_en is the only flop that samples amp_ok,
// on refclk, and it stops sampling once the registered time-out flag is set
// after TIMEOUT_CYCLES edges, so fault (one edge later) and ready (one edge
// after buf_en) both come from registered state and exclude each other.

`timescale 1ns / 1ps

module wq_seq #(
    parameter int TIMEOUT_CYCLES = 16
) (
    input  logic refclk,
    input  logic enable,
    input  logic amp_ok,
    output logic bias_en,
    output logic buf_en,
    output logic ready,
    output logic fault
);

    localparam int COUNT_WIDTH = $clog2(TIMEOUT_CYCLES + 1);

    logic                   rose;
    logic [COUNT_WIDTH-1:0] cycles;
    logic                   expired;

    assign bias_en = enable;

    // A rise of amp_ok since release. amp_ok can come before the first refclk
    // edge after release (23 ns after enable at the fast corner), so the rise
    // is caught on amp_ok's own edge rather than by sampling a low first.
    always_ff @(posedge amp_ok or negedge enable) begin
        if (!enable)
            rose <= 1'b0;
        else
            rose <= 1'b1;
    end

    // enable is released asynchronously to refclk, so the first edge can
    // violate recovery. The counter may then lose its first increment, which
    // moves the time-out by one cycle and nothing else. The other flops have
    // nothing to load at release.
    //
    // amp_ok is asynchronous to refclk, so it must reach buf_en alone. If the
    // counter or fault took it too, an edge within the skew between those
    // flops could set buf_en and fault together.
    always_ff @(posedge refclk or negedge enable) begin
        if (!enable) begin
            buf_en  <= 1'b0;
            ready   <= 1'b0;
            fault   <= 1'b0;
            expired <= 1'b0;
            cycles  <= '0;
        end else begin
            // first stage, frozen at the time-out
            if (rose && amp_ok && !expired)
                buf_en <= 1'b1;

            // time-out count
            if (!buf_en && !expired) begin
                if (cycles == COUNT_WIDTH'(TIMEOUT_CYCLES - 1))
                    expired <= 1'b1;
                else
                    cycles <= cycles + 1'b1;
            end

            // outcome, from registered state only
            if (expired && !buf_en)
                fault <= 1'b1;

            if (buf_en && !fault)
                ready <= 1'b1;
        end
    end

endmodule
