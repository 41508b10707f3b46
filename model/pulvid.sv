`timescale 1ns/1ps

// pulvid real-number model

// The defaults are the typical figures of an earlier run (2afa763), not of this circuit: set them from
// the datasheet's model table. INL_FILE takes the extracted core's taps.
module pulvid #(
    parameter real   OFFSET_V           = -0.32e-3,
    parameter real   BUFFER_GAIN        = 1.0,
    parameter real   STRING_GAIN        = 0.9988,
    parameter        INL_FILE           = "",
    parameter real   SLEW_RISE_V_PER_US = 3.7,
    parameter real   SLEW_FALL_V_PER_US = 4.0,
    parameter real   TAU_NS             = 68.0,
    parameter real   BGOOD_DELAY_US     = 0.13,
    parameter real   AVDD_MIN_V         = 2.9,
    parameter real   DVDD_MIN_V         = 0.6,
    parameter real   STEP_NS            = 5.0,
    parameter real   HOLD_NS            = 258.0
) (
    input  real        AVDD,
    input  real        DVDD,
    input  real        VSS,
    input  real        VREFH,
    input  real        VREFL,
    input  logic [7:0] D,
    input  logic       PD,
    input  logic       CLK,
    output real        VOUT,
    output logic       READY
);

    localparam int CODES = 256;

    real  inl_lsb [0:CODES-1];
    logic power_down;
    logic bias_on;
    logic bias_started;
    logic bgood;
    logic swen;
    logic connected;
    realtime held_until;

    // tap deviations
    initial begin
        for (int code = 0; code < CODES; code++)
            inl_lsb[code] = 0.0;
        if (INL_FILE != "")
            read_inl();
    end

    task automatic read_inl();
        int  file;
        int  status;
        real value;

        file = $fopen(INL_FILE, "r");
        if (file == 0)
            $fatal(1, "pulvid: cannot open INL_FILE %s", INL_FILE);
        for (int code = 0; code < CODES; code++) begin
            status = $fscanf(file, "%f", value);
            if (status != 1)
                $fatal(1, "pulvid: INL_FILE %s ends or is unreadable at code %0d, %0d numbers are needed",
                       INL_FILE, code, CODES);
            inl_lsb[code] = value;
        end
        // Icarus returns 0 rather than EOF when only whitespace is left, so the end of file is asked for too.
        status = $fscanf(file, "%f", value);
        if (status == 1 || (status == 0 && !$feof(file)))
            $fatal(1, "pulvid: INL_FILE %s holds text after its %0d numbers", INL_FILE, CODES);
        $fclose(file);
    endtask

    // power-down from the pin, and asserted without DVDD by the fail-safe shifters
    assign power_down = PD | (DVDD < DVDD_MIN_V);

    // bias good after its start-up, lost at once
    assign bias_on = !power_down && AVDD >= AVDD_MIN_V && DVDD >= DVDD_MIN_V;
    assign #(BGOOD_DELAY_US * 1000.0, 0) bias_started = bias_on;
    assign bgood = bias_on && bias_started;

    pulvid_seq sequencer (
        .CLK    (CLK),
        .PD     (power_down),
        .BGOOD_N(!bgood),
        .SWEN   (swen),
        .READY  (READY)
    );

    assign connected = swen && !power_down;

    // restart the hold at every code change while active
    // The output switch opens for HOLD_NS with the pull-down off, so VOUT keeps its level.
    initial held_until = 0.0;
    always @(D)
        if (power_down === 1'b0)
            held_until = $realtime + HOLD_NS;

    function automatic real tap_v(input logic [7:0] code);
        real lsb;
        lsb = (VREFH - VREFL) / CODES;
        return VREFL + STRING_GAIN * code * lsb + inl_lsb[code] * lsb;
    endfunction

    function automatic real target_v(input logic [7:0] code);
        if ($isunknown(code))
            return $sqrt(-1.0);
        return OFFSET_V + BUFFER_GAIN * tap_v(code);
    endfunction

    // slew while the error left after the step exceeds the knee, where the slew rate equals error / TAU_NS,
    // then settle exponentially
    function automatic real next_v(input real now, input real target);
        real error;
        real slew;
        real magnitude;
        real sign;

        error = target - now;
        slew = (error > 0.0 ? SLEW_RISE_V_PER_US : SLEW_FALL_V_PER_US) / 1000.0;
        magnitude = error < 0.0 ? -error : error;
        sign = error < 0.0 ? -1.0 : 1.0;
        if (magnitude - slew * STEP_NS > slew * TAU_NS)
            return now + sign * slew * STEP_NS;
        return target - error * $exp(-STEP_NS / TAU_NS);
    endfunction

    // hold at VSS as soon as the switch opens
    // An unknown switch state gives NaN, so that it cannot pass for a level.
    always @(connected, VSS) begin
        if (connected === 1'b0)
            VOUT = VSS;
        else if (connected !== 1'b1)
            VOUT = $sqrt(-1.0);
    end

    // follow the target while connected and not held
    // The step waits with #0 for a code change made in the same instant, so that its hold counts. A NaN left
    // by an unknown code or switch state restarts from VSS.
    always #(STEP_NS) begin
        #0;
        if (connected === 1'b1 && $realtime >= held_until) begin
            if (VOUT != VOUT)
                VOUT = VSS;
            VOUT = next_v(VOUT, target_v(D));
        end
    end

endmodule
