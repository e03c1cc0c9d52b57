// skimpass tick counter and switch phases

module skimpass_phase (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       run,
    output logic [4:0] tick,
    output logic       ph1,
    output logic       ph2,
    output logic       smp,
    output logic       rst2,
    output logic       rst3,
    output logic       latch
);

    localparam logic [4:0] LAST = 5'd19;

    logic [4:0] tick_next;

    // count 20 ticks a point; an accepted start begins a new point at tick 0
    assign tick_next = restart ? 5'd0 : (tick == LAST ? 5'd0 : tick + 5'd1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) tick <= 5'd0;
        else        tick <= tick_next;

    // register each phase from the tick it will have, so every edge sits on a clock edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ph1   <= 1'b0;
            ph2   <= 1'b0;
            smp   <= 1'b0;
            rst2  <= 1'b0;
            rst3  <= 1'b0;
            latch <= 1'b0;
        end else begin
            ph1   <= run && tick_next >= 5'd1  && tick_next <= 5'd14;
            smp   <= run && tick_next >= 5'd1  && tick_next <= 5'd13;
            rst2  <= run && tick_next >= 5'd1  && tick_next <= 5'd11;
            rst3  <= run && tick_next >= 5'd1  && tick_next <= 5'd12;
            ph2   <= run && tick_next >= 5'd16 && tick_next <= 5'd19;
            latch <= run && tick_next == 5'd19;
        end

endmodule
