`timescale 1ns/1ps

// pulvid reset with unknown inputs

module pulvid_logic_reset;

    localparam real RESET_NS = 10.0;
    localparam real X_HELD_NS = 2000.0;
    localparam real X_TOGGLED_NS = 4000.0;
    localparam real END_NS = 6000.0;
    localparam real SAMPLE_NS = 10.0;
    localparam real CLOCK_NS = 250.0;
    localparam int  OUTPUTS = 13;

    // shared inputs
    logic [7:0] code;
    logic       clk;
    real        vss;
    real        vrefh;
    real        vrefl;

    // pulvid_seq with PD high, and with PD low and BGOOD_N high
    logic seq_pd_pd;
    logic seq_pd_bgood_n;
    wire  seq_pd_swen;
    wire  seq_pd_ready;
    logic seq_bias_pd;
    logic seq_bias_bgood_n;
    wire  seq_bias_swen;
    wire  seq_bias_ready;

    pulvid_seq seq_pd (
        .CLK    (clk),
        .PD     (seq_pd_pd),
        .BGOOD_N(seq_pd_bgood_n),
        .SWEN   (seq_pd_swen),
        .READY  (seq_pd_ready)
    );

    pulvid_seq seq_bias (
        .CLK    (clk),
        .PD     (seq_bias_pd),
        .BGOOD_N(seq_bias_bgood_n),
        .SWEN   (seq_bias_swen),
        .READY  (seq_bias_ready)
    );

    // the model with PD high, with AVDD under its minimum so that bias-good stays low, and without DVDD
    real  model_pd_avdd;
    real  model_pd_dvdd;
    logic model_pd_pd;
    real  model_pd_vout;
    logic model_pd_ready;
    real  model_bias_avdd;
    real  model_bias_dvdd;
    logic model_bias_pd;
    real  model_bias_vout;
    logic model_bias_ready;
    real  model_dvdd_avdd;
    real  model_dvdd_dvdd;
    logic model_dvdd_pd;
    real  model_dvdd_vout;
    logic model_dvdd_ready;

    pulvid model_pd (
        .AVDD (model_pd_avdd),
        .DVDD (model_pd_dvdd),
        .VSS  (vss),
        .VREFH(vrefh),
        .VREFL(vrefl),
        .D    (code),
        .PD   (model_pd_pd),
        .CLK  (clk),
        .VOUT (model_pd_vout),
        .READY(model_pd_ready)
    );

    pulvid model_bias (
        .AVDD (model_bias_avdd),
        .DVDD (model_bias_dvdd),
        .VSS  (vss),
        .VREFH(vrefh),
        .VREFL(vrefl),
        .D    (code),
        .PD   (model_bias_pd),
        .CLK  (clk),
        .VOUT (model_bias_vout),
        .READY(model_bias_ready)
    );

    pulvid model_dvdd (
        .AVDD (model_dvdd_avdd),
        .DVDD (model_dvdd_dvdd),
        .VSS  (vss),
        .VREFH(vrefh),
        .VREFL(vrefl),
        .D    (code),
        .PD   (model_dvdd_pd),
        .CLK  (clk),
        .VOUT (model_dvdd_vout),
        .READY(model_dvdd_ready)
    );

    string names [OUTPUTS] = '{
        "pulvid_seq, PD high: SWEN",
        "pulvid_seq, PD high: READY",
        "pulvid_seq, BGOOD_N high: SWEN",
        "pulvid_seq, BGOOD_N high: READY",
        "model, PD high: SWEN",
        "model, PD high: READY",
        "model, PD high: VOUT",
        "model, AVDD under its minimum: SWEN",
        "model, AVDD under its minimum: READY",
        "model, AVDD under its minimum: VOUT",
        "model, no DVDD and PD unknown: SWEN",
        "model, no DVDD and PD unknown: READY",
        "model, no DVDD and PD unknown: VOUT"
    };
    int unknown_samples [OUTPUTS];
    int samples = 0;

    task automatic sample_logic(input int index, input logic value);
        if ($isunknown(value))
            unknown_samples[index]++;
    endtask

    task automatic sample_real(input int index, input real value);
        if (!(value == value) || value - value != 0.0)
            unknown_samples[index]++;
    endtask

    task automatic sample_outputs();
        samples++;
        sample_logic(0, seq_pd_swen);
        sample_logic(1, seq_pd_ready);
        sample_logic(2, seq_bias_swen);
        sample_logic(3, seq_bias_ready);
        sample_logic(4, model_pd.swen);
        sample_logic(5, model_pd_ready);
        sample_real(6, model_pd_vout);
        sample_logic(7, model_bias.swen);
        sample_logic(8, model_bias_ready);
        sample_real(9, model_bias_vout);
        sample_logic(10, model_dvdd.swen);
        sample_logic(11, model_dvdd_ready);
        sample_real(12, model_dvdd_vout);
    endtask

    // inputs unknown at first, then each instance's reset condition
    initial begin
        code = 8'bx;
        clk = 1'bx;
        vss = 0.0;
        vrefh = 1.3;
        vrefl = 0.3;
        seq_pd_pd = 1'bx;
        seq_pd_bgood_n = 1'bx;
        seq_bias_pd = 1'bx;
        seq_bias_bgood_n = 1'bx;
        model_pd_avdd = 3.3;
        model_pd_dvdd = 1.2;
        model_pd_pd = 1'bx;
        model_bias_avdd = 3.3;
        model_bias_dvdd = 1.2;
        model_bias_pd = 1'bx;
        model_dvdd_avdd = 3.3;
        model_dvdd_dvdd = 1.2;
        model_dvdd_pd = 1'bx;

        #(RESET_NS);
        $display("reset applied at %.0f ns, D and CLK held unknown", RESET_NS);
        seq_pd_pd = 1'b1;
        seq_bias_pd = 1'b0;
        seq_bias_bgood_n = 1'b1;
        model_pd_pd = 1'b1;
        model_bias_pd = 1'b0;
        model_bias_avdd = 1.2;
        model_dvdd_dvdd = 0.0;

        // CLK through unknown levels, so that each change is an edge, and D between unknown and known
        #(X_HELD_NS - RESET_NS);
        $display("D and CLK toggled through unknown levels from %.1f us", X_HELD_NS / 1000.0);
        while ($realtime < X_TOGGLED_NS) begin
            clk = 1'b0;
            code = 8'bx;
            #(CLOCK_NS / 4.0) clk = 1'bx;
            code = 8'd200;
            #(CLOCK_NS / 4.0) clk = 1'b1;
            code = 8'b1x0z_0101;
            #(CLOCK_NS / 4.0) clk = 1'bx;
            code = 8'd255;
            #(CLOCK_NS / 4.0);
        end

        // a clean clock and code
        $display("D and CLK known from %.1f us", X_TOGGLED_NS / 1000.0);
        code = 8'd128;
        while ($realtime < END_NS) begin
            clk = 1'b0;
            #(CLOCK_NS / 2.0) clk = 1'b1;
            #(CLOCK_NS / 2.0);
        end
    end

    // sample from just after the reset to the end
    initial begin
        int unknown_outputs;

        #(RESET_NS + 1.25);
        while ($realtime < END_NS) begin
            sample_outputs();
            #(SAMPLE_NS);
        end

        unknown_outputs = 0;
        foreach (names[index]) begin
            if (unknown_samples[index] > 0)
                unknown_outputs++;
            $display("%s  %s: %0d of %0d samples unknown", unknown_samples[index] > 0 ? "FAIL" : "pass",
                     names[index], unknown_samples[index], samples);
        end
        $display("VOUT at the end: %.6f V, %.6f V, %.6f V", model_pd_vout, model_bias_vout, model_dvdd_vout);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
