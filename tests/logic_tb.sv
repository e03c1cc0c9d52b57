// Controller testbench around the model
`timescale 1ns/1ps

module logic_tb;

    localparam real LSB      = 0.8 / 256.0;
    localparam real POINT_NS = 50.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [6:0] points = 7'd16;
    logic [7:0] start_code = 8'd255;
    logic [7:0] stop_code = 8'd0;
    logic [7:0] wait_periods = 8'd4;
    real        vin = 0.6;
    real        vref;
    logic       busy, event_valid, event_above, event_below;
    logic [5:0] event_point;
    logic [7:0] event_code, noise_count;

    integer     failures = 0;
    real        pattern [64];
    realtime    first_point;
    integer     seen [64];
    integer     codes [64];
    logic       above [64];
    logic       below [64];
    integer     extra_events;

    always #1.25 clk = ~clk;

    // ideal comparator and reference, with a filter that needs the long wait after a capture
    skimpass_model #(
        .TAU1_NS(800.0), .TAU2_NS(800.0), .C2_OVER_C1(0.2), .PRESET_V(1.0),
        .OFFSET_V(0.0), .NOISE_V(0.0), .DELAY_NS(0.5), .SEED(7)
    ) dut (
        .clk, .rst_n, .start, .points, .start_code, .stop_code, .wait_periods, .vin,
        .busy, .event_valid, .event_point, .event_code, .event_above, .event_below,
        .noise_count, .vref
    );

    // drive vin for the next rising edge from the point that it falls in
    always @(negedge clk) begin
        integer point;
        point = $rtoi(($realtime + 1.25 - first_point) / POINT_NS);
        if (point < 0) point = 0;
        vin = pattern[point % points];
    end

    // collect the events of a capture
    always @(posedge clk)
        if (event_valid) begin
            if (seen[event_point] > 0) extra_events = extra_events + 1;
            seen[event_point]  = seen[event_point] + 1;
            codes[event_point] = event_code;
            above[event_point] = event_above;
            below[event_point] = event_below;
        end

    function automatic real mid_level(input integer code);
        return 0.2 + LSB * (code + 0.5);
    endfunction

    task automatic fail(input string what);
        $display("FAIL: %s", what);
        failures = failures + 1;
    endtask

    // start a capture on the next edge; point 0 begins at the accepting edge
    task automatic begin_capture();
        for (int point = 0; point < 64; point++) begin
            seen[point] = 0;
            codes[point] = -1;
            above[point] = 1'b0;
            below[point] = 1'b0;
        end
        extra_events = 0;
        @(posedge clk);
        #0.1 start = 1'b1;
        @(posedge clk);
        first_point = $realtime;
        #0.1 start = 1'b0;
    endtask

    task automatic finish_capture(input integer limit_us);
        realtime deadline;
        deadline = $realtime + limit_us * 1000.0;
        while (busy && $realtime < deadline) @(posedge clk);
        if (busy) fail($sformatf("capture still busy after %0d us", limit_us));
        repeat (3) @(posedge clk);
    endtask

    // expected event of a point: (code, above, below)
    task automatic check_point(input string label, input integer point, input integer code,
                               input logic want_above, input logic want_below);
        if (seen[point] != 1)
            fail($sformatf("%s: point %0d gave %0d events", label, point, seen[point]));
        else if (codes[point] != code || above[point] != want_above || below[point] != want_below)
            fail($sformatf("%s: point %0d code %0d above %b below %b, want %0d %b %b", label, point,
                           codes[point], above[point], below[point], code, want_above, want_below));
    endtask

    // check a capture of mid-level points against their codes
    task automatic check_codes(input string label, input integer wanted [64]);
        for (int point = 0; point < points; point++) begin
            if (wanted[point] >= int'(start_code))
                check_point(label, point, start_code, 1'b1, 1'b0);
            else if (wanted[point] < int'(stop_code))
                check_point(label, point, stop_code, 1'b0, 1'b1);
            else
                check_point(label, point, wanted[point], 1'b0, 1'b0);
        end
        if (extra_events != 0) fail($sformatf("%s: %0d repeated events", label, extra_events));
        if (noise_count != 0) fail($sformatf("%s: %0d noise events", label, noise_count));
        $display("logic_tb: %s checked, %0d failures so far", label, failures);
    endtask

    // drive a point above full scale, so it turns at the first pass, or below it, so it never turns
    task automatic drive_point(input integer point, input logic turns, inout integer wanted [64]);
        wanted[point] = turns ? 300 : -1;
        pattern[point] = turns ? 1.02 : 0.18;
    endtask

    // a known waveform: codes across the range, the last point one code above the first
    task automatic known_waveform(output integer wanted [64]);
        integer list [16] = '{200, 0, 255, 37, 128, 129, 127, 5, 250, 64, 190, 1, 254, 100, 300, 201};
        for (int point = 0; point < 16; point++) begin
            wanted[point] = list[point];
            pattern[point] = list[point] > 255 ? 1.02 : mid_level(list[point]);
        end
        // a point below the range
        wanted[1] = -1;
        pattern[1] = 0.18;
    endtask

    initial begin
        integer wanted [64];
        integer passes;
        realtime began;

        for (int point = 0; point < 64; point++) pattern[point] = 0.6;
        first_point = 0.0;
        repeat (4) @(posedge clk);
        #0.1 rst_n = 1'b1;

        // full capture, checked code by code; point 15 sits one code above point 0 across the pass boundary
        known_waveform(wanted);
        points = 7'd16;
        start_code = 8'd255;
        stop_code = 8'd0;
        wait_periods = 8'd4;
        begin_capture();
        finish_capture(2000);
        check_codes("full capture", wanted);

        // the same capture back to back, from a reference left at the bottom code
        begin_capture();
        finish_capture(2000);
        check_codes("back to back", wanted);

        // start code 128: points above report 128 with the at-or-above flag
        start_code = 8'd128;
        stop_code = 8'd60;
        begin_capture();
        finish_capture(2000);
        check_codes("start code 128", wanted);

        // memory pattern: even points turn at the first pass, odd points never do
        points = 7'd64;
        start_code = 8'd255;
        stop_code = 8'd250;
        wait_periods = 8'd1;
        for (int point = 0; point < 64; point++)
            drive_point(point, (point % 2 == 0), wanted);
        begin_capture();
        finish_capture(2000);
        check_codes("memory pattern", wanted);

        // memory cleared at a start: the inverse pattern must read back inverted
        for (int point = 0; point < 64; point++)
            drive_point(point, (point % 2 == 1), wanted);
        begin_capture();
        finish_capture(2000);
        check_codes("memory cleared", wanted);

        // one-code wait of 0: passes follow each other with no wait
        points = 7'd8;
        start_code = 8'd255;
        stop_code = 8'd250;
        wait_periods = 8'd0;
        for (int point = 0; point < 8; point++)
            drive_point(point, (point < 4), wanted);
        begin_capture();
        began = first_point;
        finish_capture(200);
        check_codes("wait 0", wanted);
        // six passes of eight points and the sweep of the memory
        passes = $rtoi(($realtime - began) / (POINT_NS * 8.0));
        if (passes != 7) fail($sformatf("wait 0: capture lasted %0d periods, want 7", passes));

        // a start during a capture is ignored
        known_waveform(wanted);
        points = 7'd16;
        stop_code = 8'd0;
        wait_periods = 8'd4;
        begin_capture();
        #(300_000.0);
        @(posedge clk);
        #0.1 start = 1'b1;
        @(posedge clk);
        #0.1 start = 1'b0;
        finish_capture(2000);
        check_codes("start during capture", wanted);

        // reset in the middle of a capture parks every output, then a new capture is clean
        begin_capture();
        #(400_000.0);
        @(posedge clk);
        #0.1 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #0.1;
        if (busy || event_valid || dut.ctrl.pwm || dut.ctrl.ph1 || dut.ctrl.ph2 || dut.ctrl.smp
            || dut.ctrl.rst2 || dut.ctrl.rst3 || dut.ctrl.latch)
            fail("reset: an output is still active");
        repeat (4) @(posedge clk);
        #0.1 rst_n = 1'b1;
        begin_capture();
        finish_capture(2000);
        check_codes("after reset", wanted);

        $display("logic_tb: %0d failures", failures);
        $finish;
    end

endmodule
