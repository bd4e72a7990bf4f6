`timescale 1ns / 1ps

module autreg_reset_tb;

    localparam int HALF_PERIOD = 25;
    localparam int PERIOD = 2 * HALF_PERIOD;
    localparam int RESET_CLOCKS = 3;
    localparam int WATCHDOG_CLOCKS = 100;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       vddl_ready;
    logic       start;
    logic       load;
    logic [4:0] code_in;
    logic       preset;

    logic       en;
    logic       sel_ref;
    logic [4:0] trim;
    logic       busy;
    logic       done;
    logic       decision;
    logic       pulse;

    logic       held_en;
    logic       held_sel_ref;
    logic [4:0] held_trim;
    logic       held_busy;
    logic       held_done;

    logic   ready;
    real    r_s1, r_s2, r_s3, r_s4, c_fly, c_out, c_bottom, c_top, c_gate, i_quiescent;
    real    e_clock, e_pulse, t_cmp, t_dead, offset, ratio_code0, ratio_step, r_divider;
    real    vout, v_fly, valley, peak, ripple, e_vin, e_vddl, e_load;
    longint clocks, pulses;

    autreg_trim dut (
        .clk(clk),
        .rst_n(rst_n),
        .ready(vddl_ready),
        .start(start),
        .load(load),
        .code_in(code_in),
        .decision(decision),
        .en(en),
        .sel_ref(sel_ref),
        .trim(trim),
        .busy(busy),
        .done(done)
    );

    // a second copy held by ready alone, with rst_n unknown throughout
    autreg_trim held_by_ready (
        .clk(clk),
        .rst_n(1'bx),
        .ready(rst_n),
        .start(start),
        .load(load),
        .code_in(code_in),
        .decision(decision),
        .en(held_en),
        .sel_ref(held_sel_ref),
        .trim(held_trim),
        .busy(held_busy),
        .done(held_done)
    );

    autreg_model_params params (.*);

    autreg_model #(.PERIOD(PERIOD * 1e-9)) model (
        .clk, .en, .sel_ref, .trim, .preset, .vout_preset(1.35),
        .vin(3.3), .vref(0.9), .trim_ref(1.35), .i_load(0.1e-3),
        .r_s1, .r_s2, .r_s3, .r_s4, .c_fly, .c_out, .c_bottom, .c_top, .c_gate, .i_quiescent,
        .e_clock, .e_pulse, .t_cmp, .t_dead, .offset, .ratio_code0, .ratio_step, .r_divider,
        .decision, .pulse, .vout, .v_fly, .valley, .peak, .ripple, .e_vin, .e_vddl, .e_load,
        .clocks, .pulses
    );

    always #HALF_PERIOD clk = ~clk;

    function automatic int count_unknown(input logic [19:0] value);
        int count;
        count = 0;
        for (int index = 0; index < 20; index++)
            if (value[index] !== 1'b0 && value[index] !== 1'b1)
                count++;
        return count;
    endfunction

    initial begin : watchdog
        repeat (WATCHDOG_CLOCKS) @(posedge clk);
        $fatal(1, "watchdog tripped after %0d clocks", WATCHDOG_CLOCKS);
    end

    // Every logic input is unknown before and during the reset, and the clock runs, so
    // the model decides on what the trim logic gives in reset. The first copy is reset by
    // rst_n with ready unknown, the second by ready with rst_n unknown. The outputs are
    // read while reset is still asserted, after its third rising edge.
    initial begin : stimulus
        logic [19:0] outputs;

        rst_n = 1'bx;
        vddl_ready = 1'bx;
        start = 1'bx;
        load = 1'bx;
        code_in = 5'bx;
        preset = 1'bx;
        wait (ready === 1'b1);

        #5 rst_n = 1'b0;
        repeat (RESET_CLOCKS) @(posedge clk);
        #1 outputs = {en, sel_ref, trim, busy, done, decision, pulse,
                      held_en, held_sel_ref, held_trim, held_busy, held_done};
        $display("outputs after reset: en %b sel_ref %b trim %b busy %b done %b decision %b pulse %b",
                 en, sel_ref, trim, busy, done, decision, pulse);
        $display("held by ready: en %b sel_ref %b trim %b busy %b done %b",
                 held_en, held_sel_ref, held_trim, held_busy, held_done);
        $display("reset: %0d unknown of %0d output bits", count_unknown(outputs), $bits(outputs));
        $finish(0);
    end

endmodule
