// Production trim of antq from the tester's side, on the on-chip detectors.
//
// The search makes the decisions of the Python trim procedure on the voltmeter's words. At bias
// code 0 it finds the frequency code whose 3-dB midpoint lies nearest 2.44 GHz, by bisection on
// the code (the midpoint falls as the code rises), each code's band from a bisection for the peak
// and one for each 3-dB edge. It then finds the lowest bias code whose loss at 2.44 GHz reaches the
// tester's threshold, by bisection, and walks the frequency code from its first pick at that bias.
// Readings wait 250 cycles after a bias-code change and 50 after any other pin change.

module antq_trim_search (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,

    output logic [3:0]         fc,
    output logic [4:0]         bc,
    output logic               den,
    output logic [7:0]         tone_index,
    output logic               tone_on,
    output logic               read_request,

    input  logic signed [15:0] det_out,
    input  logic signed [15:0] det_in,
    input  logic               det_valid,
    input  logic [15:0]        loss_threshold,

    output logic [3:0]         fc_held,
    output logic [4:0]         bc_held,
    output logic               done,
    output logic               fail,
    output logic [4:0]         fail_reason,
    output logic [15:0]        readings
);

    // waits before a reading, in cycles of the 50 MHz clock (5 us and 1 us)
    localparam logic [8:0] WAIT_BIAS  = 9'd250;
    localparam logic [8:0] WAIT_OTHER = 9'd50;

    // sweep of 181 tones from 1.6 GHz in 10 MHz steps, 2.44 GHz at tone 84
    localparam int LAST_TONE   = 180;
    localparam int CENTRE_TONE = 84;

    // 10^-0.3 with 24 fraction bits: a reading at or below peak * LEVEL_RATIO is 3 dB down
    localparam logic [23:0] LEVEL_RATIO = 24'd8408526;
    // 3 dB in log2 units, 0.9965784 with 22 fraction bits
    localparam logic [26:0] THREE_DB_LOG2 = 27'd4179953;

    localparam int HIGHEST_PASSING_BIAS = 29;

    // fail_reason bits
    localparam int NO_CODE_AT_ZERO  = 0;
    localparam int NO_BIAS_REACHES  = 1;
    localparam int BIAS_ABOVE_LIMIT = 2;
    localparam int NO_CODE_AT_HELD  = 3;
    localparam int NO_SIGNAL        = 4;

    typedef enum logic [5:0] {
        IDLE, HOLD, SETTLE, REQUEST,
        ZERO, ZERO_DONE,
        PEAK_CHECK, PEAK_FIRST, PEAK_FIRST_DONE, PEAK_SECOND, PEAK_SECOND_DONE, LEVEL, LEVEL_WAIT,
        LOWER_CHECK, LOWER_READ, LOWER_DONE,
        UPPER_CHECK, UPPER_READ, UPPER_DONE,
        EDGES, LOG_START, LOG_WAIT, DIVIDE_START, DIVIDE_WAIT,
        CODE_DONE, SWEEP_NEXT, PICK,
        BIAS_CHECK, BIAS_ZERO, BIAS_ZERO_DONE, BIAS_TONE, BIAS_MULTIPLY, BIAS_WAIT,
        FINISH
    } state_t;

    state_t state, after_read;

    // reading
    logic [8:0]         wait_count;
    logic signed [15:0] word_out, word_in;
    logic [15:0]        threshold;
    logic signed [15:0] zero_out, zero_in;

    wire signed [16:0] above_zero_out = 17'(word_out) - 17'(zero_out);
    wire signed [16:0] above_zero_in  = 17'(word_in) - 17'(zero_in);
    wire [16:0]        reading_out    = above_zero_out[16:0];
    wire [16:0]        reading_in     = above_zero_in[16:0];

    // a tone reading that does not rise above its zero ends the trim as it arrives
    wire no_signal = tone_on && (17'(det_out) - 17'(zero_out) <= 0 || 17'(det_in) - 17'(zero_in) <= 0);

    // one frequency code's band
    logic [3:0]        code;
    logic [4:0]        sweep_bias;
    logic signed [8:0] low, high;
    logic [16:0]       reading_low, reading_high, reading_mid;
    logic              low_set;
    logic [7:0]        peak;
    logic [16:0]       reading_peak;
    logic [40:0]       level_scaled;
    logic              lower_off, upper_off;
    logic [7:0]        lower_tone, upper_tone;
    logic [16:0]       lower_below, lower_above, upper_below, upper_above;

    wire signed [9:0] tone_sum    = 10'(low) + 10'(high);
    wire signed [8:0] middle      = 9'(tone_sum >>> 1);
    wire              below_level = {reading_out, 24'd0} <= level_scaled;

    // the band's midpoint less 2.44 GHz, in units of 5 MHz with 16 fraction bits
    logic [2:0]         log_index;
    logic [26:0]        log_peak, log_lower_below, log_lower_above, log_upper_below, log_upper_above;
    logic               divide_upper;
    logic [15:0]        fraction_lower;
    logic               code_complete;
    logic signed [27:0] distance;

    // bracket of a sweep: the last code above 2.44 GHz and the first at or below it
    logic               second_sweep, walk_up;
    logic signed [5:0]  code_above, code_below;
    logic               above_complete, below_complete;
    logic signed [27:0] distance_above, distance_below;
    logic [3:0]         first_pick;

    wire code_is_above = code_complete ? distance > 0 : upper_off;

    // bias search: the highest code known to fail and the lowest known to pass
    logic signed [6:0]  bias_fail, bias_pass;
    wire signed [6:0]   bias_middle  = (bias_fail + bias_pass) >>> 1;

    // arithmetic units
    logic        log_busy;
    logic [16:0] log_value;
    logic [26:0] log_result;
    logic        divide_busy;
    logic [26:0] divide_numerator, divide_denominator;
    logic [15:0] divide_quotient;
    logic        multiply_busy;
    logic [40:0] multiply_product;

    wire log_start      = state == LOG_START;
    wire divide_start   = state == DIVIDE_START;
    wire multiply_start = state == LEVEL || state == BIAS_MULTIPLY;

    // the 3-dB level from the peak, or the threshold's share of the input reading
    wire [16:0] multiplicand = state == LEVEL ? reading_peak : reading_in;
    wire [23:0] multiplier   = state == LEVEL ? LEVEL_RATIO : {8'd0, threshold};

    antq_trim_multiply multiply_unit (
        .clk(clk), .rst_n(rst_n), .start(multiply_start), .multiplicand(multiplicand),
        .multiplier(multiplier), .busy(multiply_busy), .product(multiply_product)
    );

    wire loss_reached = {9'd0, reading_out, 15'd0} >= multiply_product;

    antq_trim_log2 log2_unit (
        .clk(clk), .rst_n(rst_n), .start(log_start), .value(log_value),
        .busy(log_busy), .result(log_result)
    );

    antq_trim_divide divide_unit (
        .clk(clk), .rst_n(rst_n), .start(divide_start), .numerator(divide_numerator),
        .denominator(divide_denominator), .busy(divide_busy), .quotient(divide_quotient)
    );

    always_comb begin
        case (log_index)
            3'd0:    log_value = reading_peak;
            3'd1:    log_value = lower_below;
            3'd2:    log_value = lower_above;
            3'd3:    log_value = upper_below;
            default: log_value = upper_above;
        endcase
    end

    // where the level lies between the two tones of an edge, in log2 units
    logic [27:0] span, rise;
    always_comb begin
        if (divide_upper) begin
            span = {1'b0, log_upper_above} - {1'b0, log_upper_below};
            rise = {1'b0, log_peak} - {1'b0, THREE_DB_LOG2} - {1'b0, log_upper_below};
        end else begin
            span = {1'b0, log_lower_above} - {1'b0, log_lower_below};
            rise = {1'b0, log_peak} - {1'b0, THREE_DB_LOG2} - {1'b0, log_lower_below};
        end

        // rounding of the logs can put the level a hair outside its two tones
        divide_denominator = span[26:0];
        if (rise[27])
            divide_numerator = '0;
        else if (rise >= span)
            divide_numerator = span[26:0] - 27'd1;
        else
            divide_numerator = rise[26:0];
    end

    // the nearer of the bracket's codes, the lower one on a tie
    logic       pick_valid;
    logic [3:0] pick_code;
    always_comb begin
        pick_valid = 1'b1;
        pick_code  = code_above[3:0];
        if (above_complete && below_complete) begin
            if (-distance_below < distance_above) pick_code = code_below[3:0];
        end else if (below_complete) begin
            pick_code = code_below[3:0];
        end else if (!above_complete) begin
            pick_valid = 1'b0;
        end
    end

    // pins of the next reading
    logic       issue;
    logic [3:0] next_fc;
    logic [4:0] next_bc;
    logic [7:0] next_tone;
    logic       next_tone_on;
    state_t     next_after;
    always_comb begin
        issue        = 1'b1;
        next_fc      = code;
        next_bc      = sweep_bias;
        next_tone    = tone_index;
        next_tone_on = 1'b1;
        next_after   = IDLE;
        case (state)
            ZERO: begin
                next_tone_on = 1'b0;
                next_after   = ZERO_DONE;
            end
            PEAK_FIRST: begin
                next_tone  = 8'(middle);
                next_after = PEAK_FIRST_DONE;
            end
            PEAK_SECOND: begin
                next_tone  = 8'(middle + 9'sd1);
                next_after = PEAK_SECOND_DONE;
            end
            LOWER_READ: begin
                next_tone  = 8'(middle);
                next_after = LOWER_DONE;
            end
            UPPER_READ: begin
                next_tone  = 8'(middle);
                next_after = UPPER_DONE;
            end
            BIAS_ZERO: begin
                next_fc      = first_pick;
                next_bc      = 5'(bias_middle);
                next_tone_on = 1'b0;
                next_after   = BIAS_ZERO_DONE;
            end
            BIAS_TONE: begin
                next_fc    = first_pick;
                next_bc    = 5'(bias_middle);
                next_tone  = 8'(CENTRE_TONE);
                next_after = BIAS_MULTIPLY;
            end
            default: issue = 1'b0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            after_read      <= IDLE;
            fc              <= '0;
            bc              <= '0;
            den             <= 1'b0;
            tone_index      <= '0;
            tone_on         <= 1'b0;
            read_request    <= 1'b0;
            fc_held         <= '0;
            bc_held         <= '0;
            done            <= 1'b0;
            fail            <= 1'b0;
            fail_reason     <= '0;
            readings        <= '0;
            wait_count      <= '0;
            word_out        <= '0;
            word_in         <= '0;
            threshold       <= '0;
            zero_out        <= '0;
            zero_in         <= '0;
            code            <= '0;
            sweep_bias      <= '0;
            low             <= '0;
            high            <= '0;
            reading_low     <= '0;
            reading_high    <= '0;
            reading_mid     <= '0;
            low_set         <= 1'b0;
            peak            <= '0;
            reading_peak    <= '0;
            level_scaled    <= '0;
            lower_off       <= 1'b0;
            upper_off       <= 1'b0;
            lower_tone      <= '0;
            upper_tone      <= '0;
            lower_below     <= '0;
            lower_above     <= '0;
            upper_below     <= '0;
            upper_above     <= '0;
            log_index       <= '0;
            log_peak        <= '0;
            log_lower_below <= '0;
            log_lower_above <= '0;
            log_upper_below <= '0;
            log_upper_above <= '0;
            divide_upper    <= 1'b0;
            fraction_lower  <= '0;
            code_complete   <= 1'b0;
            distance        <= '0;
            second_sweep    <= 1'b0;
            walk_up         <= 1'b0;
            code_above      <= '0;
            code_below      <= '0;
            above_complete  <= 1'b0;
            below_complete  <= 1'b0;
            distance_above  <= '0;
            distance_below  <= '0;
            first_pick      <= '0;
            bias_fail       <= '0;
            bias_pass       <= '0;
        end else if (issue) begin
            // a reading: set the pins, then wait the counted cycles
            if (next_bc != bc)
                wait_count <= WAIT_BIAS;
            else if (next_fc != fc || next_tone != tone_index || next_tone_on != tone_on || !den)
                wait_count <= WAIT_OTHER;
            fc         <= next_fc;
            bc         <= next_bc;
            tone_index <= next_tone;
            tone_on    <= next_tone_on;
            den        <= 1'b1;
            after_read <= next_after;
            state      <= SETTLE;
        end else begin
            case (state)
                IDLE: if (start) begin
                    done           <= 1'b0;
                    fail           <= 1'b0;
                    fail_reason    <= '0;
                    readings       <= '0;
                    fc_held        <= '0;
                    bc_held        <= '0;
                    second_sweep   <= 1'b0;
                    sweep_bias     <= '0;
                    code_above     <= -6'sd1;
                    code_below     <= 6'sd16;
                    above_complete <= 1'b0;
                    below_complete <= 1'b0;
                    code           <= 4'd7;
                    state          <= ZERO;
                end

                HOLD: if (!start) state <= IDLE;

                SETTLE: if (wait_count == 0) begin
                    read_request <= 1'b1;
                    state        <= REQUEST;
                end else begin
                    wait_count <= wait_count - 9'd1;
                end

                REQUEST: if (det_valid) begin
                    read_request <= 1'b0;
                    readings     <= readings + 16'd1;
                    word_out     <= det_out;
                    word_in      <= det_in;
                    threshold    <= loss_threshold;
                    state        <= after_read;
                    if (no_signal) begin
                        fail_reason[NO_SIGNAL] <= 1'b1;
                        state <= FINISH;
                    end
                end

                // the peak, by bisection on the sign of the slope
                ZERO_DONE: begin
                    zero_out <= word_out;
                    zero_in  <= word_in;
                    low      <= 9'sd0;
                    high     <= 9'(LAST_TONE);
                    low_set  <= 1'b0;
                    state    <= PEAK_CHECK;
                end

                PEAK_CHECK: if (low == high) begin
                    peak         <= 8'(low);
                    reading_peak <= low_set ? reading_low : reading_high;
                    state        <= LEVEL;
                end else begin
                    state <= PEAK_FIRST;
                end

                PEAK_FIRST_DONE: begin
                    reading_mid <= reading_out;
                    state       <= PEAK_SECOND;
                end

                PEAK_SECOND_DONE: begin
                    if (reading_mid >= reading_out) begin
                        high         <= middle;
                        reading_high <= reading_mid;
                    end else begin
                        low         <= middle + 9'sd1;
                        reading_low <= reading_out;
                        low_set     <= 1'b1;
                    end
                    state <= PEAK_CHECK;
                end

                LEVEL: begin
                    low          <= -9'sd1;
                    high         <= 9'(peak);
                    reading_high <= reading_peak;
                    state        <= LEVEL_WAIT;
                end

                LEVEL_WAIT: if (!multiply_busy) begin
                    level_scaled <= multiply_product;
                    state        <= LOWER_CHECK;
                end

                // lower edge: the last tone under the peak at or below the level
                LOWER_CHECK: if (high - low > 9'sd1) begin
                    state <= LOWER_READ;
                end else begin
                    lower_off    <= low == -9'sd1;
                    lower_tone   <= 8'(low);
                    lower_below  <= reading_low;
                    lower_above  <= reading_high;
                    low          <= 9'(peak);
                    reading_low  <= reading_peak;
                    high         <= 9'(LAST_TONE + 1);
                    state        <= UPPER_CHECK;
                end

                LOWER_DONE: begin
                    if (below_level) begin
                        low         <= middle;
                        reading_low <= reading_out;
                    end else begin
                        high         <= middle;
                        reading_high <= reading_out;
                    end
                    state <= LOWER_CHECK;
                end

                // upper edge: the first tone over the peak at or below the level
                UPPER_CHECK: if (high - low > 9'sd1) begin
                    state <= UPPER_READ;
                end else begin
                    upper_off   <= high == 9'(LAST_TONE + 1);
                    upper_tone  <= 8'(high);
                    upper_below <= reading_high;
                    upper_above <= reading_low;
                    state       <= EDGES;
                end

                UPPER_DONE: begin
                    if (below_level) begin
                        high         <= middle;
                        reading_high <= reading_out;
                    end else begin
                        low         <= middle;
                        reading_low <= reading_out;
                    end
                    state <= UPPER_CHECK;
                end

                // a code with both edges in the sweep gets its midpoint
                EDGES: if (lower_off || upper_off) begin
                    code_complete <= 1'b0;
                    state         <= CODE_DONE;
                end else begin
                    log_index <= 3'd0;
                    state     <= LOG_START;
                end

                LOG_START: state <= LOG_WAIT;

                LOG_WAIT: if (!log_busy) begin
                    case (log_index)
                        3'd0:    log_peak        <= log_result;
                        3'd1:    log_lower_below <= log_result;
                        3'd2:    log_lower_above <= log_result;
                        3'd3:    log_upper_below <= log_result;
                        default: log_upper_above <= log_result;
                    endcase
                    if (log_index == 3'd4) begin
                        divide_upper <= 1'b0;
                        state        <= DIVIDE_START;
                    end else begin
                        log_index <= log_index + 3'd1;
                        state     <= LOG_START;
                    end
                end

                DIVIDE_START: state <= DIVIDE_WAIT;

                DIVIDE_WAIT: if (!divide_busy) begin
                    if (!divide_upper) begin
                        fraction_lower <= divide_quotient;
                        divide_upper   <= 1'b1;
                        state          <= DIVIDE_START;
                    end else begin
                        distance <= ((28'(lower_tone) + 28'(upper_tone) - 28'(2 * CENTRE_TONE)) <<< 16)
                                    + 28'(fraction_lower) - 28'(divide_quotient);
                        code_complete <= 1'b1;
                        state         <= CODE_DONE;
                    end
                end

                // bisection on the code in the first sweep, a walk from the first pick in the second
                CODE_DONE: begin
                    if (code_is_above) begin
                        code_above     <= 6'(code);
                        distance_above <= distance;
                        above_complete <= code_complete;
                    end else begin
                        code_below     <= 6'(code);
                        distance_below <= distance;
                        below_complete <= code_complete;
                    end
                    // the second sweep's first code, its bracket still open, sets the walk
                    if (second_sweep && code_above == -6'sd1 && code_below == 6'sd16)
                        walk_up <= code_is_above;
                    state <= SWEEP_NEXT;
                end

                SWEEP_NEXT: if (code_below - code_above == 6'sd1) begin
                    state <= PICK;
                end else begin
                    if (!second_sweep)
                        code <= 4'((code_above + code_below) >>> 1);
                    else if (walk_up)
                        code <= 4'(code_above + 6'sd1);
                    else
                        code <= 4'(code_below - 6'sd1);
                    state <= ZERO;
                end

                PICK: if (!second_sweep) begin
                    if (!pick_valid) begin
                        fail_reason[NO_CODE_AT_ZERO] <= 1'b1;
                        state <= FINISH;
                    end else begin
                        first_pick <= pick_code;
                        bias_fail  <= -7'sd1;
                        bias_pass  <= 7'sd32;
                        state      <= BIAS_CHECK;
                    end
                end else begin
                    if (!pick_valid) begin
                        fail_reason[NO_CODE_AT_HELD] <= 1'b1;
                        fc_held <= first_pick;
                    end else begin
                        fc_held <= pick_code;
                    end
                    state <= FINISH;
                end

                // the lowest bias code whose loss reaches the threshold
                BIAS_CHECK: if (bias_pass - bias_fail > 7'sd1) begin
                    state <= BIAS_ZERO;
                end else begin
                    if (bias_pass == 7'sd32) begin
                        fail_reason[NO_BIAS_REACHES] <= 1'b1;
                        bc_held    <= 5'd31;
                        sweep_bias <= 5'd31;
                    end else begin
                        if (bias_pass > 7'(HIGHEST_PASSING_BIAS)) fail_reason[BIAS_ABOVE_LIMIT] <= 1'b1;
                        bc_held    <= 5'(bias_pass);
                        sweep_bias <= 5'(bias_pass);
                    end
                    second_sweep   <= 1'b1;
                    code           <= first_pick;
                    code_above     <= -6'sd1;
                    code_below     <= 6'sd16;
                    above_complete <= 1'b0;
                    below_complete <= 1'b0;
                    state          <= ZERO;
                end

                BIAS_ZERO_DONE: begin
                    zero_out <= word_out;
                    zero_in  <= word_in;
                    state    <= BIAS_TONE;
                end

                BIAS_MULTIPLY: state <= BIAS_WAIT;

                BIAS_WAIT: if (!multiply_busy) begin
                    if (loss_reached)
                        bias_pass <= bias_middle;
                    else
                        bias_fail <= bias_middle;
                    state <= BIAS_CHECK;
                end

                // hold the codes and leave trim mode
                FINISH: begin
                    fc      <= fc_held;
                    bc      <= bc_held;
                    den     <= 1'b0;
                    tone_on <= 1'b0;
                    done    <= 1'b1;
                    fail    <= fail_reason != '0;
                    state   <= HOLD;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
