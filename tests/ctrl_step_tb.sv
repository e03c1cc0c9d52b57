// Spacing of the sequencer clock edges
`timescale 1ns/1ps

module ctrl_step_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [6:0] points = 7'd1;
    logic [7:0] wait_periods = 8'd0;
    logic       pwm, ph1, ph2, smp, rst2, rst3, latch, busy;
    logic       event_valid, event_above, event_below;
    logic [5:0] event_point;
    logic [7:0] event_code, noise_count;
    integer     failures = 0;
    integer     cycle = 0;
    integer     last_edge = -100;
    integer     closest = 1000;
    integer     edges = 0;
    integer     captures = 0;

    always #1.25 clk = ~clk;

    skimpass_ctrl dut (
        .clk, .rst_n, .start, .points, .start_code(8'd40), .stop_code(8'd39),
        .wait_periods, .dout(1'b1), .pwm, .ph1, .ph2, .smp, .rst2, .rst3, .latch, .busy,
        .event_valid, .event_point, .event_code, .event_above, .event_below, .noise_count
    );

    always @(posedge clk) cycle = cycle + 1;

    // measure the clocks between sequencer edges
    always @(posedge dut.step_clk) begin
        if (cycle - last_edge < closest) closest = cycle - last_edge;
        last_edge = cycle;
        edges = edges + 1;
    end

    always @(posedge busy) captures = captures + 1;

    initial begin
        integer round;
        repeat (2) @(posedge clk);
        #0.1 rst_n = 1'b1;

        // a start on every other clock, with one and two points a pass
        for (round = 0; round < 4000; round = round + 1) begin
            @(posedge clk);
            #0.1 start = ~start;
            if (round == 2000) points = 7'd2;
        end
        // then starts at random
        for (round = 0; round < 20000; round = round + 1) begin
            @(posedge clk);
            #0.1 start = ($urandom % 4 == 0);
            if (round % 5000 == 0) wait_periods = round / 5000 % 2;
        end

        if (closest < 4) begin
            $display("FAIL: two sequencer edges %0d clocks apart", closest);
            failures = failures + 1;
        end
        if (closest != 4) begin
            $display("FAIL: the closest sequencer edges were %0d clocks apart, so the worst case was not met", closest);
            failures = failures + 1;
        end
        $display("ctrl_step_tb: %0d captures, %0d sequencer edges, closest %0d clocks apart", captures, edges, closest);
        $display("ctrl_step_tb: %0d failures", failures);
        $finish;
    end

endmodule
