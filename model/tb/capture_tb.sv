// skimpass model capture testbench
`timescale 1ns/1ps
`include "model_params.svh"

module capture_tb #(
    parameter real    PRESET_V = 1.0,
    parameter integer LANES    = 1,
    parameter integer SEED     = 1
);

    localparam integer TICKS        = 20;
    localparam real    POINT_NS     = 50.0;
    localparam integer MAX_CAPTURES = 64;
    localparam integer MAX_STEPS    = 16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [6:0] points = 7'd1;
    logic [7:0] start_code = 8'd255;
    logic [7:0] stop_code = 8'd0;
    logic [7:0] wait_periods = 8'd0;
    real        vin = 0.6;

    // settings
    integer lane = 0;
    integer captures = 0;
    integer searching = 0;
    integer lead = 0;
    integer decisions = 0;
    real    first_vin = 0.0;
    real    steps [MAX_STEPS];
    real    stimulus [MAX_CAPTURES][64];

    // run state
    integer out = 0;
    integer current = 0;
    integer edge_count = -1000000;
    integer first_pass_edge = 0;
    real    first_pass_vref = 0.0;
    real    searched_vin = 0.0;
    real    point_vref [64];
    logic   turned [64];

    // One model per lane, each with its own seed. Only the selected lane gets a clock, so the
    // others cost no simulation time.
    logic       lane_clk [LANES];
    logic       lane_busy [LANES];
    logic       lane_event_valid [LANES];
    logic [5:0] lane_event_point [LANES];
    logic [7:0] lane_event_code [LANES];
    logic       lane_event_above [LANES];
    logic       lane_event_below [LANES];
    logic [7:0] lane_noise_count [LANES];
    real        lane_vref [LANES];

    for (genvar index = 0; index < LANES; index++) begin : lanes
        assign lane_clk[index] = clk && (lane == index);

        skimpass_model #(`SKIMPASS_MODEL_PARAMS, .PRESET_V(PRESET_V), .SEED(SEED + index)) dut (
            .clk          (lane_clk[index]),
            .rst_n        (rst_n),
            .start        (start),
            .points       (points),
            .start_code   (start_code),
            .stop_code    (stop_code),
            .wait_periods (wait_periods),
            .vin          (vin),
            .busy         (lane_busy[index]),
            .event_valid  (lane_event_valid[index]),
            .event_point  (lane_event_point[index]),
            .event_code   (lane_event_code[index]),
            .event_above  (lane_event_above[index]),
            .event_below  (lane_event_below[index]),
            .noise_count  (lane_noise_count[index]),
            .vref         (lane_vref[index])
        );
    end

    // selected lane
    logic       busy;
    logic       event_valid;
    logic [5:0] event_point;
    logic [7:0] event_code;
    logic       event_above;
    logic       event_below;
    logic [7:0] noise_count;
    real        vref;

    assign busy        = lane_busy[lane];
    assign event_valid = lane_event_valid[lane];
    assign event_point = lane_event_point[lane];
    assign event_code  = lane_event_code[lane];
    assign event_above = lane_event_above[lane];
    assign event_below = lane_event_below[lane];
    assign noise_count = lane_noise_count[lane];
    assign vref        = lane_vref[lane];

    always #1.25 clk = ~clk;

    // read the settings file
    task automatic read_settings(input string path);
        integer file;
        integer count;
        integer number;
        string  name;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "capture_tb: cannot open settings %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s", name);
            if (count != 1) break;
            if (name == "lane") count = $fscanf(file, "%d", lane);
            else if (name == "points") begin
                count = $fscanf(file, "%d", number);
                points = number[6:0];
                if (number < 1 || number > 64) $fatal(1, "capture_tb: points %0d out of range", number);
            end
            else if (name == "start_code") begin
                count = $fscanf(file, "%d", number);
                start_code = number[7:0];
            end
            else if (name == "stop_code") begin
                count = $fscanf(file, "%d", number);
                stop_code = number[7:0];
            end
            else if (name == "wait_periods") begin
                count = $fscanf(file, "%d", number);
                wait_periods = number[7:0];
            end
            else if (name == "search") begin
                count = $fscanf(file, "%d %d %g", lead, decisions, first_vin);
                if (count != 3 || decisions > MAX_STEPS) $fatal(1, "capture_tb: bad search line");
                for (int step = 0; step < decisions - 1; step++)
                    if ($fscanf(file, "%g", steps[step]) != 1) $fatal(1, "capture_tb: short step list");
                searching = 1;
                count = 1;
            end
            else if (name == "captures") begin
                count = $fscanf(file, "%d", captures);
                if (captures < 1 || captures > MAX_CAPTURES) $fatal(1, "capture_tb: captures %0d", captures);
            end
            else if (name == "stimulus") begin
                count = $fscanf(file, "%d", number);
                if (number < 0 || number >= MAX_CAPTURES) $fatal(1, "capture_tb: stimulus %0d", number);
                for (int point = 0; point < points; point++)
                    if ($fscanf(file, "%g", stimulus[number][point]) != 1)
                        $fatal(1, "capture_tb: short stimulus %0d", number);
            end
            else $fatal(1, "capture_tb: unknown setting %s", name);
            if (count != 1) $fatal(1, "capture_tb: bad value for %s", name);
        end
        $fclose(file);
        if (lane < 0 || lane >= LANES) $fatal(1, "capture_tb: lane %0d of %0d", lane, LANES);
        if (captures < 1) $fatal(1, "capture_tb: no captures");
        if (searching != 0 && (captures != 1 || points != lead + decisions))
            $fatal(1, "capture_tb: a search is one capture of lead plus decision points");
    endtask

    // count edges from the accepting edge, tick 0 of point 0
    always @(posedge clk) begin
        edge_count = edge_count + 1;
        if (edge_count == first_pass_edge) first_pass_vref = vref;
        if (searching != 0 && edge_count % TICKS == 14 && edge_count / TICKS < 64)
            point_vref[edge_count / TICKS] = vref;
        if (event_valid && out != 0) begin
            $fdisplay(out, "event %0d %0d %0d %0d", event_point, event_code, event_above, event_below);
            if (event_above) turned[event_point] = 1'b1;
        end
    end

    // set vin on the falling edge for the next rising edge
    always @(negedge clk) begin
        integer point;
        integer tick;
        point = (edge_count + 1) / TICKS;
        tick = (edge_count + 1) % TICKS;
        if (edge_count + 1 < 0) begin
            point = 0;
            tick = 0;
        end
        if (searching == 0)
            vin = stimulus[current][point % points];
        else if (edge_count + 1 < 0)
            vin = first_vin;
        else if (point >= 1 && point <= lead + decisions && tick == 10)
            search_step(point - 1);
    end

    // Read a decision from its event, which the controller gives early in the next point, and
    // move vin before that point's smp edge. A late event is caught by the check of the results.
    task automatic search_step(input integer point);
        logic bit_read;
        bit_read = turned[point];
        $fdisplay(out, "point %0d %.9f %.9f %0d", point, searched_vin, point_vref[point], bit_read);
        if (point >= lead && point < lead + decisions - 1)
            searched_vin = bit_read ? searched_vin - steps[point - lead] : searched_vin + steps[point - lead];
        vin = searched_vin;
    endtask

    initial begin
        string  settings;
        string  out_path;
        real    limit_ns;
        integer passes;
        integer long_wait;
        integer period;

        if (!$value$plusargs("settings=%s", settings)) $fatal(1, "capture_tb: no +settings=");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "capture_tb: no +out=");
        read_settings(settings);
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "capture_tb: cannot write %s", out_path);
        for (int point = 0; point < 64; point++) turned[point] = 1'b0;
        searched_vin = first_vin;

        // Release reset before the first clock edge. pwm then runs the start code from the third
        // edge, and a preset filter is dragged toward vrefh for two ticks only.
        #0.1 rst_n = 1'b0;
        #0.4 rst_n = 1'b1;

        for (int capture = 0; capture < captures; capture++) begin
            while (busy) @(negedge clk);
            current = capture;

            // raise start for the next rising edge
            if ($realtime > 1.0) @(negedge clk);
            start = 1'b1;
            edge_count = -1;
            period = points;
            long_wait = 8 * wait_periods;
            first_pass_edge = long_wait * period * TICKS + 14;
            @(posedge clk);
            @(negedge clk);
            start = 1'b0;
            if (!busy) $fatal(1, "capture_tb: capture %0d was not accepted", capture);
            $fdisplay(out, "capture %0d start %.3f", capture, $realtime);

            // wait for the last event
            passes = start_code - stop_code + 1;
            if (passes < 1) passes = 1;
            limit_ns = (long_wait + passes * (wait_periods + 1) + 3) * period * POINT_NS;
            while (busy && edge_count < $rtoi(limit_ns / 2.5)) @(negedge clk);
            if (busy) $fatal(1, "capture_tb: capture %0d still busy after %.0f ns", capture, limit_ns);
            $fdisplay(out, "capture %0d end %0d %.9f %.3f", capture, noise_count, first_pass_vref, $realtime);
        end

        $fdisplay(out, "finish %0d", captures);
        $fclose(out);
        $finish;
    end

endmodule
