// Testbench of the trim search: plays the tester around one case's detector words
//
// The words come from the case's model tables. Each reading settles exponentially from its old
// value after a pin change, with 0.43 us after a bias-code change and the detector's own 0.08 us
// otherwise, and reads its final word once it lies within one step of it. The bench checks the
// waits, the held codes and the readings count, and can reset the search in the middle of a trim.

`timescale 1ns / 1ps

module antq_trim_search_tb;

    localparam real PERIOD_NS    = 20.0;
    localparam real TAU_BIAS_NS  = 430.0;
    localparam real TAU_OTHER_NS = 80.0;
    localparam int  WAIT_BIAS    = 250;
    localparam int  WAIT_OTHER   = 50;
    localparam int  LATENCY      = 3;
    localparam int  MAX_CYCLES   = 2_000_000;

    logic               clk = 1'b0;
    logic               rst_n;
    logic               start = 1'b0;
    logic [3:0]         fc;
    logic [4:0]         bc;
    logic               den;
    logic [7:0]         tone_index;
    logic               tone_on;
    logic               read_request;
    logic signed [15:0] det_out = '0;
    logic signed [15:0] det_in = '0;
    logic               det_valid = 1'b0;
    logic [15:0]        loss_threshold = '0;
    logic [3:0]         fc_held;
    logic [4:0]         bc_held;
    logic               done;
    logic               fail;
    logic [4:0]         fail_reason;
    logic [15:0]        readings;

    antq_trim_search dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // case tables: words at [bc][fc][tone], thresholds at [fc][bc], the two zero words
    logic [15:0] words_out [0:32*16*256-1];
    logic [15:0] words_in [0:32*16*256-1];
    logic [15:0] thresholds [0:16*32-1];
    logic [15:0] zeros [0:1];

    string case_name, folder;
    int    expected_fc, expected_bc, expected_reason, reset_after;
    int    failures = 0;

    task automatic miss(input string what);
        failures++;
        $display("check failed in case %s at %0t ns: %s", case_name, $time, what);
    endtask

    // pin history, in cycles
    longint cycle = 0;
    longint last_bias_change = -1_000_000, last_change = -1_000_000;
    logic [3:0] previous_fc = '0;
    logic [4:0] previous_bc = '0;
    logic [7:0] previous_tone = '0;
    logic       previous_tone_on = 1'b0, previous_den = 1'b0, previous_request = 1'b0;

    // settling of each reading: start value, final word, time of the change and its time constant
    real    start_out = 0.0, start_in = 0.0, final_out = 0.0, final_in = 0.0;
    real    changed_ns = 0.0, tau_ns = TAU_OTHER_NS;
    int     requests = 0;

    function automatic real target(input logic out_side);
        int address;
        if (!den) return 0.0;
        if (!tone_on) return out_side ? $signed(zeros[0]) : $signed(zeros[1]);
        address = (int'(bc) * 16 + int'(fc)) * 256 + int'(tone_index);
        return out_side ? $signed(words_out[address]) : $signed(words_in[address]);
    endfunction

    function automatic real settled(input real start_value, input real final_value);
        return final_value + (start_value - final_value) * $exp(-($realtime - changed_ns) / tau_ns);
    endfunction

    // the word a voltmeter reads: the final one once the reading is within one step of it
    function automatic int word(input real start_value, input real final_value);
        real error;
        error = settled(start_value, final_value) - final_value;
        return $rtoi(final_value) + $rtoi(error);
    endfunction

    // the pins are looked at half a period after the edge that changed them
    always @(negedge clk) begin
        cycle = cycle + 1;
        if (rst_n) begin
            if (fc !== previous_fc || bc !== previous_bc || tone_index !== previous_tone
                || tone_on !== previous_tone_on || den !== previous_den) begin
                if (previous_request) miss("pins changed while a reading was asked for");
                if (bc !== previous_bc) last_bias_change = cycle;
                last_change = cycle;
                start_out  = settled(start_out, final_out);
                start_in   = settled(start_in, final_in);
                changed_ns = $realtime - PERIOD_NS / 2;
                tau_ns     = cycle - last_bias_change < WAIT_BIAS ? TAU_BIAS_NS : TAU_OTHER_NS;
            end
            final_out = target(1'b1);
            final_in  = target(1'b0);

            if (read_request && !previous_request) begin
                requests++;
                if (cycle - last_bias_change < WAIT_BIAS)
                    miss($sformatf("reading asked %0d cycles after a bias-code change",
                                   cycle - last_bias_change));
                if (cycle - last_change < WAIT_OTHER)
                    miss($sformatf("reading asked %0d cycles after a pin change", cycle - last_change));
                if (!den) miss("reading asked with den low");
                if (tone_on && tone_index > 180) miss($sformatf("tone %0d outside the sweep", tone_index));
            end
        end
        previous_fc      = fc;
        previous_bc      = bc;
        previous_tone    = tone_index;
        previous_tone_on = tone_on;
        previous_den     = den;
        previous_request = read_request;
    end

    // the voltmeter answers a few cycles after each request
    initial begin
        forever begin
            @(posedge clk);
            if (read_request === 1'b1 && rst_n) begin
                repeat (LATENCY) @(posedge clk);
                #1;
                if (read_request === 1'b1 && rst_n) begin
                    det_out        = 16'(word(start_out, final_out));
                    det_in         = 16'(word(start_in, final_in));
                    loss_threshold = thresholds[int'(fc) * 32 + int'(bc)];
                    det_valid      = 1'b1;
                    if ($test$plusargs("trace"))
                        $display("read %0d: fc %0d bc %0d tone %0d on %0d out %0d in %0d threshold %0d",
                                 requests, fc, bc, tone_index, tone_on, det_out, det_in, loss_threshold);
                    @(posedge clk);
                    #1;
                    det_valid = 1'b0;
                end
            end
        end
    end

    // an asynchronous reset between clock edges; every output must fall to its reset value
    task automatic reset_now();
        #7;
        rst_n = 1'b0;
        #1;
        if ({fc, bc, den, tone_index, tone_on, read_request, fc_held, bc_held, done, fail,
             fail_reason, readings} !== '0)
            miss("outputs not at their reset values during reset");
        repeat (2) @(posedge clk);
        #3;
        rst_n = 1'b1;
        requests = 0;
    endtask

    task automatic trim();
        @(posedge clk);
        #2;
        start = 1'b1;
        @(posedge clk);
        #2;
        start = 1'b0;
    endtask

    initial rst_n = 1'b0;

    initial begin
        if (!$value$plusargs("case=%s", case_name) || !$value$plusargs("folder=%s", folder)
            || !$value$plusargs("fc=%d", expected_fc) || !$value$plusargs("bc=%d", expected_bc)
            || !$value$plusargs("reason=%d", expected_reason)
            || !$value$plusargs("reset_after=%d", reset_after)) begin
            $display("usage: +case=NAME +folder=DIR +fc=N +bc=N +reason=N +reset_after=N");
            $fatal(1);
        end
        $readmemh({folder, "/", case_name, "_out.hex"}, words_out);
        $readmemh({folder, "/", case_name, "_in.hex"}, words_in);
        $readmemh({folder, "/", case_name, "_threshold.hex"}, thresholds);
        $readmemh({folder, "/", case_name, "_zero.hex"}, zeros);
        if ($isunknown(words_out[180]) || $isunknown(thresholds[511]) || $isunknown(zeros[1])) begin
            $display("case %s: tables missing or short in %s", case_name, folder);
            $fatal(1);
        end

        #13;
        rst_n = 1'b1;
        trim();

        if (reset_after > 0) begin
            wait (requests == reset_after);
            reset_now();
            trim();
        end

        fork
            wait (done === 1'b1);
            begin
                repeat (MAX_CYCLES) @(posedge clk);
                miss("the search did not finish");
            end
        join_any
        disable fork;

        repeat (2) @(posedge clk);
        if (done !== 1'b1) begin
            $display("case %s: result none", case_name);
        end else begin
            if (expected_fc >= 0 && (fc_held !== 4'(expected_fc) || bc_held !== 5'(expected_bc)))
                miss($sformatf("held fc %0d bc %0d, the procedure holds fc %0d bc %0d",
                               fc_held, bc_held, expected_fc, expected_bc));
            if (fail_reason !== 5'(expected_reason) || fail !== (expected_reason != 0))
                miss($sformatf("fail %b reason %0d, the procedure's reason %0d", fail, fail_reason,
                               expected_reason));
            if (readings !== 16'(requests))
                miss($sformatf("readings output %0d, %0d requests seen", readings, requests));
            if (den !== 1'b0 || tone_on !== 1'b0 || fc !== fc_held || bc !== bc_held)
                miss("pins not at the held codes with den low after the trim");
        end
        $display("case %s: readings %0d fc %0d bc %0d fail %0d reason %0d failures %0d", case_name,
                 readings, fc_held, bc_held, fail, fail_reason, failures);
        $finish;
    end

endmodule
