// d_cosim wrapper for wq_seq
//
// vlnggen reorders top-level ports, so the model gets one input and one
// output vector. d_cosim maps the first node of each list to the MSB.

`timescale 1ns / 1ps

module wq_seq_cosim (
    input  logic [2:0] din,   // enable, refclk, amp_ok
    output logic [3:0] dout   // bias_en, buf_en, ready, fault
);

    wq_seq sequencer (
        .enable  (din[2]),
        .refclk  (din[1]),
        .amp_ok  (din[0]),
        .bias_en (dout[3]),
        .buf_en  (dout[2]),
        .ready   (dout[1]),
        .fault   (dout[0])
    );

endmodule
