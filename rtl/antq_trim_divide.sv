// Quotient of a fraction: numerator / denominator with 16 fraction bits, numerator < denominator

module antq_trim_divide (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [26:0] numerator,
    input  logic [26:0] denominator,
    output logic        busy,
    output logic [15:0] quotient
);

    logic [27:0] remainder;
    logic [26:0] divisor;
    logic [4:0]  bits_left;

    wire [27:0] shifted = remainder << 1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            quotient  <= '0;
            remainder <= '0;
            divisor   <= '0;
            bits_left <= '0;
        end else if (!busy) begin
            if (start) begin
                busy      <= 1'b1;
                quotient  <= '0;
                remainder <= {1'b0, numerator};
                divisor   <= denominator;
                bits_left <= 5'd16;
            end
        end else begin
            // restoring division, one bit a cycle
            if (shifted >= {1'b0, divisor}) begin
                remainder <= shifted - {1'b0, divisor};
                quotient  <= {quotient[14:0], 1'b1};
            end else begin
                remainder <= shifted;
                quotient  <= {quotient[14:0], 1'b0};
            end
            bits_left <= bits_left - 5'd1;
            if (bits_left == 5'd1) busy <= 1'b0;
        end
    end

endmodule
