// Sinc3 decimator by 16

module sulcus_sinc3 (
    input  logic               clk,
    input  logic               rst,
    input  logic               dout,
    output logic signed [12:0] word,
    output logic               valid
);

    localparam int WIDTH = 13;
    localparam logic [WIDTH-1:0] OFFSET = 13'd2048;

    logic [3:0]       phase;
    logic [WIDTH-1:0] integ1, integ2, integ3;
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2, comb3;

    // combs, evaluated once every 16 clocks
    assign comb1 = integ3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk) begin
        if (rst) begin
            phase  <= '0;
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            word   <= '0;
            valid  <= 1'b0;
        end else begin
            // integrate at the modulator rate
            integ1 <= integ1 + WIDTH'(dout);
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
            phase  <= phase + 4'd1;

            // decimate and difference
            valid <= 1'b0;
            if (phase == 4'd15) begin
                delay1 <= integ3;
                delay2 <= comb1;
                delay3 <= comb2;
                word   <= comb3 - OFFSET;
                valid  <= 1'b1;
            end
        end
    end

endmodule
