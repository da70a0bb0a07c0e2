`timescale 1ns / 1ps

// The model's conversions of 0.100, 0.125, 0.150 and 0.175 V, timed as the conversion deck
module model_conversion;

    parameter real CURRENT = 100e-9;
    parameter real CAPACITANCE = 25.6e-12;
    parameter real ROUT = 86e9;
    parameter real DELAY = 200e-9;
    parameter real RELEASE = 0.17e-3;
    parameter real OFFSET = 0.0;

    localparam real SLOT_NS = 30000.0;
    localparam int TIMEOUT_CLOCKS = 260;
    localparam int SETTLE_LIMIT_CLOCKS = 50;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       rst_ramp;
    logic       done;
    logic [9:0] code;
    real        vin = 0.1;
    real        vstart = 0.1;

    real inputs[4] = '{0.100, 0.125, 0.150, 0.175};
    string names[4] = '{"code_0100", "code_0125", "code_0150", "code_0175"};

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

    // Clock and reset as in the deck
    // The deck's clock crosses half its swing at 20.5 ns and the logic reset rises at 250 ns.
    initial begin
        #20.5;
        forever begin
            clk = 1'b1;
            #50;
            clk = 1'b0;
            #50;
        end
    end

    initial #250.5 rst_n = 1'b1;

    // Conversion slots
    // Each slot is 30 us: vin steps at 0.1 us, start rises at 0.45 us for two clocks, and done
    // must come within 26 us of the release.
    initial begin : slots
        int clocks;
        for (int k = 0; k < 4; k++) begin
            #(k * SLOT_NS + 100.0 - $realtime);
            vin = inputs[k];
            #350;
            start = 1'b1;
            #200;
            start = 1'b0;

            clocks = 0;
            while (rst_ramp && clocks < SETTLE_LIMIT_CLOCKS) begin
                @(posedge clk);
                clocks++;
            end
            clocks = 0;
            while (!done && clocks < TIMEOUT_CLOCKS) begin
                @(posedge clk);
                #1;
                clocks++;
            end
            if (!done) begin
                $display("conversion %0d has no done within 26 us of its release", k + 1);
                $finish;
            end
            $display("%s = %0d", names[k], code);
        end
        $finish;
    end

endmodule
