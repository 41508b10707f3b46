`timescale 1ns/1ps

// pulvid model at the function codes

// INL_FILE is untyped, because Icarus 13 cannot pass a string-typed parameter on to the model.
module pulvid_model_codes #(
    parameter real   OFFSET_V           = 0.0,
    parameter real   BUFFER_GAIN        = 1.0,
    parameter real   STRING_GAIN        = 1.0,
    parameter        INL_FILE           = "",
    parameter real   SLEW_RISE_V_PER_US = 4.0,
    parameter real   SLEW_FALL_V_PER_US = 4.0,
    parameter real   TAU_NS             = 60.0,
    parameter real   BGOOD_DELAY_US     = 1.5,
    parameter real   AVDD_MIN_V         = 2.9,
    parameter real   DVDD_MIN_V         = 0.6,
    parameter real   STEP_NS            = 5.0,
    parameter real   VREFH_V            = 1.3,
    parameter real   VREFL_V            = 0.3,
    parameter real   AVDD_V             = 3.3,
    parameter real   DVDD_V             = 1.2
);

    localparam real CLOCK_NS = 250.0;
    localparam real HOLD_NS = 3000.0;
    localparam real WAKE_LIMIT_NS = 20000.0;

    int codes [16] = '{0, 1, 15, 16, 17, 63, 64, 127, 128, 129, 191, 200, 239, 240, 254, 255};

    real        avdd;
    real        dvdd;
    real        vss;
    real        vrefh;
    real        vrefl;
    logic [7:0] code;
    logic       pd;
    logic       clk;
    real        vout;
    logic       ready;

    pulvid #(
        .OFFSET_V          (OFFSET_V),
        .BUFFER_GAIN       (BUFFER_GAIN),
        .STRING_GAIN       (STRING_GAIN),
        .INL_FILE          (INL_FILE),
        .SLEW_RISE_V_PER_US(SLEW_RISE_V_PER_US),
        .SLEW_FALL_V_PER_US(SLEW_FALL_V_PER_US),
        .TAU_NS            (TAU_NS),
        .BGOOD_DELAY_US    (BGOOD_DELAY_US),
        .AVDD_MIN_V        (AVDD_MIN_V),
        .DVDD_MIN_V        (DVDD_MIN_V),
        .STEP_NS           (STEP_NS)
    ) dut (
        .AVDD (avdd),
        .DVDD (dvdd),
        .VSS  (vss),
        .VREFH(vrefh),
        .VREFL(vrefl),
        .D    (code),
        .PD   (pd),
        .CLK  (clk),
        .VOUT (vout),
        .READY(ready)
    );

    // 4 MHz clock
    always #(CLOCK_NS / 2.0) clk = !clk;

    // Inputs are driven at time 0 rather than by declaration, because the sequencer's reset sees no edge otherwise.
    initial begin
        avdd = AVDD_V;
        dvdd = DVDD_V;
        vss = 0.0;
        vrefh = VREFH_V;
        vrefl = VREFL_V;
        code = 8'd0;
        pd = 1'b1;
        clk = 1'b0;

        // wake up
        #1000.0 pd = 1'b0;
        wait (ready === 1'b1);

        // each code for its window
        foreach (codes[index]) begin
            code = codes[index];
            #(HOLD_NS);
            $display("code = %0d vout = %.9f", codes[index], vout);
        end
        $finish;
    end

    // stop if READY never rises
    initial begin
        #(1000.0 + WAKE_LIMIT_NS);
        if (ready !== 1'b1)
            $fatal(1, "pulvid_model_codes: READY did not rise within %.0f ns of the release of PD", WAKE_LIMIT_NS);
    end

endmodule
