// Behavioural stand-in for the haber-lume chain as the controller sees it, in trim steps.
`timescale 1ns / 1ps

package standin;
    // A steady level (a dark transmitter) leaves calibration alone, since cal shorts the input,
    // while a stuck dout holds in both modes.
    typedef enum int {PREAMBLE, RANDOM_DATA, STUCK_HIGH, STUCK_LOW, STEADY_HIGH, STEADY_LOW,
                      EDGE_ON_TRANSITIONS} source_t;
endpackage

module chain_standin (
    input  logic       clk,
    input  logic [2:0] code,
    input  logic       cal,
    input  logic       trim_sign,
    input  logic [6:0] trim,
    output logic       dout
);

    import standin::*;

    // set by the testbench before each case
    source_t source       = PREAMBLE;
    real     offset       = 0.0;  // chain offset referred to the trim, steps
    real     noise        = 2.0;  // rms on each decision, steps
    real     centre [8];          // eye centre less the offset, steps
    real     height [8];          // vertical eye, steps
    int      seed         = 1;
    int      settle_bits  = 24;   // equalizer settling after a code or cal change

    logic [6:0] lfsr = 7'h7f;
    logic       bit_now, bit_before;
    logic [2:0] code_before;
    logic       cal_before;
    int         unsettled;

    function automatic real gaussian();
        return $dist_normal(seed, 0, 100000) / 100000.0;
    endfunction

    function automatic logic coin();
        return $random(seed) & 1;
    endfunction

    function automatic real trim_steps();
        return trim_sign ? -real'(trim) : real'(trim);
    endfunction

    // DATA
    always @(posedge clk) begin
        bit_before = bit_now;
        case (source)
            RANDOM_DATA: bit_now = coin();
            default: begin
                bit_now = lfsr[6] ^ lfsr[5];
                lfsr    = {lfsr[5:0], bit_now};
            end
        endcase
    end

    // DECISION HALF A BIT LATER
    always @(negedge clk) begin
        real level;
        logic decided;

        if (code !== code_before || cal !== cal_before) unsettled = settle_bits;
        code_before = code;
        cal_before  = cal;

        if (cal) begin
            level   = offset - trim_steps() + noise * gaussian();
            decided = level > 0.0;
        end else begin
            level   = trim_steps() - offset - centre[code] + noise * gaussian();
            decided = (level <= height[code] / 2.0 && level >= -height[code] / 2.0) ? bit_now : bit_now ^ coin();
        end

        if (unsettled > 0) begin
            decided   = coin();
            unsettled = unsettled - 1;
        end

        case (source)
            STUCK_HIGH: dout <= 1'b1;
            STUCK_LOW:  dout <= 1'b0;
            STEADY_HIGH: dout <= cal ? decided : 1'b1;
            STEADY_LOW:  dout <= cal ? decided : 1'b0;
            EDGE_ON_TRANSITIONS: dout <= (!cal && bit_now != bit_before) ? coin() : decided;
            default:    dout <= decided;
        endcase
    end

endmodule
