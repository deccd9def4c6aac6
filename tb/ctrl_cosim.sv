// The controller and a PRBS7 transmitter, run inside ngspice by d_cosim.
`timescale 1ns / 1ps

// d_cosim passes one input and one output vector, and its instance lists each vector's bits
// from the highest down (benches/ctrl_cosim.inc).
module ctrl_cosim #(
    parameter real BIT_NS      = 10.0,
    parameter real TX_DELAY_NS = 5.0,   // first transmitter edge
    parameter real RX_DELAY_NS = 5.0    // first receiver edge, placed at the eye's centre
) (
    // [0] rst_n, [1] dout, [2] cal_req, [3] train_req, [6:4] code_in
    input  logic [6:0]  pins_in,
    // [2:0] code, [3] cal, [4] trim_sign, [11:5] trim, [12] busy, [13] done, [14] fail,
    // [15] clamped, [23:16] eye_lsb, [24] tx_bit, [25] its complement
    output logic [25:0] pins_out
);
    logic [2:0] code;
    logic       cal, trim_sign, busy, done, fail, clamped;
    logic [6:0] trim;
    logic [7:0] eye_lsb;

    // CLOCKS
    // Both clocks run inside the logic. An ngspice pulse would put four breakpoints a bit into
    // the analog solution and slow the transient about fourfold.
    logic clk = 1'b0, tx_clk = 1'b0;
    initial begin
        #(RX_DELAY_NS);
        forever begin
            clk = 1'b1;
            #(BIT_NS / 2) clk = 1'b0;
            #(BIT_NS / 2);
        end
    end
    initial begin
        #(TX_DELAY_NS);
        forever begin
            tx_clk = 1'b1;
            #(BIT_NS / 2) tx_clk = 1'b0;
            #(BIT_NS / 2);
        end
    end

    haber_lume_ctrl ctrl (
        .clk(clk), .rst_n(pins_in[0]), .dout(pins_in[1]), .cal_req(pins_in[2]),
        .train_req(pins_in[3]), .code_in(pins_in[6:4]), .code(code), .cal(cal),
        .trim_sign(trim_sign), .trim(trim), .busy(busy), .done(done), .fail(fail),
        .clamped(clamped), .eye_lsb(eye_lsb)
    );

    // TRANSMITTER
    // PRBS7 from x^7 + x^6 + 1 with the register at 7'h7f before the first edge, as
    // haber_lume.bits.prbs7: bit k is sent from the tx_clk edge k on.
    logic [6:0] prbs = 7'h7f;
    logic       tx_bit = 1'b0;
    wire        next_bit = prbs[6] ^ prbs[5];
    always_ff @(posedge tx_clk) begin
        prbs   <= {prbs[5:0], next_bit};
        tx_bit <= next_bit;
    end

    assign pins_out = {~tx_bit, tx_bit, eye_lsb, clamped, fail, done, busy, trim, trim_sign, cal, code};
endmodule
