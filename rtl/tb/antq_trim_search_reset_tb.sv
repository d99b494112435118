// Reset test of the trim search: every output must be known while reset is held and after it

`timescale 1ns / 1ps

module antq_trim_search_reset_tb;

    logic               clk = 1'b0;
    logic               rst_n;
    logic               start = 1'b0;
    logic [3:0]         fc;
    logic [4:0]         bc;
    logic               den;
    logic [7:0]         tone_index;
    logic               tone_on;
    logic               read_request;
    logic signed [15:0] det_out = 'x;
    logic signed [15:0] det_in = 'x;
    logic               det_valid = 1'b0;
    logic [15:0]        loss_threshold = 'x;
    logic [3:0]         fc_held;
    logic [4:0]         bc_held;
    logic               done;
    logic               fail;
    logic [4:0]         fail_reason;
    logic [15:0]        readings;

    antq_trim_search dut (.*);

    always #10 clk = ~clk;

    wire [51:0] outputs = {fc, bc, den, tone_index, tone_on, read_request, fc_held, bc_held, done,
                           fail, fail_reason, readings};

    function automatic int unknowns();
        int count = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i])) count++;
        return count;
    endfunction

    int worst = 0;

    task automatic look(input string when);
        int count;
        count = unknowns();
        $display("%s: %0d of %0d output bits unknown", when, count, $bits(outputs));
        if (count > worst) worst = count;
    endtask

    initial begin
        rst_n = 1'b0;
        #1 look("reset asserted, before any clock edge");
        repeat (3) @(posedge clk);
        #1 look("reset held over three clock edges");
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1 look("five clock edges after reset, start low");
        $display("reset_unknowns = %0d", worst);
        $finish;
    end

endmodule
