// Product of a 17-bit and a 24-bit unsigned number, one multiplier bit a cycle

module antq_trim_multiply (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [16:0] multiplicand,
    input  logic [23:0] multiplier,
    output logic        busy,
    output logic [40:0] product
);

    // partial product on top, the multiplier's bits still to add below it
    logic [41:0] register;
    logic [16:0] held;
    logic [4:0]  bits_left;

    wire [17:0] partial = register[41:24] + (register[0] ? {1'b0, held} : 18'd0);

    assign product = register[40:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            register  <= '0;
            held      <= '0;
            bits_left <= '0;
        end else if (!busy) begin
            if (start) begin
                busy      <= 1'b1;
                register  <= {18'd0, multiplier};
                held      <= multiplicand;
                bits_left <= 5'd24;
            end
        end else begin
            register  <= {1'b0, partial, register[23:1]};
            bits_left <= bits_left - 5'd1;
            if (bits_left == 5'd1) busy <= 1'b0;
        end
    end

endmodule
