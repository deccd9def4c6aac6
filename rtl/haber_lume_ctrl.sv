// Calibrates the haber-lume chain's offset and trains its code from the sampled dout.
`timescale 1ns / 1ps

module haber_lume_ctrl #(
    parameter int CAL_SETTLE  = 64, // bits after cal rises, 32 equalizer time constants at code 7
    parameter int TRIM_SETTLE = 4,  // bits after a trim step: output register, synchronizer, the DAC's ns
    parameter int VOTES       = 16, // samples a calibration decision, input noise is about two steps
    parameter int FINE_VOTES  = 64, // samples at the result and its neighbours, a step is 3 spreads
    parameter int CODE_SETTLE = 64, // bits after a code change, as after cal
    parameter int LOCK_TRIES  = 2,  // a bit error while loading costs one more load
    parameter int WINDOW      = 45, // trim steps each side of the calibrated trim, 48 mV at 1.07 mV
    parameter int TIE         = 2   // steps, since each edge is floored to a step
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dout,
    input  logic       cal_req,
    input  logic       train_req,
    input  logic [2:0] code_in,
    output logic [2:0] code,
    output logic       cal,
    output logic       trim_sign,
    output logic [6:0] trim,
    output logic       busy,
    output logic       done,
    output logic       fail,
    output logic       clamped,     // an edge of the chosen eye met the window or the DAC's end
    output logic [7:0] eye_lsb
);

    localparam int PERIOD    = 127; // PRBS7
    localparam int ONES      = 64;
    localparam int FULLSCALE = 127;

    typedef enum logic [3:0] {
        IDLE,
        CAL_WAIT,
        CAL_VOTE,
        CAL_FINE,
        CODE_WAIT,
        LOAD,
        MEASURE,
        SEARCH,
        NEXT_CODE,
        SELECT,
        FINISH,
        REPORT
    } state_t;

    // CLOCK GATE
    // The logic's clock runs only from a request to the report. About 300 flip-flops on a free
    // 100 MHz clock would draw about 3 mW, as much as the whole chain.
    logic clk_gated;
    state_t state;
    logic cal_prev, train_prev;
    wire  start_cal   = cal_req & ~cal_prev;
    wire  start_train = train_req & ~train_prev;

    sg13g2_lgcp_1 clock_gate (.CLK(clk), .GATE(state != IDLE || start_cal || start_train), .GCLK(clk_gated));

    // RESET AND INPUT SYNCHRONIZERS
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] dout_sync;
    logic       rx;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    assign reset_n = reset_sync[1];

    always_ff @(posedge clk_gated or negedge reset_n)
        if (!reset_n) dout_sync <= '0;
        else          dout_sync <= {dout_sync[0], dout};
    assign rx = dout_sync[1];

    // SATURATING TRIM ARITHMETIC
    function automatic logic signed [7:0] trim_add(input logic signed [7:0] base, input logic [6:0] step,
                                                   input logic down);
        logic signed [8:0] sum;
        sum = down ? base - $signed({2'b00, step}) : base + $signed({2'b00, step});
        if (sum > FULLSCALE)       return 8'sd127;
        else if (sum < -FULLSCALE) return -8'sd127;
        else                       return sum[7:0];
    endfunction

    function automatic logic [6:0] window_limit(input logic signed [7:0] base, input logic down);
        logic signed [8:0] room;
        room = down ? FULLSCALE + base : FULLSCALE - base;
        return (room > WINDOW) ? 7'(WINDOW) : room[6:0];
    endfunction

    // STATE
    logic              training;
    logic              calibrating;
    logic              use_trained;
    logic [8:0]        count;
    logic [6:0]        votes_high;
    logic [1:0]        fine_step;
    logic [6:0]        fine_distance;
    logic signed [7:0] fine_trim;
    logic [2:0]        bit_index;
    logic              sign_step;
    logic              first_high;
    logic              cal_sign;
    logic [6:0]        cal_magnitude;
    logic signed [7:0] cal_trim;
    logic signed [7:0] trim_value;
    logic [2:0]        code_try;
    logic [2:0]        code_trained;
    logic [1:0]        tries;

    // PRBS7 checker, x^7 + x^6 + 1
    logic [6:0]        expected;
    logic [2:0]        loaded;
    logic              predicted;
    logic              errored;
    logic [6:0]        ones;
    logic              verifying;
    logic              good;

    // edge search
    logic              searching_down;
    logic [6:0]        low, high, middle, limit;
    logic [6:0]        edge_up;
    logic              clamp_up;

    // eyes of every code
    logic [7:0]              valid;
    logic [7:0][6:0]         eye_of;
    logic [7:0][7:0]         centre_of;
    logic [7:0]              clamp_of;
    logic [6:0]              widest;

    wire voted_high  = votes_high > VOTES / 2;
    wire [8:0] vote_end = state == CAL_FINE ? 9'(TRIM_SETTLE + FINE_VOTES) : 9'(TRIM_SETTLE + VOTES);
    wire [6:0] distance = votes_high > FINE_VOTES / 2 ? votes_high - 7'(FINE_VOTES / 2)
                                                      : 7'(FINE_VOTES / 2) - votes_high;
    wire [8:0] measure_end = verifying ? 9'(PERIOD) : 9'(TRIM_SETTLE + PERIOD);
    wire in_period   = verifying || count >= TRIM_SETTLE;

    assign predicted = expected[6] ^ expected[5];

    // SEARCH DECISIONS
    // A bit stays set while dout keeps the sign decision's level.
    logic [6:0]        decided_magnitude, trial_magnitude;
    logic              decided_sign;
    logic signed [7:0] decided_trim;
    logic [6:0]        span;
    logic signed [7:0] shift;

    always_comb begin
        decided_magnitude = cal_magnitude;
        if (!sign_step && voted_high != first_high) decided_magnitude[bit_index] = 1'b0;
        decided_sign = sign_step ? ~voted_high : cal_sign;
        decided_trim = decided_sign ? -$signed({1'b0, decided_magnitude}) : $signed({1'b0, decided_magnitude});
        trial_magnitude = decided_magnitude;
        trial_magnitude[sign_step ? 3'd6 : bit_index - 1'b1] = 1'b1;
    end

    // eye of the code under search, from its two edges
    assign span  = edge_up + low;
    assign shift = ($signed({1'b0, edge_up}) - $signed({1'b0, low})) >>> 1;
    assign good  = !errored && ones == ONES;
    assign code  = use_trained ? code_trained : code_in;

    // REQUEST EDGES, ON THE FREE CLOCK
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cal_prev   <= 1'b1;
            train_prev <= 1'b1;
        end else begin
            cal_prev   <= cal_req;
            train_prev <= train_req;
        end

    always_ff @(posedge clk_gated or negedge reset_n)
        if (!reset_n) begin
            state          <= IDLE;
            training       <= 1'b0;
            use_trained    <= 1'b0;
            count          <= '0;
            votes_high     <= '0;
            fine_step      <= '0;
            fine_distance  <= '0;
            fine_trim      <= '0;
            bit_index      <= '0;
            sign_step      <= 1'b0;
            first_high     <= 1'b0;
            cal_sign       <= 1'b0;
            cal_magnitude  <= '0;
            cal_trim       <= '0;
            trim_value     <= '0;
            code_try       <= '0;
            code_trained   <= '0;
            tries          <= '0;
            expected       <= '0;
            loaded         <= '0;
            errored        <= 1'b0;
            ones           <= '0;
            verifying      <= 1'b0;
            searching_down <= 1'b0;
            low            <= '0;
            high           <= '0;
            middle         <= '0;
            limit          <= '0;
            edge_up        <= '0;
            clamp_up       <= 1'b0;
            valid          <= '0;
            eye_of         <= '0;
            centre_of      <= '0;
            clamp_of       <= '0;
            widest         <= '0;
            calibrating    <= 1'b0;
            busy           <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
            clamped        <= 1'b0;
            eye_lsb        <= '0;
        end else begin
            // calibration votes, judged once count reaches vote_end
            if ((state == CAL_VOTE || state == CAL_FINE) && count < vote_end) begin
                if (count >= TRIM_SETTLE) votes_high <= votes_high + rx;
                count <= count + 1'b1;
            end

            // the checker loads while locking and runs free otherwise
            if (state == LOAD) expected <= {expected[5:0], rx};
            else               expected <= {expected[5:0], predicted};

            case (state)
                IDLE:
                    if (start_train || start_cal) begin
                        training      <= start_train;
                        busy          <= 1'b1;
                        done          <= 1'b0;
                        fail          <= 1'b0;
                        clamped       <= 1'b0;
                        eye_lsb       <= '0;
                        calibrating   <= 1'b1;
                        cal_sign      <= 1'b0;
                        cal_magnitude <= '0;
                        trim_value    <= '0;
                        count         <= '0;
                        state         <= CAL_WAIT;
                    end

                // CALIBRATION
                CAL_WAIT:
                    if (count == CAL_SETTLE - 1) begin
                        count      <= '0;
                        votes_high <= '0;
                        sign_step  <= 1'b1;
                        bit_index  <= 3'd6;
                        state      <= CAL_VOTE;
                    end else begin
                        count <= count + 1'b1;
                    end

                CAL_VOTE:
                    if (count == vote_end) begin
                        count      <= '0;
                        votes_high <= '0;
                        sign_step  <= 1'b0;
                        cal_sign   <= decided_sign;
                        if (sign_step) first_high <= voted_high;
                        if (!sign_step && bit_index == 0) begin
                            cal_magnitude <= decided_magnitude;
                            cal_trim      <= decided_trim;
                            trim_value    <= decided_trim;
                            fine_step     <= '0;
                            state         <= CAL_FINE;
                        end else begin
                            if (!sign_step) bit_index <= bit_index - 1'b1;
                            cal_magnitude <= trial_magnitude;
                            trim_value    <= decided_sign ? -$signed({1'b0, trial_magnitude})
                                                          : $signed({1'b0, trial_magnitude});
                        end
                    end

                // A noisy decision near the end of the search can leave the result a step or two off,
                // so the neighbour whose dout is nearest half high is taken, on a longer vote.
                CAL_FINE:
                    if (count == vote_end) begin
                        count      <= '0;
                        votes_high <= '0;
                        fine_step  <= fine_step + 1'b1;
                        if (fine_step == 0 || distance < fine_distance) begin
                            fine_distance <= distance;
                            fine_trim     <= trim_value;
                        end
                        case (fine_step)
                            2'd0: trim_value <= trim_add(cal_trim, 7'd1, 1'b1);
                            2'd1: trim_value <= trim_add(cal_trim, 7'd1, 1'b0);
                            default: begin
                                cal_trim   <= distance < fine_distance ? trim_value : fine_trim;
                                trim_value <= distance < fine_distance ? trim_value : fine_trim;
                                calibrating <= 1'b0;
                                if (training) begin
                                    use_trained <= 1'b1;
                                    code_try    <= '0;
                                    valid       <= '0;
                                    widest      <= '0;
                                    state       <= CODE_WAIT;
                                end else begin
                                    state <= FINISH;
                                end
                            end
                        endcase
                    end

                // TRAINING, ONE CODE AT A TIME
                CODE_WAIT: begin
                    code_trained <= code_try;
                    trim_value   <= cal_trim;
                    tries        <= '0;
                    loaded       <= '0;
                    if (count == CODE_SETTLE - 1) begin
                        count <= '0;
                        state <= LOAD;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // Seven zeros never lock: an all-zero register would predict zeros for ever.
                LOAD:
                    if (loaded == 3'd6) begin
                        loaded <= '0;
                        if ({expected[5:0], rx} == 7'd0) begin
                            tries <= tries + 1'b1;
                            if (tries == LOCK_TRIES - 1) state <= NEXT_CODE;
                        end else begin
                            count     <= '0;
                            errored   <= 1'b0;
                            ones      <= '0;
                            verifying <= 1'b1;
                            state     <= MEASURE;
                        end
                    end else begin
                        loaded <= loaded + 1'b1;
                    end

                // one whole period without error and with exactly 64 ones
                MEASURE:
                    if (count < measure_end) begin
                        if (in_period) begin
                            if (rx != predicted) errored <= 1'b1;
                            ones <= ones + rx;
                        end
                        count <= count + 1'b1;
                    end else begin
                        count     <= '0;
                        errored   <= 1'b0;
                        ones      <= '0;
                        verifying <= 1'b0;
                        if (verifying) begin
                            if (good) begin
                                searching_down <= 1'b0;
                                low            <= '0;
                                high           <= window_limit(cal_trim, 1'b0) + 1'b1;
                                limit          <= window_limit(cal_trim, 1'b0);
                                state          <= SEARCH;
                            end else begin
                                tries <= tries + 1'b1;
                                if (tries == LOCK_TRIES - 1) state <= NEXT_CODE;
                                else                         state <= LOAD;
                            end
                        end else begin
                            if (good) low  <= middle;
                            else      high <= middle;
                            state <= SEARCH;
                        end
                    end

                // largest good offset from the calibrated trim, up then down
                SEARCH:
                    if (high - low > 1) begin
                        middle     <= 7'((low + high) >> 1);
                        trim_value <= trim_add(cal_trim, 7'((low + high) >> 1), searching_down);
                        state      <= MEASURE;
                    end else if (!searching_down) begin
                        edge_up        <= low;
                        clamp_up       <= low == limit;
                        searching_down <= 1'b1;
                        low            <= '0;
                        high           <= window_limit(cal_trim, 1'b1) + 1'b1;
                        limit          <= window_limit(cal_trim, 1'b1);
                    end else begin
                        valid[code_try]     <= 1'b1;
                        eye_of[code_try]    <= span;
                        centre_of[code_try] <= trim_add(cal_trim, shift[7] ? 7'(-shift) : 7'(shift), shift[7]);
                        clamp_of[code_try]  <= clamp_up || low == limit;
                        if (span > widest) widest <= span;
                        state <= NEXT_CODE;
                    end

                NEXT_CODE: begin
                    count <= '0;
                    if (code_try == 3'd7) begin
                        code_try <= '0;
                        state    <= SELECT;
                    end else begin
                        code_try <= code_try + 1'b1;
                        state    <= CODE_WAIT;
                    end
                end

                // lowest code within TIE steps of the widest eye
                SELECT:
                    if (valid[code_try] && 8'(eye_of[code_try]) + TIE >= 8'(widest)) begin
                        code_trained <= code_try;
                        trim_value   <= centre_of[code_try];
                        eye_lsb      <= 8'(eye_of[code_try]);
                        clamped      <= clamp_of[code_try];
                        state        <= FINISH;
                    end else if (code_try == 3'd7) begin
                        use_trained <= 1'b0;
                        trim_value  <= cal_trim;
                        fail        <= 1'b1;
                        state       <= FINISH;
                    end else begin
                        code_try <= code_try + 1'b1;
                    end

                // A calibration at full scale has not nulled the offset.
                FINISH: begin
                    if (cal_trim == FULLSCALE || cal_trim == -FULLSCALE) begin
                        fail        <= 1'b1;
                        use_trained <= 1'b0;
                        trim_value  <= cal_trim;
                        eye_lsb     <= '0;
                        clamped     <= 1'b0;
                    end
                    state <= REPORT;
                end

                // status once the trim pins hold the result
                REPORT: begin
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end

    // REGISTERED CAL AND TRIM PINS
    // cal passes the same register as the trim, so it falls with the calibrated trim in place.
    always_ff @(posedge clk_gated or negedge reset_n)
        if (!reset_n) begin
            cal       <= 1'b0;
            trim_sign <= 1'b0;
            trim      <= '0;
        end else begin
            cal       <= calibrating;
            trim_sign <= trim_value < 0;
            trim      <= trim_value < 0 ? 7'(-trim_value) : 7'(trim_value);
        end

endmodule
