// Toltap calibration sequencer
`timescale 1ns / 1ps
`include "toltap_knee.svh"

module toltap_sar #(
    // readout map, weights in 1/256 of a code
    parameter int MAP_C1     = `TOLTAP_MAP_C1,
    parameter int MAP_C2     = `TOLTAP_MAP_C2,
    parameter int MAP_OFFSET = `TOLTAP_MAP_OFFSET
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [7:0] code,
    output logic       tap_rst,
    output logic       strobe,
    output logic       sel72,
    output logic [9:0] vt_code,
    output logic [7:0] c1,
    output logic [7:0] c2,
    output logic       done
);

    logic [1:0] sync;
    logic       searching;
    logic [1:0] phase;
    logic [2:0] bit_index;
    logic       finish;
    logic       reset_arm;
    logic       compare_arm;
    logic       reset_clear;
    logic       strobe_arm;

    // synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    wire start      = sync[1] && !searching && !finish && !done;
    wire last_phase = (phase == 2'd2);
    wire decided    = ~cmp;
    wire [7:0] kept = (code & ~(8'd1 << bit_index)) | ({7'd0, decided} << bit_index);
    // Round half up, since the arithmetic shift floors.
    wire signed [23:0] weighted = 24'(MAP_C1) * $signed({16'd0, c1}) + 24'(MAP_C2) * $signed({16'd0, c2})
                                  + 24'(MAP_OFFSET) + 24'sd128;
    wire signed [15:0] mapped = 16'(weighted >>> 8);

    // step the searches on rising edges
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            searching   <= 1'b0;
            phase       <= 2'd0;
            bit_index   <= 3'd7;
            code        <= 8'd0;
            sel72       <= 1'b0;
            c1          <= 8'd0;
            c2          <= 8'd0;
            vt_code     <= 10'd0;
            finish      <= 1'b0;
            done        <= 1'b0;
            reset_arm   <= 1'b0;
            compare_arm <= 1'b0;
        end else if (start) begin
            searching <= 1'b1;
            code      <= 8'h80;
            reset_arm <= 1'b1;
        end else if (searching && !last_phase) begin
            phase       <= phase + 2'd1;
            reset_arm   <= 1'b0;
            compare_arm <= (phase == 2'd1);
        end else if (searching) begin
            phase       <= 2'd0;
            reset_arm   <= 1'b1;
            compare_arm <= 1'b0;
            bit_index   <= bit_index - 3'd1;
            if (bit_index != 3'd0) begin
                code <= kept | (8'd1 << (bit_index - 3'd1));
            end else if (!sel72) begin
                c1    <= kept;
                sel72 <= 1'b1;
                code  <= 8'h80;
            end else begin
                // Leave the tap released while idle, because with the gate at code 0 the
                // chain carries no current, and the attenuator can then be measured alone.
                c2        <= kept;
                code      <= 8'd0;
                reset_arm <= 1'b0;
                searching <= 1'b0;
                finish    <= 1'b1;
            end
        end else if (finish) begin
            vt_code <= (mapped < 0) ? 10'd0 : (mapped > 16'sd1023) ? 10'd1023 : 10'(mapped);
            finish  <= 1'b0;
            done    <= 1'b1;
        end
    end

    // sample the arms on falling edges
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_clear <= 1'b0;
            strobe_arm  <= 1'b0;
        end else begin
            reset_clear <= reset_arm && searching;
            strobe_arm  <= compare_arm;
        end
    end

    // Each pulse is the AND of a rising-edge and a falling-edge register, so only one
    // input moves at any edge and neither output can glitch.
    assign tap_rst = reset_arm & ~reset_clear;
    assign strobe  = compare_arm & strobe_arm;

endmodule
