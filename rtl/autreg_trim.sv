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
    logic       loaded;
    logic       clock_enable;
    logic       clock_inverted;
    logic       gated_clock;
    logic       register_clock;

    // a low ready (vddl not yet valid) resets exactly as rst_n does
    assign reset_n = rst_n & ready;

    // The clock runs through a search, while start differs from its last sampled level and
    // while a load would still change the state. A load held high stops the clock once its
    // code is in, and a new code_in starts it again.
    assign loaded = trim == code_in && done && en && !sel_ref;
    assign clock_enable = busy || start != start_previous || (load && !loaded);

    // The gate's latch is open while its clock input is low. Fed with the inverted clock, it
    // opens at the rising edge, after which start, load and code_in change, and closes at the
    // falling edge, where the registers take them. The inverters are the kit's cells in
    // synthesis, so that the second one is not folded into the registers and the tree still
    // reaches them with clk upright.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__clkinv_1 clock_inverter (
        .A(clk),
        .Y(clock_inverted)
    );

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK(clock_inverted),
        .GATE(clock_enable),
        .GCLK(gated_clock)
    );

    sky130_fd_sc_hd__clkinv_1 register_clock_inverter (
        .A(gated_clock),
        .Y(register_clock)
    );
`else
    logic enable_latched;

    assign clock_inverted = ~clk;

    always_latch begin
        if (!clock_inverted)
            enable_latched = clock_enable;
    end

    assign gated_clock = clock_inverted & enable_latched;
    assign register_clock = ~gated_clock;
`endif

    // a high decision means the threshold at this code is above trim_ref
    assign resolved = decision ? (trim & ~trial_bit) : trim;
    assign raised = {1'b0, resolved} + RUN_OFFSET;

    // Every register changes on the falling edge. The comparator decides on
    // the rising edge, so its latched result is read half a period later and
    // a new trial code gets 75 ns of settling before the decision on it.
    always_ff @(negedge register_clock or negedge reset_n) begin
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
