// Power-up sequencer for the Wader-Quad oscillator. bias_en follows enable
// directly, and a low enable clears every flop at once. A flop clocked by
// amp_ok records a rising amp_ok after release, so a stale amp_ok that is high
// across release is never taken. The buf_en flop then captures amp_ok on
// refclk (buffers on), and ready follows one refclk edge later. If buf_en has
// not come within TIMEOUT_CYCLES edges, fault is set and ready stays low.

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
    logic                   capture;
    logic                   expiring;

    assign bias_en  = enable;
    assign capture  = rose && amp_ok && !fault;
    assign expiring = (cycles == COUNT_WIDTH'(TIMEOUT_CYCLES - 1));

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
    // moves the timeout by one cycle and nothing else. buf_en, ready and
    // fault have nothing to load at release.
    always_ff @(posedge refclk or negedge enable) begin
        if (!enable) begin
            buf_en <= 1'b0;
            ready  <= 1'b0;
            fault  <= 1'b0;
            cycles <= '0;
        end else begin
            if (capture)
                buf_en <= 1'b1;

            if (buf_en)
                ready <= 1'b1;

            // timeout count
            if (!buf_en && !capture && !fault) begin
                if (expiring)
                    fault <= 1'b1;
                else
                    cycles <= cycles + 1'b1;
            end
        end
    end

endmodule
