`timescale 1ns / 1ps

// Self-checking bench of ramp_ctrl around the real-number model

// A comp that rises in counting clock n, between clock edges n - 1 and n after the release
// edge, is first sampled at edge n and reads code n - 1. The bench works out the model's codes
// from the model's equations again, and accepts either neighbour only for a comp edge within
// 1 ns of a clock edge. It uses ramp_ctrl's ports alone, so it runs on the gate netlist too.

module logic_bench;

    localparam real CLOCK_NS = 100.0;

    // The model at the typical corner (tt column of the block runs)
    localparam real CURRENT = 100e-9;
    localparam real CAPACITANCE = 25.6e-12;
    localparam real ROUT = 86e9;
    localparam real DELAY = 200e-9;
    localparam real RELEASE = 0.17e-3;
    localparam real OFFSET = 0.0;
    localparam real VSTART = 0.1;

    localparam int SETTLE_CLOCKS = 32;      // rst_ramp high for at least this before a release
    localparam int START_LIMIT = 40;        // clocks from start to the release of the ramp
    localparam int COUNT_LIMIT = 1040;      // clocks from the release to done (1026 at most)
    localparam int WATCHDOG_CLOCKS = 30000; // the whole bench runs about 12,000 clocks

    // comp modes of a conversion
    localparam int MODEL = 0;               // the model drives comp
    localparam int NEVER = -1;              // the bench holds comp low: no trip
    localparam int HIGH = -2;               // the bench holds comp high through reset and release
                                            // n > 0: the bench raises comp in counting clock n

    logic       clk = 1'b0;
    logic       rst_n;                      // unknown at time 0, as at power-up
    logic       start = 1'b0;
    real        vin = 0.3;
    real        vstart = VSTART;
    logic       comp_model;
    logic       comp_forced = 1'b0;
    logic       use_model = 1'b1;
    wire        comp = use_model ? comp_model : comp_forced;   // the bench's own mux
    wire        rst_ramp;
    wire [9:0]  code;
    wire        done;

    ramp_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .comp(comp),
        .rst_ramp(rst_ramp),
        .code(code),
        .done(done)
    );

    adc_core_model #(
        .CURRENT(CURRENT),
        .CAPACITANCE(CAPACITANCE),
        .ROUT(ROUT),
        .DELAY(DELAY),
        .RELEASE(RELEASE),
        .OFFSET(OFFSET)
    ) core (
        .vin(vin),
        .vstart(vstart),
        .rst_ramp(rst_ramp),
        .comp(comp_model)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    int      failures = 0;
    int      cycle = 0;                     // rising clock edges so far
    realtime edge_time = 0;                 // time of the latest rising edge
    realtime release_time = -1;             // time at which rst_ramp last fell
    realtime release_edge = -1;             // the rising edge that released it
    realtime comp_rise = -1;                // the model's first comp edge since that release

    task automatic fail(input string what, input string expected, input string came);
        failures = failures + 1;
        $display("FAIL %s: expected %s, came %s", what, expected, came);
    endtask

    task automatic finish_bench;
        $display("failures = %0d", failures);
        $finish;
    endtask

    always @(posedge clk) begin
        cycle = cycle + 1;
        edge_time = $realtime;
        if (cycle > WATCHDOG_CLOCKS) begin
            fail("watchdog", $sformatf("the bench to end within %0d clocks", WATCHDOG_CLOCKS),
                 "no end");
            finish_bench;
        end
    end

    always @(negedge rst_ramp) begin
        release_time = $realtime;
        release_edge = edge_time;
        comp_rise = -1;
    end

    always @(posedge comp_model)
        if (rst_ramp === 1'b0 && comp_rise < 0)
            comp_rise = $realtime;

    // ---------------------------------------------------------------------------------------
    // The model's equations

    function automatic bit high_at_release(input real v_in);
        return vstart + RELEASE > v_in + OFFSET;
    endfunction

    // Time from the release to the model's comp edge in ns, or -1 when the ramp never gets there
    function automatic real comp_delay_ns(input real v_in);
        real rise;
        rise = v_in + OFFSET - (vstart + RELEASE);
        if (rise <= 0.0)
            return DELAY * 1e9;
        if (rise >= CURRENT * ROUT)
            return -1.0;
        return (-ROUT * CAPACITANCE * $ln(1.0 - rise / (CURRENT * ROUT)) + DELAY) * 1e9;
    endfunction

    // ---------------------------------------------------------------------------------------
    // Stepping and checks

    task automatic step;
        @(negedge clk);
    endtask

    bit timed_out = 0;                      // the latest conversion timed out

    // Reset ramp_ctrl after a timeout, so that the cases after it still run
    task automatic recover;
        timed_out = 1;
        start = 1'b0;
        comp_forced = 1'b0;
        rst_n = 1'b0;
        repeat (3) step;
        rst_n = 1'b1;
        repeat (3) step;
        $display("note: ramp_ctrl reset to go on after the timeout");
    endtask

    task automatic check_code(input string what, input int got, input int low, input int high);
        if (got < 0)
            return;                         // timed out, already counted
        if (got >= low && got <= high)
            $display("pass %s: code %0d", what, got);
        else if (low == high)
            fail(what, $sformatf("code %0d", low), $sformatf("code %0d", got));
        else
            fail(what, $sformatf("code %0d or %0d", low, high), $sformatf("code %0d", got));
    endtask

    // The reset values of the outputs: rst_ramp 1, code 0, done 0
    task automatic check_reset_values(input string what);
        if (rst_ramp !== 1'b1)
            fail(what, "rst_ramp 1", $sformatf("rst_ramp %b", rst_ramp));
        if (code !== 10'd0)
            fail(what, "code 0", $sformatf("code %0d (%b)", code, code));
        if (done !== 1'b0)
            fail(what, "done 0", $sformatf("done %b", done));
    endtask

    // After a single conversion, with start low: done holds, code holds, the ramp stays in reset.
    // Skipped after a timeout, which has already failed and reset ramp_ctrl.
    task automatic check_idle(input string what, input int clocks);
        logic [9:0] stored;
        bit         done_bad = 0, code_bad = 0, ramp_bad = 0;
        if (timed_out)
            return;
        stored = code;
        repeat (clocks) begin
            step;
            if (done !== 1'b1 && !done_bad) begin
                done_bad = 1;
                fail({what, ", idle after done"}, "done held 1", $sformatf("done %b", done));
            end
            if (code !== stored && !code_bad) begin
                code_bad = 1;
                fail({what, ", idle after done"}, $sformatf("code held at %0d", stored),
                     $sformatf("code %0d", code));
            end
            if (rst_ramp !== 1'b1 && !ramp_bad) begin
                ramp_bad = 1;
                fail({what, ", idle after done"}, "rst_ramp held 1",
                     $sformatf("rst_ramp %b", rst_ramp));
            end
        end
    endtask

    // One conversion, entered and left at a falling clock edge. If start is low, the bench
    // raises it; with hold_start it stays high (back to back), else it falls again before the
    // second rising edge, so that one edge sees it. mode says what drives comp (MODEL, NEVER,
    // HIGH, or n > 0 for a rise in counting clock n). The code read with done is returned, or -1
    // after a timeout. Checked on the way: done falls once the conversion begins, code holds
    // its old value until done, rst_ramp stays high for at least SETTLE_CLOCKS before the
    // release and low while counting, and rises with done.
    task automatic conversion(input string what, input int mode, input bit hold_start,
                              output int got);
        logic [9:0] code_before;
        int         clocks;
        int         settle;
        bit         code_bad = 0, done_bad = 0, ramp_bad = 0;

        got = -1;
        timed_out = 0;
        code_before = code;
        use_model = (mode == MODEL);
        comp_forced = (mode == HIGH);
        if (start !== 1'b1)
            start = 1'b1;

        // Settling: wait for the release of the ramp
        clocks = 0;
        settle = 0;
        forever begin
            step;
            clocks++;
            if (!hold_start)
                start = 1'b0;
            if (done !== 1'b0 && !done_bad) begin
                done_bad = 1;
                fail(what, "done 0 once the conversion begins", $sformatf("done %b", done));
            end
            if (code !== code_before && !code_bad) begin
                code_bad = 1;
                fail(what, $sformatf("code held at %0d until done", code_before),
                     $sformatf("code %0d before done", code));
            end
            if (rst_ramp === 1'b0)
                break;
            if (rst_ramp === 1'b1)
                settle++;
            if (clocks >= START_LIMIT) begin
                fail(what, $sformatf("the ramp released within %0d clocks of start", START_LIMIT),
                     "no release");
                recover;
                return;
            end
        end
        if (settle < SETTLE_CLOCKS)
            fail(what, $sformatf("rst_ramp high for at least %0d clocks before the release",
                                 SETTLE_CLOCKS), $sformatf("%0d clocks", settle));

        // Counting: this falling edge lies in counting clock 1
        clocks = 1;
        forever begin
            if (mode > 0 && clocks == mode)
                comp_forced = 1'b1;
            step;
            clocks++;
            if (done === 1'b1)
                break;
            if (done !== 1'b0 && !done_bad) begin
                done_bad = 1;
                fail(what, "done 0 while counting", $sformatf("done %b", done));
            end
            if (code !== code_before && !code_bad) begin
                code_bad = 1;
                fail(what, $sformatf("code held at %0d until done", code_before),
                     $sformatf("code %0d before done", code));
            end
            if (rst_ramp !== 1'b0 && !ramp_bad) begin
                ramp_bad = 1;
                fail(what, "rst_ramp 0 while counting", $sformatf("rst_ramp %b", rst_ramp));
            end
            if (clocks > COUNT_LIMIT) begin
                fail(what, $sformatf("done within %0d clocks of the release", COUNT_LIMIT),
                     "no done");
                recover;
                return;
            end
        end
        if (rst_ramp !== 1'b1)
            fail(what, "rst_ramp 1 with done", $sformatf("rst_ramp %b", rst_ramp));
        if ($isunknown(code))
            fail(what, "a known code with done", $sformatf("code %b", code));
        else
            got = code;
        comp_forced = 1'b0;
    endtask

    // A conversion of vin by the model, checked against the model's equations
    task automatic model_conversion(input string what, input real v_in, input bit hold_start);
        int  got;
        real delay_ns;
        real edges;
        int  low, high, nearest;
        string name;

        name = $sformatf("model %svin %.3f V", what, v_in);
        vin = v_in;
        conversion(name, MODEL, hold_start, got);
        if (got < 0)
            return;

        delay_ns = comp_delay_ns(v_in);
        edges = (release_time - release_edge + delay_ns) / CLOCK_NS;
        if (high_at_release(v_in)) begin
            low = 0;
            high = 0;
        end else if (delay_ns < 0.0) begin
            low = 1023;
            high = 1023;
        end else begin
            // comp edge within 1 ns of a clock edge: either side of it
            nearest = $rtoi(edges + 0.5);
            if (edges - nearest < 0.01 && nearest - edges < 0.01) begin
                $display("note: %s: the model's comp edge lies within 1 ns of a clock edge", name);
                low = nearest > 0 ? nearest - 1 : 0;
                high = nearest;
            end else begin
                low = $rtoi(edges);
                high = low;
            end
            if (low > 1023) low = 1023;
            if (high > 1023) high = 1023;

            // The model's comp edge where this bench's equations put it, when it came before done
            if (release_time + delay_ns < edge_time - 1.0) begin
                if (comp_rise < 0)
                    fail(name, $sformatf("the model's comp edge %.3f ns after the release", delay_ns),
                         "none");
                else if ((comp_rise - release_time - delay_ns) > 0.01 ||
                         (comp_rise - release_time - delay_ns) < -0.01)
                    fail(name, $sformatf("the model's comp edge %.3f ns after the release", delay_ns),
                         $sformatf("%.3f ns", comp_rise - release_time));
            end
        end
        check_code(name, got, low, high);
    endtask

    // A conversion with comp driven by the bench
    task automatic forced_conversion(input string what, input int mode, input int expected,
                                     input bit hold_start);
        int got;
        string name;
        name = {"forced comp ", what};
        conversion(name, mode, hold_start, got);
        check_code(name, got, expected, expected);
    endtask

    // rst_n asserted in the middle of a conversion: start rises and stays high, and rst_n falls
    // mid-cycle once the count has reached counts, with comp still low. The outputs must take
    // their reset values at once, before any clock edge, and keep them while rst_n is held low
    // for 4 clocks. It returns at the falling edge at which rst_n is released, with start still
    // high, so the next conversion begins by itself.
    task automatic reset_in_conversion(input string what, input int mode, input int counts);
        int clocks;
        bit bad;
        clocks = 0;
        bad = 0;
        use_model = (mode == MODEL);
        comp_forced = 1'b0;
        start = 1'b1;
        while (rst_ramp !== 1'b0 && clocks < START_LIMIT) begin
            step;
            clocks++;
        end
        if (rst_ramp !== 1'b0)
            fail(what, "a release of the ramp before the reset", "none");
        repeat (counts) step;
        if (done !== 1'b0 || rst_ramp !== 1'b0 || comp !== 1'b0)
            fail(what, $sformatf("a conversion still counting after count %0d, comp low", counts),
                 $sformatf("done %b rst_ramp %b comp %b", done, rst_ramp, comp));
        #(CLOCK_NS / 5) rst_n = 1'b0;
        #5 check_reset_values({what, ", 5 ns after rst_n fell"});
        repeat (4) begin
            step;
            if (!bad && (rst_ramp !== 1'b1 || code !== 10'd0 || done !== 1'b0)) begin
                bad = 1;
                check_reset_values({what, ", held in reset"});
            end
        end
        rst_n = 1'b1;
    endtask

    // ---------------------------------------------------------------------------------------
    // The cases

    initial begin : cases

        // Power-up: rst_n falls before the first clock edge and is held for 5 clocks
        #1 rst_n = 1'b0;
        repeat (5) step;
        check_reset_values("power-up, in reset");
        rst_n = 1'b1;
        repeat (4) step;
        check_reset_values("power-up, idle after the release of rst_n");

        // Normal conversions, comp from the model (typical parameters). 0.100 V lies below the
        // release level, so comp is high through reset and release (R2 through the model), and
        // the comp edge of 0.500 V comes 1025.6 clocks after the release, past code 1023, so
        // it reads 1023 (R5 through the model).
        model_conversion("", 0.100, 1'b0);
        check_idle("model vin 0.100 V", 3);
        model_conversion("", 0.125, 1'b0);
        check_idle("model vin 0.125 V", 3);
        model_conversion("", 0.175, 1'b0);
        model_conversion("", 0.250, 1'b0);
        model_conversion("", 0.375, 1'b0);
        model_conversion("", 0.450, 1'b0);
        model_conversion("", 0.500, 1'b0);
        check_idle("model vin 0.500 V", 3);

        // R2, comp forced by the bench: high through reset and release, then a rise in each of
        // the first three counting clocks
        forced_conversion("high through reset and release", HIGH, 0, 1'b0);
        check_idle("forced comp high through reset and release", 3);
        forced_conversion("rising in counting clock 1", 1, 0, 1'b0);
        forced_conversion("rising in counting clock 2", 2, 1, 1'b0);
        forced_conversion("rising in counting clock 3", 3, 2, 1'b0);

        // R5, comp forced by the bench: a trip after counts 1021, 1022 and 1023, one after the
        // count window, and none
        forced_conversion("rising after count 1021", 1022, 1021, 1'b0);
        forced_conversion("rising after count 1022", 1023, 1022, 1'b0);
        forced_conversion("rising after count 1023", 1024, 1023, 1'b0);
        forced_conversion("rising after count 1024", 1025, 1023, 1'b0);
        forced_conversion("never rising", NEVER, 1023, 1'b0);
        check_idle("forced comp never rising", 3);

        // Back to back, comp from the model: start stays high, vin changes while the ramp is
        // in reset after each done, and each conversion begins on the clock after done
        model_conversion("back to back 1 of 3, ", 0.150, 1'b1);
        model_conversion("back to back 2 of 3, ", 0.300, 1'b1);
        model_conversion("back to back 3 of 3, ", 0.450, 1'b1);
        start = 1'b0;
        check_idle("model back to back, after start fell", 3);

        // rst_n in the middle of a conversion, twice; each time the code held from the conversion
        // before is not 0, so that its clearing shows, and start stays high through the reset.
        // First with comp forced by the bench: reset at count 300 with comp low, then a rise in
        // counting clock 100 of the conversion that follows the release of rst_n.
        reset_in_conversion("forced comp reset mid-conversion", NEVER, 300);
        forced_conversion("first conversion after the reset, rising in counting clock 100", 100,
                          99, 1'b1);
        start = 1'b0;
        check_idle("forced comp first conversion after the reset", 3);

        // Then with comp from the model: vin 0.300 V, whose comp edge would come 513.6 clocks
        // after the release, reset at count 100, and 0.200 V for the conversion after it
        vin = 0.300;
        reset_in_conversion("model reset mid-conversion, vin 0.300 V", MODEL, 100);
        model_conversion("first conversion after the reset, ", 0.200, 1'b1);
        start = 1'b0;
        check_idle("model vin 0.200 V after the reset", 3);

        finish_bench;
    end

endmodule
