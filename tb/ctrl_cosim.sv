// The controller and a PRBS7 transmitter, run inside ngspice by d_cosim.
`timescale 1ns / 1ps

// d_cosim passes one input and one output vector, and its instance lists each vector's bits
// from the highest down (benches/ctrl_cosim.inc).
module ctrl_cosim #(
    parameter real BIT_NS      = 10.0,
    parameter real TX_DELAY_NS = 5.0,   // first transmitter edge
    // receiver edge after each transmitter edge, at the centre of each code's eye
    parameter real RX_PHASE0_NS = 5.0,
    parameter real RX_PHASE1_NS = 5.0,
    parameter real RX_PHASE2_NS = 5.0,
    parameter real RX_PHASE3_NS = 5.0,
    parameter real RX_PHASE4_NS = 5.0,
    parameter real RX_PHASE5_NS = 5.0,
    parameter real RX_PHASE6_NS = 5.0,
    parameter real RX_PHASE7_NS = 5.0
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
    real  rx_phase [8];
    real  slot, edge_time, last_edge;

    initial begin
        rx_phase[0] = RX_PHASE0_NS;
        rx_phase[1] = RX_PHASE1_NS;
        rx_phase[2] = RX_PHASE2_NS;
        rx_phase[3] = RX_PHASE3_NS;
        rx_phase[4] = RX_PHASE4_NS;
        rx_phase[5] = RX_PHASE5_NS;
        rx_phase[6] = RX_PHASE6_NS;
        rx_phase[7] = RX_PHASE7_NS;
    end

    // The receiver's clock recovery keeps its edge at the centre of the eye of the code in use,
    // which moves by a few tenths of a bit from code to code. A slot whose edge would come
    // within half a bit of the last one is skipped, as a clock recovery slips a cycle.
    initial begin
        slot = TX_DELAY_NS;
        last_edge = -BIT_NS;
        forever begin
            edge_time = slot + rx_phase[$isunknown(code) ? 3'd0 : code];
            if (edge_time - last_edge >= BIT_NS / 2) begin
                #(edge_time - $realtime) clk = 1'b1;
                last_edge = edge_time;
                #(BIT_NS / 4) clk = 1'b0;
            end
            slot = slot + BIT_NS;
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
