`timescale 1ns / 1ps

// Conversion control for the single-slope ADC. A start request holds the ramp
// in reset for 32 clocks, then releases it and counts every clock until the
// synchronised comparator output rises. The stored code is that count less the
// synchroniser latency, and it saturates at 1023 when the comparator never
// trips. done holds until the next conversion begins, and the code until the
// next one is stored.

module ramp_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       comp,
    output logic       rst_ramp,
    output logic [9:0] code,
    output logic       done
);

    localparam int SETTLE_CLOCKS = 32;
    localparam int LATENCY = 2;

    localparam logic [10:0] SETTLE_END = 11'(SETTLE_CLOCKS - 1);
    localparam logic [10:0] ARMED_COUNT = 11'(LATENCY);
    localparam logic [10:0] LAST_COUNT = 11'(1023 + LATENCY);

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] RAMP = 2'd2;

    logic [1:0]  reset_sync;
    logic        reset_n;
    logic [1:0]  state;
    logic [10:0] count;
    logic        comp_meta;
    logic        comp_sync;
    logic        trip;

    // Reset synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Comparator synchroniser
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            comp_meta <= 1'b0;
            comp_sync <= 1'b0;
        end else if (rst_ramp) begin
            comp_meta <= 1'b0;
            comp_sync <= 1'b0;
        end else begin
            comp_meta <= comp;
            comp_sync <= comp_meta;
        end

    // Trip detection
    // A trip is taken only once the count has reached the latency, so the
    // subtraction never wraps and a comparator already high at release reads 0.
    assign trip = (comp_sync && count >= ARMED_COUNT) || count == LAST_COUNT;

    // Sequence and code register
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            count <= '0;
            rst_ramp <= 1'b1;
            done <= 1'b0;
            code <= '0;
        end else begin
            case (state)
                IDLE:
                    if (start) begin
                        state <= SETTLE;
                        count <= '0;
                        done <= 1'b0;
                    end

                SETTLE:
                    if (count == SETTLE_END) begin
                        state <= RAMP;
                        count <= '0;
                        rst_ramp <= 1'b0;
                    end else begin
                        count <= count + 1'b1;
                    end

                RAMP:
                    if (trip) begin
                        state <= IDLE;
                        rst_ramp <= 1'b1;
                        done <= 1'b1;
                        code <= 10'(count - ARMED_COUNT);
                    end else begin
                        count <= count + 1'b1;
                    end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
