// Conversion control of the Solcim column, ten clock cycles a conversion.
`timescale 1ns / 1ps

module solcim_sar (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,       // changes only while clk is high
    input  logic        accumulate,  // 1 adds the code to twice the previous sum
    input  logic [7:0]  act,
    input  logic        dec,         // 1 when the column plate is above the DAC plate
    output logic [7:0]  act_row,
    output logic        eval,
    output logic [6:0]  dac,
    output logic        rst,
    output logic        rstb,
    output logic        comp_clk,
    output logic [6:0]  code,
    output logic [10:0] sum,
    output logic        done
);

    // STATES
    // Gray-coded, so that each edge of a conversion flips one bit. Bit 3 is eval.
    localparam logic [3:0] IDLE   = 4'b0110;
    localparam logic [3:0] TAIL   = 4'b0100;   // after cycle 9, until the reset has risen
    localparam logic [3:0] CYCLE0 = 4'b0010;
    localparam logic [3:0] CYCLE1 = 4'b0000;
    localparam logic [3:0] CYCLE2 = 4'b1000;   // trial of DAC bit 6
    localparam logic [3:0] CYCLE3 = 4'b1001;
    localparam logic [3:0] CYCLE4 = 4'b1011;
    localparam logic [3:0] CYCLE5 = 4'b1010;
    localparam logic [3:0] CYCLE6 = 4'b1110;
    localparam logic [3:0] CYCLE7 = 4'b1111;
    localparam logic [3:0] CYCLE8 = 4'b1101;   // trial of DAC bit 0
    localparam logic [3:0] CYCLE9 = 4'b1100;

    localparam logic [10:0] SUM_FULL = 11'd2047;

    logic [3:0]  state;
    logic [3:0]  following;       // state after the next edge
    logic [7:0]  act_held;
    logic [7:0]  act_applied;
    logic        accumulating;
    logic        converting;      // cycles 0 to 9
    logic        last;            // cycle 9
    logic        deciding;        // cycles 2 to 8
    logic [6:0]  trial;           // bit under test
    logic [6:0]  setting;         // bit whose trial begins at the next edge
    logic [6:0]  decided;         // the code in cycle 8, zero before
    logic [12:0] total;
    logic        accept;
    logic        gated_clk;
    logic [3:0]  state_clk;
    logic [6:0]  dac_clk;
    logic        reset_clk;
    logic        input_clk;
    logic        result_clk;
    logic        row_clk;

    // CYCLE DECODE
    assign eval       = state[3];
    assign last       = state == CYCLE9;
    assign converting = eval || state == CYCLE0 || state == CYCLE1;
    assign deciding   = eval && !last;
    assign accept     = start && (!converting || last);

    assign trial = {state == CYCLE2, state == CYCLE3, state == CYCLE4, state == CYCLE5,
                    state == CYCLE6, state == CYCLE7, state == CYCLE8};
    assign setting = {state == CYCLE1, trial[6:1]};

    always_comb begin
        case (state)
            CYCLE0:  following = CYCLE1;
            CYCLE1:  following = CYCLE2;
            CYCLE2:  following = CYCLE3;
            CYCLE3:  following = CYCLE4;
            CYCLE4:  following = CYCLE5;
            CYCLE5:  following = CYCLE6;
            CYCLE6:  following = CYCLE7;
            CYCLE7:  following = CYCLE8;
            CYCLE8:  following = CYCLE9;
            CYCLE9:  following = TAIL;
            default: following = IDLE;
        endcase
        if (accept)
            following = CYCLE0;
    end

    // CLOCK GATES
    // Each gate is an OR of its clock and the inverted enable, so its output
    // idles high and falls only with an enabled low phase. Every enable
    // changes just after a rising edge, while the clock is high, which is why
    // start must change only then. The first gate passes clk through a
    // conversion and the tail cycle after it, whose falling edge raises the
    // reset. Every flop takes only the edges at which it may change, from a
    // gate one level below the first, so no branch lags another by a gate.
    sky130_fd_sc_hd__or2b_1 clock_gate (.X(gated_clk), .A(clk), .B_N(start || state != IDLE));

    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : state_gates
        sky130_fd_sc_hd__or2b_1 gate (.X(state_clk[bit_index]), .A(gated_clk),
                                      .B_N(following[bit_index] != state[bit_index]));
    end

    for (genvar bit_index = 0; bit_index < 7; bit_index++) begin : dac_gates
        sky130_fd_sc_hd__or2b_1 gate (.X(dac_clk[bit_index]), .A(gated_clk),
                                      .B_N(setting[bit_index] || trial[bit_index] || last));
    end

    sky130_fd_sc_hd__or2b_1 reset_gate  (.X(reset_clk),  .A(gated_clk),
                                         .B_N(state == TAIL || state == CYCLE0 || state == CYCLE1));
    sky130_fd_sc_hd__or2b_1 input_gate  (.X(input_clk),  .A(gated_clk), .B_N(accept));
    sky130_fd_sc_hd__or2b_1 row_gate    (.X(row_clk),    .A(gated_clk), .B_N(state == CYCLE0));
    // The code and the sum take 18 flops, so their gate is twice as strong,
    // which keeps their edge from lagging the DAC bits' that feed them.
    sky130_fd_sc_hd__or2b_2 result_gate (.X(result_clk), .A(gated_clk), .B_N(trial[0]));

    // SEQUENCE
    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : state_bits
        always_ff @(posedge state_clk[bit_index] or negedge rst_n) begin
            if (!rst_n)
                state[bit_index] <= IDLE[bit_index];
            else
                state[bit_index] <= following[bit_index];
        end
    end

    // SEARCH
    // Each DAC bit is set as its trial begins, keeps the decision at the end
    // of its trial, and falls with eval at the edge that ends cycle 9, so the
    // plates return to ground before the column idles.
    for (genvar bit_index = 0; bit_index < 7; bit_index++) begin : dac_bits
        always_ff @(posedge dac_clk[bit_index] or negedge rst_n) begin
            if (!rst_n)
                dac[bit_index] <= 1'b0;
            else
                dac[bit_index] <= setting[bit_index] || (trial[bit_index] && dec);
        end
    end

    // done is a flop of its own, since a decode of the state can glitch
    // between two states. It shares the gate of DAC bit 0, which opens at
    // the edges that end cycles 7, 8 and 9.
    always_ff @(posedge dac_clk[0] or negedge rst_n) begin
        if (!rst_n)
            done <= 1'b0;
        else
            done <= trial[0];
    end

    // ACTIVATIONS
    // The latches take act_held in the low half of cycle 0, while eval is low,
    // and hold it through the edges at which eval rises and falls. A gate of
    // act_held and eval would glitch a row high where a back-to-back start
    // loads act_held at the edge at which eval falls, while the plates float.
    for (genvar row = 0; row < 8; row++) begin : rows
        sky130_fd_sc_hd__dlxtn_1 latch (.Q(act_applied[row]), .D(act_held[row]), .GATE_N(row_clk));
    end

    assign act_row = act_applied & {8{eval}};

    // INPUTS
    always_ff @(posedge input_clk or negedge rst_n) begin
        if (!rst_n) begin
            act_held     <= 8'd0;
            accumulating <= 1'b0;
        end else begin
            act_held     <= act;
            accumulating <= accumulate;
        end
    end

    // CODE AND SUM
    // Taken at the edge that ends cycle 8, with the last decision as bit 0.
    // The adder sees the code in cycle 8 alone, so that it does not follow
    // every trial. 2 x 2047 + 127 needs 13 bits before the sum saturates.
    assign decided = trial[0] ? {dac[6:1], dec} : 7'd0;
    assign total   = accumulating ? {1'b0, sum, 1'b0} + decided : {6'd0, decided};

    always_ff @(posedge result_clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 7'd0;
            sum  <= 11'd0;
        end else begin
            code <= decided;
            sum  <= total > SUM_FULL ? SUM_FULL : total[10:0];
        end
    end

    // RESET AND COMPARATOR CLOCK
    // The reset rises mid-cycle 0, or mid-tail after a last conversion, and
    // falls mid-cycle 1, half a cycle apart from every bottom-plate edge. The
    // flop holds rstb, which clears on rst_n, so it needs no clock inverter.
    always_ff @(negedge reset_clk or negedge rst_n) begin
        if (!rst_n) rstb <= 1'b0;
        else        rstb <= converting && state != CYCLE0;
    end

    assign rst = !rstb;

    // deciding changes only while gated_clk is high, so the gate cannot glitch,
    // except while rst_n clears the state bits one after another. The kit's
    // cell takes the clock straight, so no inverter follows gated_clk.
    sky130_fd_sc_hd__and3b_1 comparator_gate (.X(comp_clk), .A_N(gated_clk), .B(deciding), .C(rst_n));

endmodule
