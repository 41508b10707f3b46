// pulvid output switch sequencer

module pulvid_seq (
    input  logic CLK,
    input  logic PD,
    input  logic BGOOD_N,
    output logic SWEN,
    output logic READY
);

    logic       reset_n;
    logic [1:0] sync;
    logic [3:0] count;
    logic       switch_on;
    logic       settled;

    // hold in reset while powered down or the bias is not good
    assign reset_n = ~(PD | BGOOD_N);

    // release the reset through two flops
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    // close the switch after eight cycles, report ready four cycles later
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            count     <= 4'd0;
            switch_on <= 1'b0;
            settled   <= 1'b0;
        end else if (sync[1] && !settled) begin
            count     <= count + 4'd1;
            switch_on <= switch_on | (count == 4'd7);
            settled   <= (count == 4'd11);
        end
    end

    assign SWEN  = switch_on;
    assign READY = settled;

endmodule
