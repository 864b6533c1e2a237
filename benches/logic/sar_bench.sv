// Self-checking testbench of solcim_sar around the behavioural column.
`timescale 1ns / 1ps

module sar_bench;

    localparam integer SEED = 20;
    localparam integer RANDOM_CONVERSIONS = 480;
    localparam integer BITSERIAL_VECTORS = 120;
    localparam real    MIN_RESET_SPACING = 40.0;   // ns, reset low before a bottom plate rises
    localparam real    PERIOD = 100.0;             // ns
    localparam integer SUM_FULL = 2047;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        accumulate = 1'b0;
    logic [7:0]  act = 8'd0;
    logic [31:0] weights = 32'd0;
    logic        dec;
    logic [7:0]  act_row;
    logic        eval;
    logic [6:0]  dac;
    logic        rst;
    logic        rstb;
    logic        comp_clk;
    logic [6:0]  code;
    logic [10:0] sum;
    logic        done;
    integer      column_count;

    solcim_sar dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .accumulate (accumulate),
        .act        (act),
        .dec        (dec),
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

    column_model column (
        .weights  (weights),
        .act_row  (act_row),
        .eval     (eval),
        .dac      (dac),
        .rst      (rst),
        .comp_clk (comp_clk),
        .dec      (dec),
        .count    (column_count)
    );

    // CLOCK
    initial forever begin
        #50 clk = 1'b1;
        #50 clk = 1'b0;
    end

    // EXPECTED BEHAVIOUR
    // The expected outputs follow the conversion table, with cycle at -1 while
    // idle. The expected reset takes its new level at each falling edge.
    integer     cycle = -1;
    logic [7:0] act_expected = 8'd0;
    logic [6:0] code_expected = 7'd0;
    integer     sum_expected = 0;
    logic       accumulate_expected = 1'b0;
    integer     saturations = 0;
    logic       rst_expected = 1'b1;
    integer     firings = 0;
    integer     conversions = 0;
    integer     interrupted = 0;
    realtime    last_rise = 0.0;
    realtime    last_fall = 0.0;
    realtime    last_reset = 0.0;

    // FAILURES
    integer failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    task automatic expect_bits(input string name, input logic [7:0] actual, input logic [7:0] expected);
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b (cycle %0d)", name, actual, expected, cycle));
    endtask

    // EXPECTED OUTPUTS
    function automatic integer expected_count();
        integer sum = 0;
        for (int row = 0; row < 8; row++)
            if (act_expected[row])
                sum += weights[4 * row +: 4];
        return sum;
    endfunction

    // Bits above the trial are the count's, the trial bit is set and the rest are clear.
    function automatic logic [6:0] expected_dac(input integer count);
        integer trial_bit;
        if (cycle < 2)
            return 7'd0;
        if (cycle == 9)
            return count[6:0];
        trial_bit = 8 - cycle;
        return (count[6:0] & (7'h7f << (trial_bit + 1))) | (7'd1 << trial_bit);
    endfunction

    task automatic finish_conversion();
        if (firings != 7)
            fail($sformatf("%0d comparator firings in a conversion, expected 7", firings));
        conversions++;
    endtask

    task automatic check_outputs(input logic low_phase);
        integer count = expected_count();
        expect_bits("act_row", act_row, cycle >= 2 ? act_expected : 8'd0);
        expect_bits("eval", eval, cycle >= 2);
        expect_bits("dac", dac, expected_dac(count));
        expect_bits("rst", rst, rst_expected);
        expect_bits("rstb", rstb, !rst_expected);
        expect_bits("comp_clk", comp_clk, low_phase && cycle >= 2 && cycle <= 8);
        expect_bits("done", done, cycle == 9);
        expect_bits("code", code, code_expected);
        if (sum !== sum_expected[10:0])
            fail($sformatf("sum is %0d, expected %0d (cycle %0d)", sum, sum_expected, cycle));
    endtask

    // A sum that reaches 2048 or more stays at 2047.
    task automatic add_to_sum(input integer count);
        if (!accumulate_expected) begin
            sum_expected = count;
        end else if (2 * sum_expected + count > SUM_FULL) begin
            sum_expected = SUM_FULL;
            saturations++;
        end else begin
            sum_expected = 2 * sum_expected + count;
        end
    endtask

    always @(posedge clk) begin
        last_rise = $realtime;
        if (rst_n) begin
            if (cycle == 9)
                finish_conversion();
            if (start && (cycle < 0 || cycle == 9)) begin
                cycle               = 0;
                act_expected        = act;
                accumulate_expected = accumulate;
                firings             = 0;
            end else if (cycle == 9) begin
                cycle = -1;
            end else if (cycle >= 0) begin
                cycle++;
            end
            if (cycle == 9) begin
                code_expected = expected_count();
                add_to_sum(expected_count());
            end
        end
        #25 check_outputs(1'b0);
    end

    always @(negedge clk) begin
        last_fall = $realtime;
        if (rst_n)
            rst_expected = cycle <= 0;
        #25 check_outputs(1'b1);
    end

    // RESET MID-CONVERSION
    always @(negedge rst_n) begin
        last_reset = $realtime;
        if (cycle >= 0)
            interrupted++;
        cycle         = -1;
        code_expected = 7'd0;
        sum_expected  = 0;
        rst_expected  = 1'b1;
        #1;
        if (act_row !== 8'd0 || eval !== 1'b0 || dac !== 7'd0 || rst !== 1'b1 || comp_clk !== 1'b0)
            fail($sformatf("rst_n left act_row %b eval %b dac %b rst %b comp_clk %b",
                           act_row, eval, dac, rst, comp_clk));
    end

    // COMPARATOR FIRINGS
    always @(posedge comp_clk) begin
        firings++;
        if (cycle < 2 || cycle > 8)
            fail($sformatf("comparator fired in cycle %0d", cycle));
    end

    // DONE PULSE
    // One pulse a finished conversion, exactly one cycle wide, unless rst_n
    // cuts it short.
    realtime done_rise = 0.0;
    integer  done_pulses = 0;

    always @(posedge done) begin
        done_rise = $realtime;
        done_pulses++;
    end

    always @(negedge done)
        if ($realtime - done_rise != PERIOD && last_reset <= done_rise)
            fail($sformatf("done was high for %0.1f ns", $realtime - done_rise));

    // EDGES AND RESET SPACING
    // Bottom plates move only at rising edges and the reset only at falling
    // edges, unless rst_n forces them.
    logic [15:0] plates_before = 16'd0;
    realtime     rst_fall = 0.0;
    realtime     reset_spacing = 1.0e9;
    integer      plate_rises = 0;

    always @(negedge rst) rst_fall = $realtime;

    always @(rst)
        if ($realtime != last_fall && $realtime != last_reset)
            fail("rst moved away from a falling edge");

    always @(act_row or eval or dac) begin
        realtime spacing;
        if ($realtime != last_rise && $realtime != last_reset)
            fail("a bottom-plate output moved away from a rising edge");
        if (({act_row, eval, dac} & ~plates_before) != 16'd0) begin
            plate_rises++;
            spacing = rst === 1'b0 ? $realtime - rst_fall : 0.0;
            if (spacing < reset_spacing)
                reset_spacing = spacing;
            if (spacing < MIN_RESET_SPACING)
                fail($sformatf("a bottom plate rose %0.1f ns after the reset fell", spacing));
        end
        plates_before = {act_row, eval, dac};
    end

    // STIMULUS
    integer seed = SEED;

    function automatic integer draw(input integer range);
        return $unsigned($random(seed)) % range;
    endfunction

    function automatic logic [31:0] draw_weights();
        logic [31:0] drawn;
        for (int row = 0; row < 8; row++)
            drawn[4 * row +: 4] = draw(16);
        return drawn;
    endfunction

    // weights that add up to count with every activation set
    function automatic logic [31:0] weights_for(input integer count);
        logic [31:0] built;
        integer left = count;
        for (int row = 0; row < 8; row++) begin
            built[4 * row +: 4] = left > 15 ? 15 : left;
            left -= built[4 * row +: 4];
        end
        return built;
    endfunction

    // Entered 10 ns after the rising edge that begins an idle cycle or cycle 9,
    // where a host launches its inputs; returns at the same point of the
    // conversion's cycle 9, or of an idle cycle after rst_n.
    task automatic convert(input logic [31:0] next_weights, input logic [7:0] next_act,
                           input logic next_accumulate, input integer gap, input integer reset_cycle);
        integer spurious = 1 + draw(8);
        integer offset;
        logic   stopped = 1'b0;
        repeat (gap) begin
            act = draw(256);
            accumulate = draw(2);
            @(posedge clk);
            #10;
        end
        start      = 1'b1;
        act        = next_act;
        accumulate = next_accumulate;
        @(posedge clk);
        #10 weights = next_weights;
        start = 1'b0;

        for (int step = 0; step <= 9 && !stopped; step++) begin
            if (step == reset_cycle) begin
                offset = 5 + draw(31) + 40 * draw(2);
                #(offset) rst_n = 1'b0;
                @(negedge clk);
                #10 rst_n = 1'b1;
                start = 1'b0;
                stopped = 1'b1;
                @(posedge clk);
                #10;
            end else begin
                if (step == 1 || step == 5) begin
                    act = draw(256);
                    accumulate = draw(2);
                end
                if (step == spurious && draw(4) == 0)
                    start = 1'b1;
                else if (step == spurious + 1 || step == 9)
                    start = 1'b0;
                if (step < 9) begin
                    @(posedge clk);
                    #10;
                end
            end
        end
    endtask

    // BIT-SERIAL VECTORS
    // Four-bit activations, four bits a row, converted plane 3 first with
    // accumulate low and planes 2 to 0 back to back with accumulate high.
    // A vector whose plane is cut by rst_n is not compared with its product.
    integer vectors = 0;

    function automatic integer product(input logic [31:0] vector_weights, input logic [31:0] activations);
        integer total = 0;
        for (int row = 0; row < 8; row++)
            total += vector_weights[4 * row +: 4] * activations[4 * row +: 4];
        return total;
    endfunction

    task automatic convert_vector(input logic [31:0] vector_weights, input logic [31:0] activations,
                                  input integer gap, input integer reset_plane);
        logic [7:0] plane_bits;
        for (int plane = 3; plane >= 0; plane--) begin
            for (int row = 0; row < 8; row++)
                plane_bits[row] = activations[4 * row + plane];
            convert(vector_weights, plane_bits, plane != 3, plane == 3 ? gap : 0,
                    plane == reset_plane ? 1 + draw(9) : -1);
        end
        if (reset_plane < 0) begin
            vectors++;
            if (sum !== product(vector_weights, activations))
                fail($sformatf("four-bit vector %h on weights %h gave sum %0d, expected %0d",
                               activations, vector_weights, sum, product(vector_weights, activations)));
        end
    endtask

    initial begin
        integer gap;
        integer reset_cycle;
        integer reset_plane;

        #20 rst_n = 1'b0;
        #200 rst_n = 1'b1;
        @(posedge clk);
        #10;

        // every count once, then random weights and activations
        for (int count = 0; count <= 120; count++)
            convert(weights_for(count), 8'hff, 1'b0, draw(2) == 0 ? 0 : 1 + draw(3), -1);

        for (int index = 0; index < RANDOM_CONVERSIONS; index++) begin
            gap = draw(2) == 0 ? 0 : 1 + draw(4);
            reset_cycle = draw(20) == 0 ? 1 + draw(9) : -1;
            convert(draw_weights(), draw(256), draw(2), gap, reset_cycle);
        end

        // full scale and zero, then vectors drawn from the seed
        convert_vector(32'hffffffff, 32'hffffffff, 1, -1);
        convert_vector(draw_weights(), 32'd0, 0, -1);
        for (int index = 0; index < BITSERIAL_VECTORS; index++) begin
            gap = draw(2) == 0 ? 0 : 1 + draw(4);
            reset_plane = draw(16) == 0 ? draw(4) : -1;
            convert_vector(draw_weights(), draw_weights(), gap, reset_plane);
        end

        // SATURATION
        // Six full-scale planes climb 120, 360, 840, 1800 and then hold 2047;
        // a plane with accumulate low starts afresh.
        for (int plane = 0; plane < 6; plane++)
            convert(32'hffffffff, 8'hff, plane != 0, plane == 0 ? 1 : 0, -1);
        if (sum !== 11'd2047)
            fail($sformatf("six full-scale planes left sum at %0d, expected 2047", sum));
        convert(32'hffffffff, 8'h0f, 1'b0, 0, -1);
        if (sum !== 11'd60)
            fail($sformatf("a plane after saturation left sum at %0d, expected 60", sum));

        repeat (5) @(negedge clk);
        #40;

        $display("sar_bench: %0d conversions, %0d interrupted by rst_n, %0d rising bottom-plate events",
                 conversions, interrupted, plate_rises);
        $display("sar_bench: %0d four-bit vectors compared with their products, %0d saturated sums, %0d done pulses",
                 vectors, saturations, done_pulses);
        if (conversions < 500 || interrupted == 0 || vectors < BITSERIAL_VECTORS / 2 || saturations == 0) begin
            $display("sar_bench: the stimulus missed its plan");
            $fatal(1);
        end
        if (plate_rises == 0) begin
            $display("sar_bench: no bottom plate rose, so the reset spacing has no value");
            $fatal(1);
        end
        $display("failures = %0d", failures);
        $display("reset_spacing_ns = %0.1f", reset_spacing);
        $display("sar_bench: end of run");
        $finish;
    end

endmodule
