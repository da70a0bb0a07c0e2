`timescale 1ns / 1ps

// The model's conversions at the transfer bench's inputs
module model_transfer;

    parameter real CURRENT = 100e-9;
    parameter real CAPACITANCE = 25.6e-12;
    parameter real ROUT = 86e9;
    parameter real DELAY = 200e-9;
    parameter real RELEASE = 0.17e-3;
    parameter real OFFSET = 0.0;

    // A conversion that saturates ends 1025 clocks after its release.
    localparam int TIMEOUT_CLOCKS = 1100;
    localparam int SETTLE_LIMIT_CLOCKS = 50;
    localparam int INPUTS = 11;

    // Icarus takes no unpacked array parameter, so the inputs come from a function.
    function automatic int millivolts_of(input int k);
        case (k)
            0: return 100;
            1: return 105;
            2: return 125;
            default: return 150 + 50 * (k - 3);
        endcase
    endfunction

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       rst_ramp;
    logic       done;
    logic [9:0] code;
    real        vin = 0.1;
    real        vstart = 0.1;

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

    // Clock and reset as in the conversion deck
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

    // Conversions, each started once the one before has its done
    // vin steps while the ramp is held in reset, as in the conversion deck's slots.
    initial begin : conversions
        int clocks;
        int millivolts;
        #100;
        for (int k = 0; k < INPUTS; k++) begin
            millivolts = millivolts_of(k);
            vin = millivolts / 1000.0;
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
                $display("the conversion of %0d mV has no done", millivolts);
                $finish;
            end
            $display("code_%04d = %0d", millivolts, code);
            #100;
        end
        $finish;
    end

endmodule
