// skimpass duty-cycle generator

module skimpass_pwm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic [7:0] code,
    output logic       pwm
);

    logic [7:0] cycle;
    logic [3:0] position;
    logic [3:0] segment_rev;
    logic [3:0] whole;
    logic [3:0] extra;
    logic       active;

    // count the 256-cycle period
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cycle <= 8'd0;
        else        cycle <= cycle + 8'd1;

    // pick the b segments for the extra cycle by the bit-reversed segment number
    assign segment_rev = {cycle[4], cycle[5], cycle[6], cycle[7]};
    assign position    = cycle[3:0];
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
