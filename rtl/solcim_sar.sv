// Conversion control of the Solcim column, ten clock cycles a conversion.
`timescale 1ns / 1ps

module solcim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] act,
    input  logic       dec,       // 1 when the column plate is above the DAC plate
    output logic [7:0] act_row,
    output logic       eval,
    output logic [6:0] dac,
    output logic       rst,
    output logic       rstb,
    output logic       comp_clk,
    output logic [6:0] code,
    output logic       done
);

    logic       busy;
    logic [3:0] cycle;
    logic [7:0] act_held;
    logic [6:0] trial;            // one-hot bit under test
    logic       fire;
    logic       accept;

    assign accept = start && (!busy || cycle == 4'd9);

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy     <= 1'b0;
            cycle    <= 4'd0;
            act_held <= 8'd0;
        end else if (accept) begin
            busy     <= 1'b1;
            cycle    <= 4'd0;
            act_held <= act;
        end else if (busy && cycle == 4'd9) begin
            busy     <= 1'b0;
            cycle    <= 4'd0;
        end else if (busy) begin
            cycle    <= cycle + 4'd1;
        end
    end

    // PLATES AND SEARCH
    // Activations, eval and the DAC bits fall at the edge that ends cycle 9,
    // so the plates return to ground before the column idles.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            act_row <= 8'd0;
            eval    <= 1'b0;
            dac     <= 7'd0;
            trial   <= 7'd0;
            code    <= 7'd0;
            done    <= 1'b0;
        end else begin
            done <= 1'b0;
            if (!busy || cycle == 4'd9 || cycle == 4'd0) begin
                act_row <= 8'd0;
                eval    <= 1'b0;
                dac     <= 7'd0;
                trial   <= 7'd0;
            end else if (cycle == 4'd1) begin
                act_row <= act_held;
                eval    <= 1'b1;
                dac     <= 7'b1000000;
                trial   <= 7'b1000000;
            end else begin
                dac   <= (dec ? dac : dac & ~trial) | (trial >> 1);
                trial <= trial >> 1;
                if (cycle == 4'd8) begin
                    code <= dec ? dac : dac & ~trial;
                    done <= 1'b1;
                end
            end
        end
    end

    // RESET AND COMPARATOR CLOCK
    // The reset rises mid-cycle 0 and falls mid-cycle 1, half a cycle apart
    // from every bottom-plate edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) rst <= 1'b1;
        else        rst <= !busy || cycle == 4'd0;
    end

    assign rstb = !rst;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) fire <= 1'b0;
        else        fire <= accept ? 1'b0 : busy && cycle >= 4'd1 && cycle <= 4'd7;
    end

    // fire changes only while clk is high, so the gate cannot glitch
    assign comp_clk = fire && !clk;

endmodule
