// skimpass real-number model
`timescale 1ns/1ps

module skimpass_model #(
    parameter real    TAU1_NS      = 4000.0,
    parameter real    TAU2_NS      = 4000.0,
    parameter real    C2_OVER_C1   = 0.2,
    parameter real    EDGE_NS      = 0.0,
    parameter real    BOW_V        = 0.0,
    parameter real    SHIFT_V      = 0.0,
    parameter real    BUFFER_V     = 0.0,
    parameter real    BUFFER_GAIN  = 0.0,
    parameter real    KICK_SMP_V [6]   = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0},
    parameter real    KICK_LATCH_V [6] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0},
    parameter real    PRESET_V     = 1.0,
    parameter real    OFFSET_V     = 0.0,
    parameter real    NOISE_V      = 0.0,
    parameter real    DELAY_NS     = 0.5,
    parameter integer SEED         = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [6:0] points,
    input  logic [7:0] start_code,
    input  logic [7:0] stop_code,
    input  logic [7:0] wait_periods,
    input  real        vin,
    output logic       busy,
    output logic       event_valid,
    output logic [5:0] event_point,
    output logic [7:0] event_code,
    output logic       event_above,
    output logic       event_below,
    output logic [7:0] noise_count,
    output real        vref
);

    logic pwm, ph1, ph2, smp, rst2, rst3, latch, dout;
    real  vref_smp, vref_latch;

    skimpass_ctrl ctrl (
        .clk, .rst_n, .start, .points, .start_code, .stop_code, .wait_periods, .dout,
        .pwm, .ph1, .ph2, .smp, .rst2, .rst3, .latch, .busy,
        .event_valid, .event_point, .event_code, .event_above, .event_below, .noise_count
    );

    skimpass_reference_model #(
        .TAU1_NS(TAU1_NS), .TAU2_NS(TAU2_NS), .C2_OVER_C1(C2_OVER_C1), .EDGE_NS(EDGE_NS),
        .BOW_V(BOW_V), .SHIFT_V(SHIFT_V), .BUFFER_V(BUFFER_V), .BUFFER_GAIN(BUFFER_GAIN),
        .KICK_SMP_V(KICK_SMP_V), .KICK_LATCH_V(KICK_LATCH_V), .PRESET_V(PRESET_V)
    ) reference (
        .clk, .pwm, .vref, .vref_smp, .vref_latch
    );

    skimpass_comparator_model #(
        .OFFSET_V(OFFSET_V), .NOISE_V(NOISE_V), .DELAY_NS(DELAY_NS), .SEED(SEED)
    ) comparator (
        .smp, .latch, .vin, .vref_smp, .vref_latch, .dout
    );

endmodule
