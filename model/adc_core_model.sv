`timescale 1ns / 1ps

// Real-number model of adc_core: the ramp source with its capacitor and reset
// switch, and the comparator. At release the ramp leaves vstart plus the release
// level and charges C with I less the loss through Rout,
//     dv/dt = (I - (v - v_release) / Rout) / C,
// so v(t) = v_release + I Rout (1 - exp(-t / (Rout C))). comp rises td after the
// ramp crosses vin plus the offset, and follows the held ramp while in reset.
// The input is slow, so the model takes vin as it stands at release.

module adc_core_model #(
    parameter real CURRENT = 100e-9,
    parameter real CAPACITANCE = 25.6e-12,
    parameter real ROUT = 86e9,
    parameter real DELAY = 200e-9,
    parameter real RELEASE = 0.17e-3,
    parameter real OFFSET = 0.0
) (
    input  real  vin,
    input  real  vstart,
    input  logic rst_ramp,
    output logic comp
);

    localparam real TAU = ROUT * CAPACITANCE;
    localparam real SWING = CURRENT * ROUT;
    localparam real NS = 1e9;

    real    v_release;
    real    threshold;
    real    crossing;
    integer conversion = 0;

    // Time after release at which the ramp reaches level, or -1 for never
    function automatic real time_to(input real level);
        if (level <= v_release)
            return 0.0;
        if (level - v_release >= SWING)
            return -1.0;
        return -TAU * $ln(1.0 - (level - v_release) / SWING);
    endfunction

    initial comp = 1'b0;

    // Reset: the ramp is held at the release level, and comp follows it
    always @(posedge rst_ramp or vin or vstart)
        if (rst_ramp) begin
            conversion = conversion + 1;
            v_release = vstart + RELEASE;
            comp <= #(DELAY * NS) (v_release > vin + OFFSET);
        end

    // Trip of one conversion, dropped if a later reset or release has come since
    task automatic trip(input integer number, input real wait_ns);
        #(wait_ns);
        if (conversion == number && !rst_ramp)
            comp = 1'b1;
    endtask

    // Release: schedule the trip td after the crossing. The wait runs apart from this
    // block, so that a reset and a new release during it are still seen.
    always @(negedge rst_ramp) begin
        conversion = conversion + 1;
        v_release = vstart + RELEASE;
        threshold = vin + OFFSET;
        crossing = time_to(threshold);
        if (crossing >= 0.0)
            fork
                trip(conversion, (crossing + DELAY) * NS);
            join_none
    end

endmodule
