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
    logic       start_seen;
    logic       accept;
    logic       pending;
    logic       seq_busy;
    logic       active;
    logic       bit_q;
    logic       gate;
    logic       gated;
    logic       gclk;
    logic       run_pwm;
    logic [7:0] seq_code;
    logic       pwm_run;
    logic [7:0] pwm_code;
    logic       event_new;

    // accept a start edge on the fast clock, so the first point has a fixed place
    assign accept = start && !start_seen && !active;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start_seen <= 1'b0;
            pending    <= 1'b0;
        end else begin
            start_seen <= start;
            if (accept)          pending <= 1'b1;
            else if (tick == 5'd2) pending <= 1'b0;
        end

    assign active = pending || seq_busy;

    // tick counter and switch phases
    skimpass_phase phase (
        .clk     (clk),
        .rst_n   (rst_n),
        .restart (accept),
        .run     (active),
        .tick    (tick),
        .ph1     (ph1),
        .ph2     (ph2),
        .smp     (smp),
        .rst2    (rst2),
        .rst3    (rst3),
        .latch   (latch)
    );

    // register the decision at tick 2; the SR latch holds it from tick 19
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)              bit_q <= 1'b0;
        else if (tick == 5'd1)   bit_q <= dout;

    // gate the sequencer clock to one edge a point, at tick 3
    assign gate = (tick == 5'd2) && active;

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gclk),
        .CLK  (clk),
        .GATE (gate)
    );

    skimpass_seq sequencer (
        .gclk         (gclk),
        .rst_n        (rst_n),
        .start        (pending),
        .points       (points),
        .start_code   (start_code),
        .stop_code    (stop_code),
        .wait_periods (wait_periods),
        .bit_in       (bit_q),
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

    // load the start code at once, so a preset filter is not dragged to vrefh
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pwm_run  <= 1'b0;
            pwm_code <= 8'd0;
        end else if (accept) begin
            pwm_run  <= 1'b1;
            pwm_code <= start_code;
        end else if (!pending) begin
            pwm_run  <= run_pwm;
            pwm_code <= seq_code;
        end

    skimpass_pwm duty (
        .clk   (clk),
        .rst_n (rst_n),
        .run   (pwm_run),
        .code  (pwm_code),
        .pwm   (pwm)
    );

    // make each event one fast cycle long, once for each sequencer edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            gated       <= 1'b0;
            event_valid <= 1'b0;
        end else begin
            gated       <= gate;
            event_valid <= event_new && gated;
        end

    // stay busy until the last event has been given
    assign busy = active || gated || event_valid;

endmodule
