`timescale 1ns / 1ps

// The model of the analog core driven by ramp_ctrl, for the model's own benches
module model_adc #(
    parameter real CURRENT = 100e-9,
    parameter real CAPACITANCE = 25.6e-12,
    parameter real ROUT = 86e9,
    parameter real DELAY = 200e-9,
    parameter real RELEASE = 0.17e-3,
    parameter real OFFSET = 0.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  real        vin,
    input  real        vstart,
    output logic       rst_ramp,
    output logic [9:0] code,
    output logic       done
);

    logic comp;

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
        .comp(comp)
    );

    ramp_ctrl control (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .comp(comp),
        .rst_ramp(rst_ramp),
        .code(code),
        .done(done)
    );

endmodule
