`timescale 1ns / 1ps

module autreg_logic_tb;

    // 20 MHz: rising edges at 25 ns + k * 50 ns, falling edges on multiples of 50 ns
    localparam int HALF_PERIOD = 25;
    localparam int PERIOD = 2 * HALF_PERIOD;

    // operating point of the model
    localparam real VREF = 0.9;
    localparam real VIN = 3.3;
    localparam real LOAD = 0.1e-3;
    localparam real VOUT_START = 1.35;

    localparam int CODES = 32;
    localparam int RUN_OFFSET = 4;
    localparam logic [4:0] RESET_CODE = 5'd16;
    localparam int TRIALS = 5;
    localparam int DECISIONS_PER_TRIAL = 2;
    localparam int DECISIONS = TRIALS * DECISIONS_PER_TRIAL;
    localparam int SEARCH_CLOCKS = 16;

    // a full run takes about 3,100 clocks
    localparam int WATCHDOG_CLOCKS = 10000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       vddl_ready = 1'b1;
    logic       start = 1'b0;
    logic       load = 1'b0;
    logic [4:0] code_in = 5'd0;
    logic       preset = 1'b1;
    real        trim_ref = 1.35;
    real        comparator_offset = 0.0;

    logic       en;
    logic       sel_ref;
    logic [4:0] trim;
    logic       busy;
    logic       done;
    logic       decision;
    logic       pulse;

    logic   ready;
    real    r_s1, r_s2, r_s3, r_s4, c_fly, c_out, c_bottom, c_top, c_gate, i_quiescent;
    real    e_clock, e_pulse, t_cmp, t_dead, file_offset, ratio_code0, ratio_step, r_divider;
    real    vout, v_fly, valley, peak, ripple, e_vin, e_vddl, e_load;
    longint clocks, pulses;

    int         passed = 0;
    int         failed = 0;
    logic [4:0] decided [DECISIONS];
    int         decided_count = 0;

    // trim offsets, trim_ref outside the span and reset points
    int  offsets_mv [5] = '{-20, -5, 0, 5, 20};
    int  ends_mv [2] = '{-20, 20};
    real below [3] = '{0.0, 1.0, 1.25};
    real above [3] = '{1.6, 2.0, 3.3};
    int  reset_clocks [4] = '{1, 4, 7, 9};
    int  reset_codes [4] = '{13, 6, 22, 30};
    int  ready_clocks [3] = '{2, 5, 8};
    int  ready_codes [3] = '{19, 3, 27};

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

    autreg_model_params params (
        .ready, .r_s1, .r_s2, .r_s3, .r_s4, .c_fly, .c_out, .c_bottom, .c_top, .c_gate,
        .i_quiescent, .e_clock, .e_pulse, .t_cmp, .t_dead, .offset(file_offset), .ratio_code0,
        .ratio_step, .r_divider
    );

    // the bench drives the comparator offset to sweep it
    autreg_model #(.PERIOD(PERIOD * 1e-9)) model (
        .clk, .en, .sel_ref, .trim, .preset, .vout_preset(VOUT_START),
        .vin(VIN), .vref(VREF), .trim_ref, .i_load(LOAD),
        .r_s1, .r_s2, .r_s3, .r_s4, .c_fly, .c_out, .c_bottom, .c_top, .c_gate, .i_quiescent,
        .e_clock, .e_pulse, .t_cmp, .t_dead, .offset(comparator_offset), .ratio_code0,
        .ratio_step, .r_divider,
        .decision, .pulse, .vout, .v_fly, .valley, .peak, .ripple, .e_vin, .e_vddl, .e_load,
        .clocks, .pulses
    );

    always #HALF_PERIOD clk = ~clk;

    // checks
    task automatic check(input logic condition, input string what);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %0d ns: %s", $time, what);
        end
    endtask

    task automatic check_outputs(input logic expect_en, input logic expect_sel_ref,
                                 input logic [4:0] expect_trim, input logic expect_busy,
                                 input logic expect_done, input string where);
        check({en, sel_ref, trim, busy, done}
                  === {expect_en, expect_sel_ref, expect_trim, expect_busy, expect_done},
              $sformatf("%s: en sel_ref trim busy done = %b %b %b %b %b, expected %b %b %b %b %b",
                        where, en, sel_ref, trim, busy, done, expect_en, expect_sel_ref,
                        expect_trim, expect_busy, expect_done));
    endtask

    task automatic check_reset_values(input string where);
        check_outputs(1'b0, 1'b0, RESET_CODE, 1'b0, 1'b0, where);
    endtask

    // Order of en and sel_ref. Each is read after #0, once every register that moves
    // on this edge holds its new value.
    always @(posedge en) begin
        #0;
        check(sel_ref === 1'b0, "en rose while sel_ref is high");
    end

    always @(posedge sel_ref) begin
        #0;
        check(en === 1'b0, "sel_ref rose while en is high");
    end

    // Sampled 1 ns after each rising edge, once the model has decided. The codes
    // decided on while sel_ref is high are kept for the search that is running.
    always @(posedge clk) begin
        #1;
        if (sel_ref === 1'b1) begin
            if (decided_count < DECISIONS)
                decided[decided_count] = trim;
            decided_count++;
            check(pulse === 1'b0, "the model pulsed while sel_ref is high");
        end
        if (busy === 1'b1)
            check(sel_ref === 1'b1 && en === 1'b0,
                  $sformatf("sel_ref %b and en %b during a search", sel_ref, en));
    end

    // reference
    function automatic real ratio(input int code);
        return ratio_code0 + code * ratio_step;
    endfunction

    // output threshold: the trim_ref at which the decision at this code turns
    function automatic real threshold(input int code, input real offset_value);
        return (VREF - offset_value) / ratio(code);
    endfunction

    // highest code at which the comparator sees trim_ref at or above vref, or 0
    function automatic int expected_code(input real reference, input real offset_value);
        int found;
        found = 0;
        for (int code = 0; code < CODES; code++)
            if (reference * ratio(code) + offset_value >= VREF)
                found = code;
        return found;
    endfunction

    // trial of a search that ends at found: the bits above the trial bit, and the trial bit
    function automatic logic [4:0] trial_code(input int found, input int step);
        int bit_index;
        bit_index = TRIALS - 1 - step;
        return 5'(((found >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index));
    endfunction

    function automatic logic [4:0] run_code(input int found);
        return (found + RUN_OFFSET > CODES - 1) ? 5'(CODES - 1) : 5'(found + RUN_OFFSET);
    endfunction

    // stimulus
    task automatic pulse_start();
        @(posedge clk);
        #5 start = 1'b1;
        @(negedge clk);
        #1 start = 1'b0;
    endtask

    // asynchronous reset between clock edges
    task automatic pulse_reset(input string where);
        @(posedge clk);
        #7 rst_n = 1'b0;
        #1 check_reset_values(where);
        #10 rst_n = 1'b1;
    endtask

    task automatic search(input real reference, input int expected, input string name);
        string decided_text;
        string wanted_text;
        logic  same;
        int    waited;

        trim_ref = reference;
        decided_count = 0;
        pulse_start();
        check_outputs(1'b0, 1'b1, trial_code(expected, 0), 1'b1, 1'b0, {name, ", first trial"});

        waited = 0;
        while (busy === 1'b1 && waited < SEARCH_CLOCKS) begin
            @(negedge clk);
            #1 waited++;
        end
        check(busy === 1'b0, $sformatf("%s: the search did not end within %0d clocks",
                                       name, SEARCH_CLOCKS));

        // each trial code is decided on twice, from the most significant bit down
        same = (decided_count == DECISIONS);
        decided_text = "";
        wanted_text = "";
        for (int index = 0; index < DECISIONS; index++) begin
            wanted_text = {wanted_text, $sformatf(" %0d",
                                                  trial_code(expected, index / DECISIONS_PER_TRIAL))};
            if (index < decided_count) begin
                decided_text = {decided_text, $sformatf(" %0d", decided[index])};
                same &= (decided[index] === trial_code(expected, index / DECISIONS_PER_TRIAL));
            end
        end
        check(same, $sformatf("%s: %0d decisions on codes%s, expected codes%s", name,
                              decided_count, decided_text, wanted_text));

        check_outputs(1'b1, 1'b0, run_code(expected), 1'b0, 1'b1, {name, ", result"});
        #(2 * PERIOD);
        check_outputs(1'b1, 1'b0, run_code(expected), 1'b0, 1'b1, {name, ", result held"});
    endtask

    // code_in is inverted after the load so that a trim that follows it shows
    task automatic load_code(input logic [4:0] code, input string name);
        pulse_reset({name, ", reset before the load"});
        code_in = code;
        @(posedge clk);
        #5 load = 1'b1;
        @(negedge clk);
        #1 load = 1'b0;
        code_in = ~code;
        check_outputs(1'b1, 1'b0, code, 1'b0, 1'b1, {name, ", code loaded"});
        #(2 * PERIOD);
        check_outputs(1'b1, 1'b0, code, 1'b0, 1'b1, {name, ", loaded code held"});
    endtask

    task automatic reset_during_search(input int clocks_in, input real reference,
                                       input int expected, input string name);
        trim_ref = reference;
        pulse_start();
        repeat (clocks_in) @(posedge clk);
        check(busy === 1'b1, {name, ": the search ended before the reset"});
        #7 rst_n = 1'b0;
        #1 check_reset_values({name, ", in reset"});
        @(negedge clk);
        #1 check_reset_values({name, ", reset over a falling edge"});
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        #(4 * PERIOD);
        check_reset_values({name, ", idle after the reset"});
        search(reference, expected, {name, ", new search"});
    endtask

    // Ready low between clock edges, held over falling edges, and raised in the low half of
    // the clock. The outputs are checked after every falling edge until the next search or load.
    task automatic drop_ready(input string name);
        #7 vddl_ready = 1'b0;
        #1 check_reset_values({name, ", ready low"});
        repeat (3) begin
            @(negedge clk);
            #1 check_reset_values({name, ", ready low over a falling edge"});
        end
        #(HALF_PERIOD / 2) vddl_ready = 1'b1;
        repeat (6) begin
            @(negedge clk);
            #1 check_reset_values({name, ", idle after ready rises"});
        end
    endtask

    task automatic ready_during_search(input int clocks_in, input real reference,
                                       input int expected, input string name);
        trim_ref = reference;
        pulse_start();
        repeat (clocks_in) @(posedge clk);
        check(busy === 1'b1, {name, ": the search ended before ready fell"});
        drop_ready(name);
        search(reference, expected, {name, ", new search"});
    endtask

    task automatic ready_after_load(input logic [4:0] code, input string name);
        load_code(code, name);
        @(posedge clk);
        drop_ready(name);
        load_code(code, {name, ", loaded again"});
    endtask

    initial begin : watchdog
        repeat (WATCHDOG_CLOCKS) @(posedge clk);
        $display("FAIL %0d ns: watchdog, the bench did not end within %0d clocks", $time,
                 WATCHDOG_CLOCKS);
        $fatal(1, "watchdog tripped after %0d clocks", WATCHDOG_CLOCKS);
    end

    initial begin : stimulus
        real reference;
        string name;

        wait (ready === 1'b1);

        // reset, and the model's output preset on the first rising edge
        #5 rst_n = 1'b0;
        #1 check_reset_values("in the first reset");
        @(posedge clk);
        #5 preset = 1'b0;
        rst_n = 1'b1;
        #(2 * PERIOD);
        check_reset_values("idle after the first reset");

        // every code of the span at each offset, and the stored code loaded back
        foreach (offsets_mv[index]) begin
            comparator_offset = 1e-3 * offsets_mv[index];
            for (int code = 0; code < CODES; code++) begin
                if (code < CODES - 1)
                    reference = 0.5 * (threshold(code, comparator_offset)
                                       + threshold(code + 1, comparator_offset));
                else
                    reference = threshold(code, comparator_offset)
                              + 0.5 * (threshold(code, comparator_offset)
                                       - threshold(code - 1, comparator_offset));
                name = $sformatf("offset %0d mV, code %0d, trim_ref %.5f V", offsets_mv[index],
                                 code, reference);
                check(expected_code(reference, comparator_offset) == code,
                      {name, ": the reference search gives another code"});
                search(reference, code, name);
                load_code(trim, {name, ", stored"});
            end
        end

        // every code through the load port
        for (int code = 0; code < CODES; code++)
            load_code(5'(code), $sformatf("load of code %0d", code));

        // trim_ref beyond both ends of the span
        foreach (ends_mv[index]) begin
            comparator_offset = 1e-3 * ends_mv[index];
            foreach (below[point]) begin
                name = $sformatf("offset %0d mV, trim_ref %.2f V below the span", ends_mv[index],
                                 below[point]);
                check(expected_code(below[point], comparator_offset) == 0,
                      {name, ": the reference search gives another code"});
                search(below[point], 0, name);
            end
            foreach (above[point]) begin
                name = $sformatf("offset %0d mV, trim_ref %.2f V above the span", ends_mv[index],
                                 above[point]);
                check(expected_code(above[point], comparator_offset) == CODES - 1,
                      {name, ": the reference search gives another code"});
                search(above[point], CODES - 1, name);
            end
        end

        // reset at several points of a search, then a new search
        comparator_offset = 0.0;
        foreach (reset_codes[index]) begin
            reference = 0.5 * (threshold(reset_codes[index], 0.0)
                               + threshold(reset_codes[index] + 1, 0.0));
            reset_during_search(reset_clocks[index], reference, reset_codes[index],
                                $sformatf("reset %0d clocks into a search for code %0d",
                                          reset_clocks[index], reset_codes[index]));
        end

        // ready low in the middle of a search and after a load, then a new search or load
        foreach (ready_codes[index]) begin
            reference = 0.5 * (threshold(ready_codes[index], 0.0)
                               + threshold(ready_codes[index] + 1, 0.0));
            ready_during_search(ready_clocks[index], reference, ready_codes[index],
                                $sformatf("ready low %0d clocks into a search for code %0d",
                                          ready_clocks[index], ready_codes[index]));
        end
        ready_after_load(5'd11, "ready low after a load of code 11");
        ready_after_load(5'd31, "ready low after a load of code 31");

        $display("logic bench: %0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
