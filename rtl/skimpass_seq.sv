// skimpass pass sequencer and previous-state memory

module skimpass_seq (
    input  logic       clk,
    input  logic       step,
    input  logic       gclk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [5:0] last_point,
    input  logic [7:0] start_code,
    input  logic [7:0] stop,
    input  logic [7:0] one_wait,
    input  logic       bit_in,
    output logic       busy,
    output logic       run_pwm,
    output logic [7:0] code,
    output logic       event_new,
    output logic [5:0] event_point,
    output logic [7:0] event_code,
    output logic       event_above,
    output logic       event_below,
    output logic [7:0] noise_count
);

    typedef enum logic [2:0] {IDLE, WAIT, PASS, SWEEP} state_t;

    state_t      state;
    logic [5:0]  point;
    logic [10:0] waits;
    logic        first_pass;
    logic [63:0] memory;

    logic        prev_valid;
    logic [5:0]  prev_point;
    logic [7:0]  prev_code;
    logic        prev_first;

    logic        period_end;
    logic [10:0] long_wait;
    logic        stored;
    logic        store;
    logic        clear;
    logic        memory_clk;

    assign period_end = (point == last_point);
    assign long_wait  = {one_wait, 3'b000};
    assign busy       = (state != IDLE);
    assign run_pwm    = (state == WAIT) || (state == PASS);

    // clock the memory only at a step that sets a bit, or that clears it at a start. The gate
    // opens only with step at tick 2, when the state it reads has been steady since tick 3.
    assign stored = memory[prev_point];
    assign store  = prev_valid && !stored && bit_in;
    assign clear  = (state == IDLE) && start;

    sg13g2_lgcp_1 memory_clock_gate (
        .GCLK (memory_clk),
        .CLK  (clk),
        .GATE (step && (store || clear))
    );

    always_ff @(posedge memory_clk or negedge rst_n)
        if (!rst_n)     memory <= 64'd0;
        else if (clear) memory <= 64'd0;
        else            memory[prev_point] <= 1'b1;

    // one edge a point, at tick 3: store the bit of the point before, then step to the point that starts
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            point       <= 6'd0;
            waits       <= 11'd0;
            first_pass  <= 1'b0;
            code        <= 8'd0;
            prev_valid  <= 1'b0;
            prev_point  <= 6'd0;
            prev_code   <= 8'd0;
            prev_first  <= 1'b0;
            event_new   <= 1'b0;
            event_point <= 6'd0;
            event_code  <= 8'd0;
            event_above <= 1'b0;
            event_below <= 1'b0;
            noise_count <= 8'd0;
        end else begin
            event_new  <= 1'b0;
            prev_valid <= 1'b0;

            // store the decision of the point before
            if (prev_valid) begin
                if (store) begin
                    event_new   <= 1'b1;
                    event_point <= prev_point;
                    event_code  <= prev_code;
                    event_above <= prev_first;
                    event_below <= 1'b0;
                end else if (stored && !bit_in && noise_count != 8'hff) begin
                    noise_count <= noise_count + 8'd1;
                end
            end

            case (state)
                IDLE:
                    if (start) begin
                        noise_count <= 8'd0;
                        code        <= start_code;
                        first_pass  <= 1'b1;
                        point       <= 6'd0;
                        if (long_wait == 11'd0) begin
                            state      <= PASS;
                            prev_valid <= 1'b1;
                            prev_point <= 6'd0;
                            prev_code  <= start_code;
                            prev_first <= 1'b1;
                        end else begin
                            state <= WAIT;
                            waits <= long_wait - 11'd1;
                        end
                    end

                WAIT: begin
                    point <= period_end ? 6'd0 : point + 6'd1;
                    if (period_end) begin
                        if (waits == 11'd0) begin
                            state      <= PASS;
                            prev_valid <= 1'b1;
                            prev_point <= 6'd0;
                            prev_code  <= code;
                            prev_first <= first_pass;
                        end else begin
                            waits <= waits - 11'd1;
                        end
                    end
                end

                PASS: begin
                    point <= period_end ? 6'd0 : point + 6'd1;
                    if (!period_end) begin
                        prev_valid <= 1'b1;
                        prev_point <= point + 6'd1;
                        prev_code  <= code;
                        prev_first <= first_pass;
                    end else if (code == stop) begin
                        state <= SWEEP;
                    end else begin
                        code       <= code - 8'd1;
                        first_pass <= 1'b0;
                        if (one_wait == 8'd0) begin
                            prev_valid <= 1'b1;
                            prev_point <= 6'd0;
                            prev_code  <= code - 8'd1;
                            prev_first <= 1'b0;
                        end else begin
                            state <= WAIT;
                            waits <= {3'b000, one_wait} - 11'd1;
                        end
                    end
                end

                SWEEP: begin
                    // report every point that never turned
                    point <= point + 6'd1;
                    if (!memory[point]) begin
                        event_new   <= 1'b1;
                        event_point <= point;
                        event_code  <= stop;
                        event_above <= 1'b0;
                        event_below <= 1'b1;
                    end
                    if (period_end) state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end

endmodule
