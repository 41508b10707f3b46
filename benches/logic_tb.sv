`timescale 1ns/1ps

// pulvid sequencer checks around the model

module pulvid_logic_tb;

    localparam real CLOCK_NS = 250.0;
    localparam real AVDD_V = 3.3;
    localparam real DVDD_V = 1.2;
    localparam real VREFH_V = 1.3;
    localparam real VREFL_V = 0.3;
    localparam real LSB_V = (VREFH_V - VREFL_V) / 256.0;
    localparam real SLEW_V_PER_US = 4.0;
    localparam real TAU_NS = 60.0;
    localparam real STEP_NS = 5.0;
    localparam real HOLD_NS = 250.0;
    localparam real BGOOD_DELAY_US = 1.5;
    localparam real AVDD_MIN_V = 2.9;
    localparam real DVDD_MIN_V = 0.6;
    localparam int  SYNC_CYCLES = 2;
    localparam int  COUNT_CYCLES = 8;
    localparam int  READY_CYCLES = 4;
    localparam real LIMIT_NS = 300000.0;

    localparam real BGOOD_DELAY_NS = BGOOD_DELAY_US * 1000.0;
    localparam real WAKE_NS = BGOOD_DELAY_NS + (SYNC_CYCLES + COUNT_CYCLES + READY_CYCLES + 2) * CLOCK_NS;

    // Settling allowance for a code change made while READY is high: the hold, a full-scale slew down to
    // the knee, where the slew rate equals error / TAU_NS, then exponential settling to 0.5 LSB, plus three
    // model steps for the wait to the first step and the rounding of both phases to whole steps.
    localparam real SLEW_V_PER_NS = SLEW_V_PER_US / 1000.0;
    localparam real KNEE_V = SLEW_V_PER_NS * TAU_NS;
    localparam real FULL_SCALE_NS = HOLD_NS + (255.0 * LSB_V - KNEE_V) / SLEW_V_PER_NS
                                    + TAU_NS * $ln(KNEE_V / (0.5 * LSB_V));
    localparam real SETTLE_NS = FULL_SCALE_NS + 3.0 * STEP_NS;

    real        avdd;
    real        dvdd;
    real        vss;
    real        vrefh;
    real        vrefl;
    logic [7:0] code;
    logic       pd;
    logic       clk;
    logic       clock_running;
    real        vout;
    logic       ready;

    // an ideal transfer, so that VOUT is judged against the code alone
    pulvid #(
        .OFFSET_V          (0.0),
        .BUFFER_GAIN       (1.0),
        .STRING_GAIN       (1.0),
        .SLEW_RISE_V_PER_US(SLEW_V_PER_US),
        .SLEW_FALL_V_PER_US(SLEW_V_PER_US),
        .TAU_NS            (TAU_NS),
        .BGOOD_DELAY_US    (BGOOD_DELAY_US),
        .AVDD_MIN_V        (AVDD_MIN_V),
        .DVDD_MIN_V        (DVDD_MIN_V),
        .STEP_NS           (STEP_NS),
        .HOLD_NS           (HOLD_NS)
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

    wire bgood = dut.bgood;
    wire swen = dut.swen;

    int failures = 0;

    // 4 MHz clock, held at its level while stopped
    always #(CLOCK_NS / 2.0) if (clock_running) clk = !clk;

    // edge and event records
    int      edges = 0;
    realtime edge_time;
    int      bgood_rises;
    int      swen_rises;
    int      ready_rises;
    int      bgood_edge;
    int      swen_edge;
    int      ready_edge;
    realtime bgood_time;
    bit      swen_on_edge;
    bit      ready_on_edge;
    real     ready_error_lsb;
    int      ready_code;

    always @(posedge clk) begin
        edges++;
        edge_time = $realtime;
    end

    always @(posedge bgood) begin
        bgood_rises++;
        bgood_edge = edges;
        bgood_time = $realtime;
    end

    always @(posedge swen) begin
        swen_rises++;
        swen_edge = edges;
        swen_on_edge = $realtime == edge_time;
    end

    always @(posedge ready) begin
        ready_rises++;
        ready_edge = edges;
        ready_on_edge = $realtime == edge_time;
        ready_error_lsb = error_lsb();
        ready_code = code;
    end

    task automatic clear_records();
        bgood_rises = 0;
        swen_rises = 0;
        ready_rises = 0;
        bgood_edge = -1;
        swen_edge = -1;
        ready_edge = -1;
        bgood_time = -1.0;
        ready_error_lsb = $sqrt(-1.0);
    endtask

    function automatic real error_lsb();
        return (vout - (VREFL_V + code * LSB_V)) / LSB_V;
    endfunction

    task automatic check(input bit passed, input string what);
        if (passed) begin
            $display("pass  %s", what);
        end else begin
            failures++;
            $display("FAIL  %s", what);
        end
    endtask

    // READY against VOUT, sampled a quarter nanosecond off the bench's event times
    realtime code_changed_at = -1.0e9;
    int      ready_samples = 0;
    int      ready_episodes = 0;
    bit      ready_off = 0;

    always @(code)
        if (ready === 1'b1)
            code_changed_at = $realtime;

    task automatic sample_ready();
        real error;
        bit  off;

        off = 0;
        if (ready === 1'b1) begin
            ready_samples++;
            error = error_lsb();
            off = !(error >= -0.5 && error <= 0.5) && $realtime - code_changed_at > SETTLE_NS;
        end else if (ready !== 1'b0) begin
            off = 1;
        end
        if (off && !ready_off) begin
            ready_episodes++;
            $display("FAIL  READY %b at %.3f us with VOUT %.6f V at code %0d", ready, $realtime / 1000.0, vout, code);
        end
        ready_off = off;
    endtask

    initial begin
        #0.25;
        forever begin
            sample_ready();
            #1.0;
        end
    end

    // stop a bench that hangs
    initial begin
        #(LIMIT_NS);
        $fatal(1, "pulvid_logic_tb: still running at %.0f us", LIMIT_NS / 1000.0);
    end

    task automatic check_held(input string when);
        check(bgood === 1'b0 && swen === 1'b0 && ready === 1'b0 && vout == vss,
              $sformatf("%s: BGOOD %b, SWEN %b, READY %b, VOUT %.6f V", when, bgood, swen, ready, vout));
    endtask

    task automatic power_down();
        pd = 1'b1;
        #1000.0;
    endtask

    task automatic release_at(input real phase_ns, output realtime start);
        @(posedge clk);
        #(phase_ns);
        clear_records();
        pd = 1'b0;
        start = $realtime;
    endtask

    task automatic await_swen();
        fork
            @(posedge swen);
            #(WAKE_NS);
        join_any
        disable fork;
    endtask

    task automatic check_wake(input string label, input realtime start, input int bgood_starts);
        real delay_ns;

        delay_ns = bgood_time - start;
        check(bgood_rises == bgood_starts && delay_ns > BGOOD_DELAY_NS - 0.001 && delay_ns < BGOOD_DELAY_NS + 0.001,
              $sformatf("%s: BGOOD rose %.3f ns after the start, rise %0d of %0d", label, delay_ns,
                        bgood_rises, bgood_starts));
        check(swen_rises == 1 && swen_on_edge && swen_edge - bgood_edge == SYNC_CYCLES + COUNT_CYCLES,
              $sformatf("%s: SWEN rose %0d time(s), %0d CLK edges after BGOOD", label, swen_rises,
                        swen_edge - bgood_edge));
        check(ready_rises == 1 && ready_on_edge && ready_edge - swen_edge == READY_CYCLES,
              $sformatf("%s: READY rose %0d time(s), %0d CLK edges after SWEN", label, ready_rises,
                        ready_edge - swen_edge));
        check(ready_error_lsb >= -0.5 && ready_error_lsb <= 0.5,
              $sformatf("%s: VOUT %.3f LSB from code %0d when READY rose", label, ready_error_lsb, ready_code));
    endtask

    task automatic step_code(input logic [7:0] next, input bit full_scale);
        logic [7:0] previous;
        realtime    changed;
        real        settle_ns;
        real        error;
        real        held;
        real        moved;

        previous = code;
        held = vout;
        code = next;
        changed = $realtime;
        moved = 0.0;
        error = error_lsb();
        while (!(error >= -0.5 && error <= 0.5) && $realtime - changed < 2.0 * SETTLE_NS) begin
            #1.0;
            if ($realtime - changed < HOLD_NS - STEP_NS && (vout - held > moved || held - vout > moved))
                moved = vout > held ? vout - held : held - vout;
            error = error_lsb();
        end
        settle_ns = $realtime - changed;
        check(moved == 0.0,
              $sformatf("code %0d to %0d with READY high: VOUT moved %.3f mV during the hold", previous, next,
                        moved * 1000.0));
        if (full_scale)
            check(settle_ns >= FULL_SCALE_NS - 3.0 * STEP_NS && settle_ns <= SETTLE_NS,
                  $sformatf("code %0d to %0d with READY high: within 0.5 LSB after %.0f ns, %.0f ns from the hold, slew and tau",
                            previous, next, settle_ns, FULL_SCALE_NS));
        else
            check(settle_ns <= SETTLE_NS,
                  $sformatf("code %0d to %0d with READY high: within 0.5 LSB after %.0f ns, allowance %.0f ns",
                            previous, next, settle_ns, SETTLE_NS));
        // A step that never settles runs past 1 us with the hold in its allowance, and a negative delay must not follow.
        if (settle_ns < 1000.0)
            #(1000.0 - settle_ns);
    endtask

    realtime start;
    int      stopped_edges;
    real     phases [5] = '{1.0, 62.5, 125.0, 187.5, 249.0};
    int      phase_codes [5] = '{200, 0, 255, 128, 17};

    initial begin
        // Inputs are driven at time 0 rather than by declaration, because the sequencer's reset sees no edge otherwise.
        avdd = AVDD_V;
        dvdd = DVDD_V;
        vss = 0.0;
        vrefh = VREFH_V;
        vrefl = VREFL_V;
        code = 8'd0;
        pd = 1'b1;
        clk = 1'b0;
        clock_running = 1'b1;
        clear_records();
        $display("settling allowance after a code change with READY high: %.1f ns", SETTLE_NS);

        // reset state
        #1.0;
        check_held("PD high, 1 ns after start");
        #999.0;
        check_held("PD high, 1 us after start");

        // wake-up at several CLK phases
        foreach (phases[index]) begin
            power_down();
            code = phase_codes[index];
            release_at(phases[index], start);
            #(WAKE_NS);
            check_wake($sformatf("PD released %.1f ns after a CLK edge", phases[index]), start, 1);
        end

        // codes changing during the wake-up
        power_down();
        code = 8'd0;
        release_at(40.0, start);
        #700.0 code = 8'd255;
        #(BGOOD_DELAY_NS - 700.0 + 0.5) code = 8'd100;
        @(posedge clk) code = 8'd7;
        repeat (6) @(posedge clk);
        #10.0 code = 8'd250;
        await_swen();
        code = 8'd190;
        #100.0 code = 8'd64;
        #(WAKE_NS);
        check_wake("codes changing during the wake-up", start, 1);

        // code steps with READY high
        step_code(8'd0, 0);
        step_code(8'd255, 1);
        step_code(8'd0, 1);
        step_code(8'd128, 0);
        step_code(8'd127, 0);
        step_code(8'd200, 0);

        // AVDD dip while active
        #37.0;
        clear_records();
        avdd = 1.2;
        #0.001;
        check_held("AVDD at 1.2 V, 1 ps after its fall");
        #2500.0;
        check_held("AVDD at 1.2 V, 2.5 us after its fall");
        #2500.0;
        avdd = AVDD_V;
        start = $realtime;
        #(WAKE_NS);
        check_wake("AVDD restored after 5 us at 1.2 V", start, 1);

        // AVDD just below its minimum
        #53.0;
        clear_records();
        avdd = AVDD_MIN_V - 0.01;
        #0.001;
        check_held($sformatf("AVDD at %.2f V, 1 ps after its fall", AVDD_MIN_V - 0.01));
        #1000.0;
        avdd = AVDD_V;
        start = $realtime;
        #(WAKE_NS);
        check_wake($sformatf("AVDD restored after 1 us at %.2f V", AVDD_MIN_V - 0.01), start, 1);

        // DVDD dip while active
        #71.0;
        clear_records();
        dvdd = 0.4;
        #0.001;
        check_held("DVDD at 0.4 V, 1 ps after its fall");
        #3000.0;
        check_held("DVDD at 0.4 V, 3 us after its fall");
        dvdd = DVDD_V;
        start = $realtime;
        #(WAKE_NS);
        check_wake("DVDD restored after 3 us at 0.4 V", start, 1);

        // PD pulse in the count
        power_down();
        code = 8'd200;
        release_at(100.0, start);
        #(BGOOD_DELAY_NS);
        repeat (SYNC_CYCLES + 4) @(posedge clk);
        #60.0 pd = 1'b1;
        #0.001;
        check_held("300 ns PD pulse in the count, 1 ps after it began");
        #300.0 pd = 1'b0;
        start = $realtime;
        #(WAKE_NS);
        check_wake("300 ns PD pulse in the count", start, 2);

        // CLK stopped low in the count and high between SWEN and READY
        power_down();
        code = 8'd128;
        release_at(150.0, start);
        #(BGOOD_DELAY_NS);
        repeat (SYNC_CYCLES + 5) @(posedge clk);
        @(negedge clk) clock_running = 1'b0;
        #3000.0;
        check(clk === 1'b0 && swen === 1'b0 && swen_rises == 0,
              $sformatf("CLK stopped low for 3 us in the count: CLK %b, SWEN %b", clk, swen));
        clock_running = 1'b1;
        await_swen();
        @(posedge clk);
        #10.0 clock_running = 1'b0;
        #2000.0;
        check(clk === 1'b1 && ready === 1'b0 && ready_rises == 0,
              $sformatf("CLK stopped high for 2 us between SWEN and READY: CLK %b, READY %b", clk, ready));
        clock_running = 1'b1;
        #(WAKE_NS);
        check_wake("CLK stopped twice", start, 1);

        // CLK stopped while READY is high, a BGOOD dip, CLK restarted when READY falls
        // READY low with PD low is the macro's clock request, so the bench answers it as a chip would.
        power_down();
        code = 8'd200;
        release_at(30.0, start);
        #(WAKE_NS);
        check_wake("wake-up before CLK stops", start, 1);
        @(negedge clk) clock_running = 1'b0;
        #5000.0;
        check(clk === 1'b0 && swen === 1'b1 && ready === 1'b1 && error_lsb() >= -0.5 && error_lsb() <= 0.5,
              $sformatf("CLK stopped for 5 us with READY high: SWEN %b, READY %b, VOUT %.3f LSB from code %0d",
                        swen, ready, error_lsb(), code));
        fork
            begin
                @(negedge ready);
                clock_running = 1'b1;
            end
        join_none
        clear_records();
        stopped_edges = edges;
        avdd = 1.2;
        #0.001;
        check_held("BGOOD dip with CLK stopped, 1 ps after AVDD fell");
        #2000.0;
        check(clock_running && edges - stopped_edges == 8,
              $sformatf("CLK restarted when READY fell: %0d CLK edges in the 2 us dip", edges - stopped_edges));
        avdd = AVDD_V;
        start = $realtime;
        #(WAKE_NS);
        check_wake("AVDD restored after a BGOOD dip with CLK stopped", start, 1);

        // READY against VOUT over the whole run
        failures += ready_episodes;
        if (ready_samples == 0)
            failures++;
        $display("%s  READY against VOUT: %0d samples with READY high, %0d episode(s) off by more than 0.5 LSB",
                 ready_samples > 0 && ready_episodes == 0 ? "pass" : "FAIL", ready_samples, ready_episodes);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
