// Sinc3 decimator reset test

`timescale 1ns / 100fs

module sinc3_reset_tb #(
    parameter int RESET_CLOCKS = 4,
    parameter int RUN_CLOCKS = 640
);

    localparam real HALF_PERIOD = 10.417 / 2;

    logic               clk = 1'b0;
    logic               rst = 1'b1;
    logic               dout = 1'bx;
    logic signed [12:0] word;
    logic               valid;

    logic [15:0] lfsr = 16'hace1;
    int          unknown_bits = 0;
    int          checked_edges = 0;
    int          valid_words = 0;

    sulcus_sinc3 dut (.clk, .rst, .dout, .word, .valid);

    always #(HALF_PERIOD) clk = ~clk;

    // count unknown output bits half a clock after an edge
    task automatic check_outputs();
        logic [13:0] outputs;
        outputs = {valid, word};
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_bits++;
        checked_edges++;
    endtask

    initial begin
        // hold reset with the input unknown
        repeat (RESET_CLOCKS) begin
            @(posedge clk);
            @(negedge clk);
            check_outputs();
        end

        // release and feed a pseudo-random stream
        rst = 1'b0;
        repeat (RUN_CLOCKS) begin
            dout = lfsr[0];
            lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
            @(posedge clk);
            @(negedge clk);
            check_outputs();
            if (valid === 1'b1)
                valid_words++;
        end

        $display("reset.checked_edges = %0d", checked_edges);
        $display("reset.valid_words = %0d", valid_words);
        $display("reset.unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
