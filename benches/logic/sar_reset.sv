// Reset test of solcim_sar, which fails on any output left unknown after rst_n.
`timescale 1ns / 1ps

module sar_reset;

    localparam integer COPIES = 4;
    localparam integer WIDTH = 38;   // output bits of one copy

    // COPIES
    // 0: clock running from power-up
    // 1: clock stopped low from power-up
    // 2: clock stopped high from power-up
    // 3: clock stopped low in cycle 5 of a conversion on unknown activations and decisions
    logic [COPIES-1:0] clk;
    logic [COPIES-1:0] rst_n;
    logic [COPIES-1:0] start;
    logic [COPIES-1:0] accumulate;
    logic [COPIES-1:0] dec;
    logic [7:0]        act [COPIES];
    wire  [WIDTH-1:0]  outputs [COPIES];

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        wire [7:0]  act_row;
        wire        eval;
        wire [6:0]  dac;
        wire        rst;
        wire        rstb;
        wire        comp_clk;
        wire [6:0]  code;
        wire [10:0] sum;
        wire        done;

        solcim_sar dut (
            .clk        (clk[copy]),
            .rst_n      (rst_n[copy]),
            .start      (start[copy]),
            .accumulate (accumulate[copy]),
            .act        (act[copy]),
            .dec        (dec[copy]),
            .act_row    (act_row),
            .eval       (eval),
            .dac        (dac),
            .rst        (rst),
            .rstb       (rstb),
            .comp_clk   (comp_clk),
            .code       (code),
            .sum        (sum),
            .done       (done)
        );

        assign outputs[copy] = {act_row, eval, dac, rst, rstb, comp_clk, code, sum, done};
    end

    // CHECKS
    logic [WIDTH-1:0] unknown_seen [COPIES];
    integer           checks = 0;

    task automatic check(input integer copy, input string when);
        logic [WIDTH-1:0] value = outputs[copy];
        for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) begin
                if (!unknown_seen[copy][bit_index])
                    $display("UNKNOWN copy %0d bit %0d %s at %0.1f ns", copy, bit_index, when, $realtime);
                unknown_seen[copy][bit_index] = 1'b1;
            end
        end
        checks++;
    endtask

    // Known inputs for the copies released from reset.
    task automatic settle_inputs(input integer copy);
        start[copy]      = 1'b0;
        accumulate[copy] = 1'b0;
        act[copy]        = 8'd0;
        dec[copy]   = 1'b0;
    endtask

    // CLOCKS
    logic running_3 = 1'b1;

    initial begin
        clk = 4'b0100;
        forever begin
            #50 clk[0] = 1'b1;
            if (running_3) clk[3] = 1'b1;
            #50 clk[0] = 1'b0;
            if (running_3) clk[3] = 1'b0;
        end
    end

    // STIMULUS
    // Every input of copies 0 to 2 is unknown until their reset has been checked.
    integer firings_3 = 0;

    always @(posedge copies[3].comp_clk) firings_3++;

    initial begin
        for (int copy = 0; copy < COPIES; copy++)
            unknown_seen[copy] = '0;
        rst_n = 'x;
        start      = 'x;
        accumulate = 'x;
        dec        = 'x;
        for (int copy = 0; copy < COPIES; copy++)
            act[copy] = 'x;

        fork
            begin
                #320 rst_n[2:0] = 3'b000;
                #1 for (int copy = 0; copy < 3; copy++) check(copy, "as rst_n is asserted");
                repeat (6) begin
                    #25 for (int copy = 0; copy < 3; copy++) check(copy, "while rst_n is held");
                end

                for (int copy = 0; copy < 3; copy++) settle_inputs(copy);
                #10 rst_n[2:0] = 3'b111;
                repeat (8) begin
                    #25 for (int copy = 0; copy < 3; copy++) check(copy, "after rst_n is released");
                end
            end

            // copy 3 stops in the low phase of cycle 5, with comp_clk high
            begin
                #10 rst_n[3] = 1'b0;
                settle_inputs(3);
                #110 rst_n[3] = 1'b1;
                #40 start[3] = 1'b1;
                act[3] = 'x;
                accumulate[3] = 1'bx;
                #100 start[3] = 1'b0;
                dec[3] = 1'bx;

                wait (firings_3 == 4);
                #10 running_3 = 1'b0;
                #100 if (!$isunknown(outputs[3])) begin
                    $display("sar_reset: copy 3 has no unknown output before its reset");
                    $fatal(1);
                end
                rst_n[3] = 1'b0;
                #1 check(3, "as rst_n is asserted with the clock stopped");
                #100 check(3, "while rst_n is held with the clock stopped");
                settle_inputs(3);
                rst_n[3] = 1'b1;
                #100 check(3, "after rst_n is released with the clock stopped");
            end
        join

        report();
    end

    initial begin
        #20000 $display("sar_reset: time-out before the last check");
        $fatal(1);
    end

    task automatic report();
        integer unknowns = 0;
        for (int copy = 0; copy < COPIES; copy++)
            for (int bit_index = 0; bit_index < WIDTH; bit_index++)
                unknowns += unknown_seen[copy][bit_index];
        $display("sar_reset: %0d checks over %0d copies", checks, COPIES);
        $display("reset_unknowns = %0d", unknowns);
        $display("sar_reset: end of run");
        $finish;
    endtask

endmodule
