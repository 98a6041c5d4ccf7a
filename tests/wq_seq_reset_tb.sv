// Reset test of wq_seq: no output is unknown once enable has been held low

`timescale 1ns / 1ps

module wq_seq_reset_tb;

    logic refclk;
    logic enable;
    logic amp_ok;
    logic bias_en;
    logic buf_en;
    logic ready;
    logic fault;

    int samples  = 0;
    int unknowns = 0;

    wq_seq sequencer (
        .refclk  (refclk),
        .enable  (enable),
        .amp_ok  (amp_ok),
        .bias_en (bias_en),
        .buf_en  (buf_en),
        .ready   (ready),
        .fault   (fault)
    );

    task automatic sample(input string step);
        logic [3:0] outputs;
        string      names[4] = '{"fault", "ready", "buf_en", "bias_en"};
        outputs = {bias_en, buf_en, ready, fault};
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                unknowns++;
                $display("unknown: %s is %b after %s", names[bit_index], outputs[bit_index], step);
            end
        end
        samples++;
    endtask

    task automatic clock_edges(input int count, input string step);
        repeat (count) begin
            #12.5 refclk = 1'b1;
            #0.1 sample(step);
            #12.4 refclk = 1'b0;
            #0.1 sample(step);
        end
    endtask

    // Every input starts unknown, as at power-up, and enable then goes low and
    // stays low while refclk and amp_ok move both ways.
    initial begin
        #1 enable = 1'b0;
        #1 sample("enable low");

        clock_edges(2, "refclk with amp_ok unknown");
        amp_ok = 1'b1;
        #1 sample("amp_ok high");
        clock_edges(2, "refclk with amp_ok high");
        amp_ok = 1'b0;
        #1 sample("amp_ok low");
        clock_edges(2, "refclk with amp_ok low");
        amp_ok = 1'b1;
        #1 sample("amp_ok high again");
        amp_ok = 1'b0;
        #1 sample("amp_ok low again");

        // release with no amp_ok, then a wake, both stepped
        enable = 1'b1;
        #1 sample("release");
        clock_edges(20, "the time-out");
        enable = 1'b0;
        #1 sample("enable low after the time-out");
        clock_edges(1, "refclk after the time-out");
        enable = 1'b1;
        #3 amp_ok = 1'b1;
        #1 sample("amp_ok rise after release");
        clock_edges(3, "the wake");

        $display("reset test: %0d samples, %0d unknown", samples, unknowns);
        $finish;
    end

endmodule
