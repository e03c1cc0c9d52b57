// skimpass comparator model
`timescale 1ns/1ps

module skimpass_comparator_model #(
    parameter real    OFFSET_V = 0.0,
    parameter real    NOISE_V  = 0.0,
    parameter real    DELAY_NS = 0.5,
    parameter integer SEED     = 1
) (
    input  logic smp,
    input  logic latch,
    input  real  vin,
    input  real  vref_smp,
    input  real  vref_latch,
    output logic dout
);

    logic [31:0] state;
    real held;
    real difference;
    real draw;

    // uniform draw in (0, 1) from a 32-bit xorshift
    function real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return (real'(state) + 0.5) / 4294967296.0;
    endfunction

    // Gaussian draw of unit sigma (Box-Muller)
    function real gaussian();
        real first, second;
        first  = uniform();
        second = uniform();
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    // Seed the generator in an initial block: Verilator 5.046 dropped the same
    // value given as a declaration initializer, which left every draw equal.
    initial begin
        state = SEED;
        dout  = 1'b0;
    end

    // the P plate holds vin - vref at the smp fall
    always @(negedge smp) held = vin - vref_smp;

    // the N plate reads vin - vref live at the latch edge; the bit follows after the decision delay
    always @(posedge latch) begin
        draw = NOISE_V * gaussian();
        difference = 0.5 * (held + vin - vref_latch);
        dout <= #(DELAY_NS) (difference > OFFSET_V + draw);
    end

endmodule
