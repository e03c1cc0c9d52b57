// Controller wrapper for ngspice d_cosim
`timescale 1ns/1ps

module ctrl_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic dout,
    output logic pwm,
    output logic ph1,
    output logic ph2,
    output logic smp,
    output logic rst2,
    output logic rst3,
    output logic latch
);

    logic [6:0] points;
    logic [7:0] start_code;
    logic [7:0] stop_code;
    logic [7:0] wait_periods;
    logic       busy;
    logic       event_valid;
    logic [5:0] event_point;
    logic [7:0] event_code;
    logic       event_above;
    logic       event_below;
    logic [7:0] noise_count;
    integer     config_file;
    integer     log_file;
    integer     fields;
    logic       swept;

    // read the capture settings of this run
    initial begin
        points       = 7'd16;
        start_code   = 8'd128;
        stop_code    = 8'd128;
        wait_periods = 8'd0;
        config_file  = $fopen("ctrl.cfg", "r");
        if (config_file == 0) begin
            $display("ctrl_cosim: no ctrl.cfg in the run folder");
            $finish;
        end
        fields = $fscanf(config_file, "%d %d %d %d", points, start_code, stop_code, wait_periods);
        if (fields != 4) begin
            $display("ctrl_cosim: ctrl.cfg needs points start_code stop_code wait_periods");
            $finish;
        end
        $fclose(config_file);
        log_file = $fopen("events.txt", "w");
        swept    = 1'b0;
    end

    skimpass_ctrl ctrl (.*);

    // log every event, each decision as the sequencer takes it at tick 3, and the memory once the last pass is stored
    always @(posedge clk) begin
        if (event_valid)
            $fdisplay(log_file, "event %0.3f %0d %0d %0d %0d", $realtime, event_point, event_code, event_above, event_below);
        if (ctrl.tick == 5'd2 && busy)
            $fdisplay(log_file, "bit %0.3f %0d", $realtime, dout);
        if (ctrl.sequencer.state == 3'd3 && !swept) begin
            $fdisplay(log_file, "memory %0.3f %0d %b", $realtime, points, ctrl.sequencer.memory);
            swept = 1'b1;
        end
        $fflush(log_file);
    end

    // log each sampling edge
    always @(negedge smp)
        if (rst_n) begin
            $fdisplay(log_file, "smp %0.3f", $realtime);
            $fflush(log_file);
        end

endmodule
