// Controller activity during a capture
`timescale 1ns/1ps

module ctrl_activity_tb;

    localparam integer POINTS = 64;
    // start below full scale, so that the dumped passes decide both ways
    localparam integer START_CODE = 160;
    localparam integer WAIT_PERIODS = 4;
    localparam integer CYCLES_PER_PERIOD = POINTS * 20;
    localparam integer LONG_WAIT = 8 * WAIT_PERIODS;
    // the dump covers two passes, each with its waits, from the second pass on
    localparam integer FIRST_DUMPED = LONG_WAIT + WAIT_PERIODS + 1;
    localparam integer DUMPED = 2 * (WAIT_PERIODS + 1);
    // input level of each point in codes, a sine 1 dB below full scale, and the comparator noise
    localparam real AMPLITUDE = 114.0;
    localparam real NOISE = 0.15;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       dout = 1'b0;
    logic       pwm, ph1, ph2, smp, rst2, rst3, latch, busy;
    logic       event_valid, event_above, event_below;
    logic [5:0] event_point;
    logic [7:0] event_code, noise_count;

    real        level [0:POINTS-1];
    logic       stored [0:POINTS-1];
    integer     expected_point [0:1023];
    integer     expected_code [0:1023];
    integer     expected_count = 0;
    integer     events = 0;
    integer     failures = 0;
    integer     decisions = 0;
    integer     smp_falls = 0;
    integer     seed = 7;

    always #1.25 clk = ~clk;

    skimpass_ctrl dut (
        .clk, .rst_n, .start, .points(7'd64), .start_code(8'(START_CODE)), .stop_code(8'd0),
        .wait_periods(8'(WAIT_PERIODS)), .dout, .pwm, .ph1, .ph2, .smp, .rst2, .rst3, .latch, .busy,
        .event_valid, .event_point, .event_code, .event_above, .event_below, .noise_count
    );

    // return the code that pwm holds in a period, where a wait holds the code of the pass after it
    function automatic integer period_code(input integer index);
        if (index < LONG_WAIT)
            return START_CODE;
        return START_CODE - (index - LONG_WAIT + WAIT_PERIODS) / (WAIT_PERIODS + 1);
    endfunction

    function automatic logic is_pass(input integer index);
        return index >= LONG_WAIT && (index - LONG_WAIT) % (WAIT_PERIODS + 1) == 0;
    endfunction

    // decide each point at the latch edge, with dout following 1 ns later
    always @(posedge latch) begin : decide
        integer point;
        integer period;
        integer code;
        real    noise;
        point = decisions % POINTS;
        period = decisions / POINTS;
        code = period_code(period);
        noise = NOISE * $dist_normal(seed, 0, 1000) / 1000.0;
        #1.0 dout = (level[point] + noise >= code);
        if (is_pass(period) && dout && !stored[point]) begin
            stored[point] = 1'b1;
            expected_point[expected_count] = point;
            expected_code[expected_count] = code;
            expected_count = expected_count + 1;
        end
        decisions = decisions + 1;
    end

    // check each event against the bits given
    always @(posedge clk)
        if (event_valid) begin
            if (events >= expected_count || event_point != expected_point[events]
                    || event_code != expected_code[events]) begin
                $display("FAIL: event %0d reports point %0d code %0d", events, event_point, event_code);
                failures = failures + 1;
            end
            events = events + 1;
        end

    always @(negedge smp) if (rst_n) smp_falls = smp_falls + 1;

    // count the cycles pwm is low over one whole duty period in the middle of a period
    task automatic check_duty(input integer index);
        integer low;
        integer cycle;
        integer code;
        low = 0;
        repeat (400) @(posedge clk);
        for (cycle = 0; cycle < 256; cycle = cycle + 1) begin
            @(posedge clk);
            #1.0;
            if (!pwm) low = low + 1;
        end
        code = period_code(index);
        if (low != code) begin
            $display("FAIL: period %0d holds pwm low for %0d of 256 cycles, want %0d", index, low, code);
            failures = failures + 1;
        end
        repeat (CYCLES_PER_PERIOD - 400 - 256) @(posedge clk);
    endtask

    initial begin
        integer index;
        for (index = 0; index < POINTS; index = index + 1) begin
            level[index] = 128.0 + AMPLITUDE * $sin(6.283185307 * index / POINTS + 0.3);
            stored[index] = 1'b0;
        end

        // reset, then one start on a falling clock edge
        repeat (4) @(posedge clk);
        #0.5 rst_n = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        $display("ctrl_activity_tb: capture of %0d points from code %0d, one-code wait of %0d periods",
                 POINTS, START_CODE, WAIT_PERIODS);

        // run to the period before the dump, timing each period from the start
        @(posedge clk);
        repeat (FIRST_DUMPED * CYCLES_PER_PERIOD) @(posedge clk);
        $display("ctrl_activity_tb: dumping %0d periods from period %0d at %0t ps", DUMPED, FIRST_DUMPED, $time);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);

        for (index = FIRST_DUMPED; index < FIRST_DUMPED + DUMPED; index = index + 1)
            check_duty(index);
        $dumpflush;

        if (smp_falls != (FIRST_DUMPED + DUMPED) * POINTS) begin
            $display("FAIL: %0d sampling edges, want %0d", smp_falls, (FIRST_DUMPED + DUMPED) * POINTS);
            failures = failures + 1;
        end
        if (events < 2 || events != expected_count) begin
            $display("FAIL: %0d events, want %0d", events, expected_count);
            failures = failures + 1;
        end
        if (!busy) begin
            $display("FAIL: the capture ended early");
            failures = failures + 1;
        end
        $display("ctrl_activity_tb: %0d events, %0d decisions, %0d sampling edges", events, decisions, smp_falls);
        $display("ctrl_activity_tb: %0d failures", failures);
        $finish;
    end

endmodule
