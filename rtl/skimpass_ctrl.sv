// skimpass controller

module skimpass_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [6:0] points,
    input  logic [7:0] start_code,
    input  logic [7:0] stop_code,
    input  logic [7:0] wait_periods,
    input  logic       dout,
    output logic       pwm,
    output logic       ph1,
    output logic       ph2,
    output logic       smp,
    output logic       rst2,
    output logic       rst3,
    output logic       latch,
    output logic       busy,
    output logic       event_valid,
    output logic [5:0] event_point,
    output logic [7:0] event_code,
    output logic       event_above,
    output logic       event_below,
    output logic [7:0] noise_count
);

    logic [4:0] tick;
    logic       quarter_clk;
    logic       start_seen;
    logic       accept;
    logic       pending;
    logic       seq_busy;
    logic       was_busy;
    logic       active;
    logic       stepped;
    logic       step_gate;
    logic       step_clk;
    logic       load_gate;
    logic       load_clk;
    logic       run_pwm;
    logic [7:0] seq_code;
    logic       pwm_run;
    logic [7:0] pwm_code;
    logic [5:0] last_point;
    logic [7:0] stop;
    logic [7:0] one_wait;
    logic       event_new;

    // accept a start edge on the fast clock, so the first point has a fixed place
    assign accept = start && !start_seen && !active;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) start_seen <= 1'b0;
        else        start_seen <= start;

    assign active = pending || seq_busy;

    // clock the quarter counts where the prescaler wraps, and at a start to restart them
    sg13g2_lgcp_1 quarter_clock_gate (
        .GCLK (quarter_clk),
        .CLK  (clk),
        .GATE (tick[1:0] == 2'd3 || accept)
    );

    // tick counter and switch phases
    skimpass_phase phase (
        .clk         (clk),
        .quarter_clk (quarter_clk),
        .rst_n       (rst_n),
        .restart     (accept),
        .run         (active),
        .tick        (tick),
        .ph1         (ph1),
        .ph2         (ph2),
        .smp         (smp),
        .rst2        (rst2),
        .rst3        (rst3),
        .latch       (latch)
    );

    // gate the sequencer clock to one edge a point, at tick 3. The gate opens only at
    // tick 2 of a running capture, and a start, which restarts the ticks, is taken only
    // while none runs, so two sequencer edges are at least four clocks apart.
    assign step_gate = (tick == 5'd2) && active;

    sg13g2_lgcp_1 step_clock_gate (
        .GCLK (step_clk),
        .CLK  (clk),
        .GATE (step_gate)
    );

    // take dout at tick 3, four clocks after the latch edge, from the SR latch that holds it until the next one
    skimpass_seq sequencer (
        .clk          (clk),
        .step         (step_gate),
        .gclk         (step_clk),
        .rst_n        (rst_n),
        .start        (pending),
        .last_point   (last_point),
        .start_code   (pwm_code),
        .stop         (stop),
        .one_wait     (one_wait),
        .bit_in       (dout),
        .busy         (seq_busy),
        .run_pwm      (run_pwm),
        .code         (seq_code),
        .event_new    (event_new),
        .event_point  (event_point),
        .event_code   (event_code),
        .event_above  (event_above),
        .event_below  (event_below),
        .noise_count  (noise_count)
    );

    // tell during tick 3 whether the sequencer stepped at its start, also on its last step
    assign stepped = seq_busy || was_busy;

    // clock the start, pwm and event registers at a start, at tick 4 and once more after an event
    assign load_gate = accept || (tick == 5'd3) || event_valid;

    sg13g2_lgcp_1 load_clock_gate (
        .GCLK (load_clk),
        .CLK  (clk),
        .GATE (load_gate)
    );

    // take the settings at the start edge and load the start code at once, so a preset
    // filter is not dragged to vrefh. These registers change only at a start or at tick 4,
    // and the sequencer's next edge comes at least three clocks later.
    always_ff @(posedge load_clk or negedge rst_n)
        if (!rst_n) begin
            pending    <= 1'b0;
            pwm_run    <= 1'b0;
            pwm_code   <= 8'd0;
            last_point <= 6'd0;
            stop       <= 8'd0;
            one_wait   <= 8'd0;
        end else if (accept) begin
            pending    <= 1'b1;
            pwm_run    <= 1'b1;
            pwm_code   <= start_code;
            last_point <= points[5:0] - 6'd1;
            stop       <= stop_code;
            one_wait   <= wait_periods;
        end else if (tick == 5'd3) begin
            pending  <= 1'b0;
            pwm_run  <= run_pwm;
            pwm_code <= seq_code;
        end

    // make each event one clock long, at tick 4 after the sequencer step
    always_ff @(posedge load_clk or negedge rst_n)
        if (!rst_n) begin
            was_busy    <= 1'b0;
            event_valid <= 1'b0;
        end else begin
            if (tick == 5'd3) was_busy <= seq_busy;
            event_valid <= event_new && (tick == 5'd3) && stepped;
        end

    skimpass_pwm duty (
        .clk         (clk),
        .quarter_clk (quarter_clk),
        .rst_n       (rst_n),
        .restart     (accept),
        .prescale    (tick[1:0]),
        .run         (pwm_run),
        .code        (pwm_code),
        .pwm         (pwm)
    );

    // stay busy until the last event has been given
    assign busy = active || ((tick == 5'd3) && stepped) || event_valid;

endmodule
