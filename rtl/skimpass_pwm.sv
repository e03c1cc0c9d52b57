// skimpass duty-cycle generator

module skimpass_pwm (
    input  logic       clk,
    input  logic       quarter_clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic [1:0] prescale,
    input  logic       run,
    input  logic [7:0] code,
    output logic       pwm
);

    logic [1:0] upper;
    logic [3:0] position;
    logic [3:0] segment;
    logic [3:0] segment_rev;
    logic [3:0] whole;
    logic [3:0] extra;
    logic       segment_clk;
    logic       active;

    // count the quarters of a 16-cycle segment on the shared prescaler and quarter clock.
    // The position restarts with the ticks at an accepted start, where the code changes anyway.
    always_ff @(posedge quarter_clk or negedge rst_n)
        if (!rst_n)       upper <= 2'd0;
        else if (restart) upper <= 2'd0;
        else              upper <= upper + 2'd1;

    assign position = {upper, prescale};

    // count the 16 segments of the period on a clock gated to the last cycle of each
    sg13g2_lgcp_1 segment_clock_gate (
        .GCLK (segment_clk),
        .CLK  (clk),
        .GATE (position == 4'd15)
    );

    always_ff @(posedge segment_clk or negedge rst_n)
        if (!rst_n) segment <= 4'd0;
        else        segment <= segment + 4'd1;

    // pick the b segments for the extra cycle by the bit-reversed segment number
    assign segment_rev = {segment[0], segment[1], segment[2], segment[3]};
    assign whole       = code[7:4];
    assign extra       = code[3:0];

    // hold pwm low for 16a cycles plus one in b segments
    always_comb begin
        if (position < whole)       active = 1'b1;
        else if (position == whole) active = (segment_rev < extra);
        else                        active = 1'b0;
    end

    // retime: pwm is parked low (filter at vrefh) while not running
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pwm <= 1'b0;
        else        pwm <= run ? ~active : 1'b0;

endmodule
