`timescale 1ns / 1ps

module autreg_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic       start,
    input  logic       load,
    input  logic [4:0] code_in,
    input  logic       decision,
    output logic       en,
    output logic       sel_ref,
    output logic [4:0] trim,
    output logic       busy,
    output logic       done
);

    localparam logic [4:0] RESET_CODE = 5'd16;
    localparam logic [5:0] RUN_OFFSET = 6'd4;

    logic [4:0] trial_bit;
    logic       settling;
    logic       start_previous;
    logic [4:0] resolved;
    logic [5:0] raised;
    logic       reset_n;

    // a low ready (vddl not yet valid) resets exactly as rst_n does
    assign reset_n = rst_n & ready;

    // a high decision means the threshold at this code is above trim_ref
    assign resolved = decision ? (trim & ~trial_bit) : trim;
    assign raised = {1'b0, resolved} + RUN_OFFSET;

    // Every register changes on the falling edge. The comparator decides on
    // the rising edge, so its latched result is read half a period later and
    // a new trial code gets 75 ns of settling before the decision on it.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en <= 1'b0;
            sel_ref <= 1'b0;
            trim <= RESET_CODE;
            busy <= 1'b0;
            done <= 1'b0;
            trial_bit <= 5'b0;
            settling <= 1'b0;
            start_previous <= 1'b0;
        end else begin
            start_previous <= start;

            if (busy) begin
                settling <= ~settling;

                if (!settling) begin
                    if (trial_bit[0]) begin
                        trim <= raised[5] ? 5'd31 : raised[4:0];
                        trial_bit <= 5'b0;
                        busy <= 1'b0;
                        done <= 1'b1;
                        sel_ref <= 1'b0;
                        en <= 1'b1;
                    end else begin
                        trim <= resolved | (trial_bit >> 1);
                        trial_bit <= trial_bit >> 1;
                    end
                end
            end else if (start && !start_previous) begin
                trim <= 5'b10000;
                trial_bit <= 5'b10000;
                settling <= 1'b1;
                busy <= 1'b1;
                done <= 1'b0;
                sel_ref <= 1'b1;
                en <= 1'b0;
            end else if (load) begin
                trim <= code_in;
                done <= 1'b1;
                sel_ref <= 1'b0;
                en <= 1'b1;
            end
        end
    end

endmodule
