// skimpass reference model
`timescale 1ns/1ps

module skimpass_reference_model #(
    parameter real TICK_NS        = 2.5,
    parameter real VREFH          = 1.0,
    parameter real VREFL          = 0.2,
    parameter real TAU1_NS        = 4000.0,
    parameter real TAU2_NS        = 4000.0,
    parameter real C2_OVER_C1     = 0.2,
    parameter real EDGE_NS        = 0.0,
    parameter real BOW_V          = 0.0,
    parameter real SHIFT_V        = 0.0,
    parameter real BUFFER_V       = 0.0,
    parameter real BUFFER_GAIN    = 0.0,
    parameter real KICK_SMP_V [6] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0},
    parameter real KICK_LATCH_V [6] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0},
    parameter real PRESET_V       = 1.0
) (
    input  logic clk,
    input  logic pwm,
    output real  vref,
    output real  vref_smp,
    output real  vref_latch
);

    // codes at which the kick residual was measured
    localparam real KICK_CODES [6] = '{0.0, 8.0, 16.0, 128.0, 240.0, 255.0};

    real v1 = PRESET_V;
    real v2 = PRESET_V;
    real u;
    real duty;
    logic pwm_before = 1'b0;

    // inverter output over one tick: a pulse that ends at this tick lasts EDGE_NS longer
    function automatic real inverter(input logic low_side, input logic pulse_end);
        real level;
        level = low_side ? VREFL : VREFH;
        if (pulse_end) level = level + (VREFH - VREFL) * EDGE_NS / TICK_NS;
        return level;
    endfunction

    // kick residual at a level, linear between the measured codes
    function automatic real kick(input real level, input real measured [6]);
        real code;
        code = (level - VREFL) / (VREFH - VREFL) * 256.0;
        if (code <= KICK_CODES[0]) return measured[0];
        for (int index = 1; index < 6; index++)
            if (code <= KICK_CODES[index])
                return measured[index - 1] + (measured[index] - measured[index - 1])
                       * (code - KICK_CODES[index - 1]) / (KICK_CODES[index] - KICK_CODES[index - 1]);
        return measured[5];
    endfunction

    // two-pole filter, one Euler step a tick:
    //   dv1/dt = (u - v1)/tau1 - r (v1 - v2)/tau2,  dv2/dt = (v1 - v2)/tau2
    always @(posedge clk) begin
        duty = (v2 - VREFL) / (VREFH - VREFL);
        u = inverter(pwm, pwm && !pwm_before) + SHIFT_V + BOW_V * 4.0 * duty * (1.0 - duty);
        pwm_before <= pwm;
        v1 = v1 + TICK_NS * ((u - v1) / TAU1_NS - C2_OVER_C1 * (v1 - v2) / TAU2_NS);
        v2 = v2 + TICK_NS * (v1 - v2) / TAU2_NS;
    end

    // buffer offset and gain, then the kick residual at each sampling instant
    assign vref       = v2 + BUFFER_V + BUFFER_GAIN * (v2 - 0.6);
    assign vref_smp   = vref + kick(vref, KICK_SMP_V);
    assign vref_latch = vref + kick(vref, KICK_LATCH_V);

endmodule
