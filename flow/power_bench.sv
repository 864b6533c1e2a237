// Gate-level workloads for the logic's power, one 10 us period after another.
`timescale 1ns / 1ps

module power_bench;

    localparam int PERIOD_NS = 100;
    localparam int CONVERSION_CYCLES = 100;      // 100 kS/s in binary use
    localparam int PERIODS = 8;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        accumulate = 1'b0;
    logic [7:0]  act = 8'd0;
    logic        dec = 1'b0;
    wire  [7:0]  act_row;
    wire  [6:0]  dac;
    wire  [6:0]  code;
    wire  [10:0] sum;
    wire         eval, rst, rstb, comp_clk, done;
    integer      seed = 11;
    int          planes;
    int          finished = 0;
    string       vcd;

    solcim_sar dut (
        .clk(clk), .rst_n(rst_n), .start(start), .accumulate(accumulate), .act(act), .dec(dec),
        .act_row(act_row), .eval(eval), .dac(dac), .rst(rst), .rstb(rstb),
        .comp_clk(comp_clk), .code(code), .sum(sum), .done(done)
    );

    always #(PERIOD_NS / 2) clk = !clk;

    // COMPARATOR
    // The decision settles 20 ns after the comparator fires and holds through reset.
    always @(posedge comp_clk) dec <= #20 $random(seed) & 1;

    always @(posedge clk) if (done === 1'b1) finished++;

    // WORKLOADS
    // +planes=1: one binary conversion a period, accumulate low.
    // +planes=4: a four-bit vector a period, four conversions back to back,
    // plane 3 with accumulate low and the others with it high.
    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd= given");
        if (!$value$plusargs("planes=%d", planes) || !(planes == 1 || planes == 4))
            $fatal(1, "+planes= must be 1 or 4");

        // RESET
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (CONVERSION_CYCLES - 3) @(negedge clk);

        // The dump holds whole periods, from one rising edge to another. The
        // inputs change 10 ns after a rising edge, as a host's flops launch them.
        @(posedge clk);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        repeat (PERIODS) begin
            for (int plane = 0; plane < planes; plane++) begin
                #10 start = 1'b1;
                accumulate = plane != 0;
                act = $random(seed);
                @(posedge clk);
                #10 start = 1'b0;
                accumulate = 1'b0;
                act = 8'd0;
                @(posedge clk);
                repeat (plane < planes - 1 ? 8 : CONVERSION_CYCLES - 10 * (planes - 1) - 2) @(posedge clk);
            end
        end
        $dumpflush;
        if (finished != PERIODS * planes) $fatal(1, "%0d conversions finished of %0d", finished, PERIODS * planes);
        $display("conversions = %0d", finished);
        $finish;
    end

endmodule
