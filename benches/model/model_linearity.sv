`timescale 1ns / 1ps

// Transition levels of every code, from the model and the logic, one corner's parameters a run.
// Each level is found by bisection to 1/256 LSB, with one whole conversion a step.
module model_linearity;

    parameter real CURRENT = 100e-9;
    parameter real CAPACITANCE = 25.6e-12;
    parameter real ROUT = 86e9;
    parameter real DELAY = 200e-9;
    parameter real RELEASE = 0.17e-3;
    parameter real OFFSET = 0.0;

    localparam real VSTART = 0.1;
    localparam real LSB = CURRENT / CAPACITANCE * 100e-9;
    localparam real RESOLUTION = LSB / 256.0;
    localparam int CONVERSION_LIMIT_CLOCKS = 1100;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       rst_ramp;
    logic       done;
    logic [9:0] code;
    real        vin = VSTART;
    real        vstart = VSTART;

    model_adc #(
        .CURRENT(CURRENT),
        .CAPACITANCE(CAPACITANCE),
        .ROUT(ROUT),
        .DELAY(DELAY),
        .RELEASE(RELEASE),
        .OFFSET(OFFSET)
    ) adc (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .vin(vin),
        .vstart(vstart),
        .rst_ramp(rst_ramp),
        .code(code),
        .done(done)
    );

    always #50 clk = !clk;

    // One conversion of level
    task automatic convert(input real level, output int result);
        int clocks;
        vin = level;
        @(negedge clk) start = 1'b1;
        @(negedge clk);
        @(negedge clk) start = 1'b0;
        clocks = 0;
        while (!done && clocks < CONVERSION_LIMIT_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        if (!done) begin
            $display("error: no done within %0d clocks at %.6f V", CONVERSION_LIMIT_CLOCKS, level);
            $finish;
        end
        result = code;
    endtask

    // Bisection for each code's transition
    // below always converts under code k and above at k or higher.
    initial begin : sweep
        real below;
        real above;
        real middle;
        int result;

        #1000 rst_n = 1'b1;
        #1000;
        below = VSTART - 8.0 * LSB;
        above = VSTART;
        for (int k = 1; k < 1024; k++) begin
            above = above + 2.0 * LSB;
            convert(above, result);
            while (result < k) begin
                below = above;
                above = above + 2.0 * LSB;
                convert(above, result);
            end
            while (above - below > RESOLUTION) begin
                middle = 0.5 * (below + above);
                convert(middle, result);
                if (result < k)
                    below = middle;
                else
                    above = middle;
            end
            $display("transition %0d %.9f", k, 0.5 * (below + above));
        end
        $display("lsb_v %.9e", LSB);
        $finish;
    end

endmodule
