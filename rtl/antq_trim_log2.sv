// log2 of a positive 17-bit reading, 5 integer and 22 fraction bits, by repeated squaring

module antq_trim_log2 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [16:0] value,
    output logic        busy,
    output logic [26:0] result
);

    localparam int FRACTION_BITS = 22;

    // mantissa in [1, 2) with 30 fraction bits, and its square built from the low bit up: the
    // partial product on top, the mantissa's bits still to add below it
    logic [30:0] mantissa;
    logic [62:0] square;
    logic [4:0]  step;
    logic [4:0]  bits_left;
    logic [4:0]  exponent;
    logic [16:0] normalised;

    always_comb begin
        exponent = 5'd0;
        for (int i = 0; i < 17; i++)
            if (value[i]) exponent = 5'(i);
        normalised = value << (5'd16 - exponent);
    end

    wire [31:0] partial = square[62:31] + (square[0] ? {1'b0, mantissa} : 32'd0);
    wire [31:0] squared = square[61:30];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            result    <= '0;
            mantissa  <= '0;
            square    <= '0;
            step      <= '0;
            bits_left <= '0;
        end else if (!busy) begin
            if (start) begin
                busy      <= 1'b1;
                result    <= {exponent, 22'd0};
                mantissa  <= {normalised, 14'd0};
                square    <= {32'd0, normalised, 14'd0};
                step      <= '0;
                bits_left <= 5'(FRACTION_BITS);
            end
        end else if (step != 5'd31) begin
            square <= {1'b0, partial, square[30:1]};
            step   <= step + 5'd1;
        end else begin
            // one fraction bit: a square of 2 or more halves back into [1, 2)
            result[bits_left - 5'd1] <= squared[31];
            mantissa  <= squared[31] ? squared[31:1] : squared[30:0];
            square    <= {32'd0, squared[31] ? squared[31:1] : squared[30:0]};
            step      <= '0;
            bits_left <= bits_left - 5'd1;
            if (bits_left == 5'd1) busy <= 1'b0;
        end
    end

endmodule
