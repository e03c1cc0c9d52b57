// Reset test of skimpass_ctrl
`timescale 1ns/1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       dout = 1'b0;
    logic       pwm, ph1, ph2, smp, rst2, rst3, latch, busy;
    logic       event_valid, event_above, event_below;
    logic [5:0] event_point;
    logic [7:0] event_code, noise_count;
    logic [38:0] outputs;
    logic [38:0] unknown = '0;
    integer     checked = 0;

    always #1.25 clk = ~clk;

    skimpass_ctrl dut (
        .clk, .rst_n, .start, .points(7'd8), .start_code(8'd255), .stop_code(8'd250),
        .wait_periods(8'd1), .dout, .pwm, .ph1, .ph2, .smp, .rst2, .rst3, .latch, .busy,
        .event_valid, .event_point, .event_code, .event_above, .event_below, .noise_count
    );

    assign outputs = {pwm, ph1, ph2, smp, rst2, rst3, latch, busy, event_valid, event_point,
                      event_code, event_above, event_below, noise_count};

    // note every output bit that is unknown once reset has been asserted
    task automatic sample();
        for (int bit_index = 0; bit_index < 39; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
        checked = checked + 1;
    endtask

    initial begin
        integer count;

        // assert reset with the clock running, from an unknown power-up state
        repeat (3) @(posedge clk);
        #0.3 rst_n = 1'b0;
        #0.2 sample();
        repeat (8) begin
            @(negedge clk);
            sample();
        end

        // release it and stay idle
        #0.3 rst_n = 1'b1;
        repeat (100) begin
            @(negedge clk);
            sample();
        end

        // run a short capture with a toggling comparator
        start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
        repeat (6000) begin
            @(negedge clk);
            dout = ~dout;
            sample();
        end

        count = 0;
        for (int bit_index = 0; bit_index < 39; bit_index++)
            if (unknown[bit_index]) begin
                count = count + 1;
                $display("reset_tb: output bit %0d unknown after reset", bit_index);
            end
        $display("reset_tb: %0d clock samples, busy %b", checked, busy);
        $display("reset_tb: %0d unknown output bits", count);
        $finish;
    end

endmodule
