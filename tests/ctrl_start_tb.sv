// Start and event timing of skimpass_ctrl
`timescale 1ns/1ps

module ctrl_start_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       dout = 1'b0;
    logic [7:0] wait_periods = 8'd0;
    logic       pwm, ph1, ph2, smp, rst2, rst3, latch, busy;
    logic       event_valid, event_above, event_below;
    logic [5:0] event_point;
    logic [7:0] event_code, noise_count;
    integer     failures = 0;
    integer     first_fall;
    integer     run_length;
    integer     events;
    logic       smp_before;

    always #1.25 clk = ~clk;

    skimpass_ctrl dut (
        .clk, .rst_n, .start, .points(7'd4), .start_code(8'd100), .stop_code(8'd100),
        .wait_periods, .dout, .pwm, .ph1, .ph2, .smp, .rst2, .rst3, .latch, .busy,
        .event_valid, .event_point, .event_code, .event_above, .event_below, .noise_count
    );

    // count event pulses and check that each lasts one clock
    always @(posedge clk) begin
        if (event_valid) begin
            events = events + 1;
            run_length = run_length + 1;
            if (run_length > 1) begin
                $display("FAIL: event_valid held for %0d cycles", run_length);
                failures = failures + 1;
            end
        end else begin
            run_length = 0;
        end
    end

    // one capture: a start pulse of a given width after a given idle time
    task automatic capture(input integer idle, input integer width, input integer expected);
        integer edges;
        logic   passing;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #0.1 rst_n = 1'b1;
        repeat (idle) @(posedge clk);
        #0.1 start = 1'b1;
        first_fall = -1;
        edges = 0;
        smp_before = 1'b0;
        passing = 1'b0;
        fork
            begin
                repeat (width) @(posedge clk);
                #0.1 start = 1'b0;
            end
            begin
                // the accepting edge is edge 0; find the first smp fall of the first pass
                @(posedge clk);
                while (first_fall < 0 && edges < 5000) begin
                    @(posedge clk);
                    edges = edges + 1;
                    #0.1;
                    if (dut.sequencer.state == 3'd2) passing = 1'b1;
                    if (passing && smp_before && !smp) first_fall = edges;
                    smp_before = smp;
                end
            end
        join
        if (first_fall != expected) begin
            $display("FAIL: idle %0d width %0d: first sampling edge %0d cycles after start, want %0d",
                     idle, width, first_fall, expected);
            failures = failures + 1;
        end
        while (busy) @(posedge clk);
    endtask

    initial begin
        integer phase;
        events = 0;
        run_length = 0;

        // a one-cycle start at every tick phase
        for (phase = 0; phase < 20; phase = phase + 1)
            capture(21 + phase, 1, 14);
        // a held start is taken once
        capture(7, 30, 14);
        // the long wait before the first pass: eight one-code waits of 4 points
        wait_periods = 8'd1;
        capture(9, 1, 14 + 8 * 4 * 20);

        if (events != 22 * 4) begin
            $display("FAIL: %0d events, want %0d", events, 22 * 4);
            failures = failures + 1;
        end
        $display("ctrl_start_tb: %0d failures", failures);
        $finish;
    end

endmodule
