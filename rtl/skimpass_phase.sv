// skimpass tick counter and switch phases

module skimpass_phase (
    input  logic       clk,
    input  logic       quarter_clk,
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

    localparam logic [2:0] LAST_QUARTER = 3'd4;

    logic [1:0] prescale;
    logic [2:0] quarter;
    logic [4:0] tick_next;

    // count four clocks on the free-running clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)       prescale <= 2'd0;
        else if (restart) prescale <= 2'd0;
        else              prescale <= prescale + 2'd1;

    // count five quarters a point. The quarter clock has an edge only where the
    // prescaler wraps or at an accepted start, so every edge here either steps or restarts.
    always_ff @(posedge quarter_clk or negedge rst_n)
        if (!rst_n)                        quarter <= 3'd0;
        else if (restart)                  quarter <= 3'd0;
        else if (quarter == LAST_QUARTER)  quarter <= 3'd0;
        else                               quarter <= quarter + 3'd1;

    // 20 ticks a point; an accepted start begins a new point at tick 0
    assign tick = {quarter, prescale};

    always_comb begin
        if (restart)                       tick_next = 5'd0;
        else if (prescale != 2'd3)         tick_next = {quarter, prescale + 2'd1};
        else if (quarter == LAST_QUARTER)  tick_next = 5'd0;
        else                               tick_next = {quarter + 3'd1, 2'd0};
    end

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
