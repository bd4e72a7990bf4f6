`timescale 1ns / 1ps

module autreg_trim_tb;

    // clock: rising edges at 25 ns + k * 50 ns, falling edges on multiples of 50 ns
    localparam int HALF_PERIOD = 25;
    localparam int PERIOD = 2 * HALF_PERIOD;

    // divider and comparator stand-in, in microvolts at the output
    localparam int THRESHOLD_AT_ZERO = 1293500;
    localparam int THRESHOLD_STEP = 4100;
    localparam int TRIM_REFERENCE = 1350000;

    // A decision on a code younger than this is returned inverted, as an
    // unsettled tap could give, so reading the decision one clock early fails.
    localparam int SETTLE_TIME = 60;
    localparam int RESOLVE_TIME = 2;

    // the start edge, then two clocks for each of the five trials
    localparam int SEARCH_EDGES = 11;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       ready = 1'b1;
    logic       start = 1'b0;
    logic       load = 1'b0;
    logic [4:0] code_in = 5'd0;
    logic       decision = 1'b0;
    logic       en;
    logic       sel_ref;
    logic [4:0] trim;
    logic       busy;
    logic       done;
    wire  [8:0] cosim_out;

    int  offset = 0;
    time code_changed = 0;
    int  passed = 0;
    int  failed = 0;
    int  unknown_after_reset = 0;
    int  gated_edges = 0;

    autreg_trim dut (
        .clk(clk),
        .rst_n(rst_n),
        .ready(ready),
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

    autreg_trim_cosim cosim (
        .digital_in({clk, rst_n, ready, start, load, code_in, decision}),
        .digital_out(cosim_out)
    );

    always #HALF_PERIOD clk = ~clk;

    // comparator stand-in
    function automatic logic threshold_above(input logic [4:0] code);
        return THRESHOLD_AT_ZERO + THRESHOLD_STEP * int'(code) + offset > TRIM_REFERENCE;
    endfunction

    always @(trim or sel_ref) code_changed = $time;

    always @(posedge clk) begin : comparator
        logic answer;
        answer = sel_ref ? threshold_above(trim) : 1'b1;
        if ($time - code_changed < SETTLE_TIME)
            answer = ~answer;
        decision = 1'bx;
        #RESOLVE_TIME decision = answer;
    end

    // edges that reach the registers through the behavioural clock gate
    always @(negedge dut.register_clock) gated_edges++;

    // outputs move on falling edges only
    always @(en or sel_ref or trim or busy or done) begin
        if (rst_n === 1'b1 && ready === 1'b1 && $time % PERIOD != 0) begin
            failed++;
            $display("FAIL %0t ns: outputs changed away from a falling clock edge", $time);
        end
    end

    // checks
    task automatic check(input logic condition, input string what);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %0t ns: %s", $time, what);
        end
    endtask

    task automatic check_outputs(input logic expect_en, input logic expect_sel_ref,
                                 input logic [4:0] expect_trim, input logic expect_busy,
                                 input logic expect_done, input string where);
        logic [8:0] expected;
        expected = {expect_en, expect_sel_ref, expect_trim, expect_busy, expect_done};
        check({en, sel_ref, trim, busy, done} === expected,
              $sformatf("%s: en sel_ref trim busy done = %b %b %b %b %b, expected %b %b %b %b %b",
                        where, en, sel_ref, trim, busy, done, expect_en, expect_sel_ref,
                        expect_trim, expect_busy, expect_done));
        check(cosim_out === expected,
              $sformatf("%s: cosim wrapper gives %b, expected %b", where, cosim_out, expected));
    endtask

    function automatic int count_unknown(input logic [8:0] value);
        int count = 0;
        for (int i = 0; i < 9; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    function automatic logic [4:0] trial_code(input logic [4:0] found, input int step);
        int bit_index;
        int above;
        bit_index = 4 - step;
        above = 31 & ~((2 << bit_index) - 1);
        return 5'((int'(found) & above) | (1 << bit_index));
    endfunction

    function automatic logic [4:0] reference_code(input int offset_value);
        logic [4:0] found = 5'd0;
        for (int code = 0; code < 32; code++)
            if (THRESHOLD_AT_ZERO + THRESHOLD_STEP * code + offset_value <= TRIM_REFERENCE)
                found = 5'(code);
        return found;
    endfunction

    // stimulus
    task automatic pulse_reset();
        @(posedge clk);
        #3 rst_n = 1'b0;
        #1 check_outputs(1'b0, 1'b0, 5'd16, 1'b0, 1'b0, "during reset");
        #4 rst_n = 1'b1;
    endtask

    // Ready is held low over three falling edges with start and load pulsed, then raised
    // between edges, and the outputs must stay at reset until a search or a load.
    task automatic hold_ready_low(input string name);
        code_in = 5'd27;
        for (int edge_count = 0; edge_count < 3; edge_count++) begin
            @(posedge clk);
            #5 start = 1'b1;
            load = 1'b1;
            @(negedge clk);
            #1 start = 1'b0;
            load = 1'b0;
            check_outputs(1'b0, 1'b0, 5'd16, 1'b0, 1'b0, {name, ", held over a falling edge"});
        end
        #12 ready = 1'b1;
        for (int edge_count = 0; edge_count < 12; edge_count++) begin
            @(negedge clk);
            #1 check_outputs(1'b0, 1'b0, 5'd16, 1'b0, 1'b0, {name, ", idle after ready rises"});
        end
    endtask

    task automatic count_edges(input int clocks, input int expected, input string name);
        int edges_at_start;
        edges_at_start = gated_edges;
        #(clocks * PERIOD);
        check(gated_edges - edges_at_start == expected,
              $sformatf("%s: %0d register clock edges in %0d clocks, expected %0d", name,
                        gated_edges - edges_at_start, clocks, expected));
    endtask

    task automatic run_trim(input int offset_value, input logic [4:0] found, input string name);
        logic [4:0] final_code;
        final_code = int'(found) + 4 > 31 ? 5'd31 : found + 5'd4;
        offset = offset_value;

        @(posedge clk);
        #5 start = 1'b1;
        @(negedge clk);
        #1 start = 1'b0;

        for (int step = 0; step < 5; step++) begin
            check_outputs(1'b0, 1'b1, trial_code(found, step), 1'b1, 1'b0,
                          $sformatf("%s, trial %0d", name, step));
            #PERIOD;
            check_outputs(1'b0, 1'b1, trial_code(found, step), 1'b1, 1'b0,
                          $sformatf("%s, trial %0d held", name, step));
            #PERIOD;
        end

        check_outputs(1'b1, 1'b0, final_code, 1'b0, 1'b1, $sformatf("%s, final", name));
        #(3 * PERIOD);
        check_outputs(1'b1, 1'b0, final_code, 1'b0, 1'b1, $sformatf("%s, final held", name));
    endtask

    task automatic load_code(input logic [4:0] code, input string name);
        code_in = code;
        @(posedge clk);
        #5 load = 1'b1;
        @(negedge clk);
        #1 load = 1'b0;
        check_outputs(1'b1, 1'b0, code, 1'b0, 1'b1, name);
        #(3 * PERIOD);
        check_outputs(1'b1, 1'b0, code, 1'b0, 1'b1, {name, ", held"});
    endtask

    // failure times in whole nanoseconds, not the 1 ps precision
    initial $timeformat(-9, 0, "", 0);

    initial begin : watchdog
        #2ms;
        failed++;
        $display("FAIL %0t ns: the testbench did not finish", $time);
        $display("logic: %0d passed, %0d failed", passed, failed);
        $stop(0);
    end

    initial begin : stimulus
        logic [4:0] stored;
        int         edges_before;

        // reset with the clock low and no edge
        #5 rst_n = 1'b0;
        #1;
        unknown_after_reset = count_unknown({en, sel_ref, trim, busy, done})
                            + count_unknown(cosim_out);
        check(unknown_after_reset == 0, "unknown output after reset");
        check_outputs(1'b0, 1'b0, 5'd16, 1'b0, 1'b0, "after reset");
        #(2 * PERIOD);
        check_outputs(1'b0, 1'b0, 5'd16, 1'b0, 1'b0, "held in reset");
        rst_n = 1'b1;
        #(2 * PERIOD);
        check_outputs(1'b0, 1'b0, 5'd16, 1'b0, 1'b0, "idle after reset");

        // known answers, both ends of the span and exact thresholds
        run_trim(60000, 5'd0, "offset +60 mV");
        run_trim(52000, 5'd1, "offset +52 mV");
        run_trim(13000, 5'd10, "offset +13 mV");
        run_trim(3201, 5'd12, "threshold just above at code 13");
        run_trim(3200, 5'd13, "threshold equal at code 13");
        run_trim(0, 5'd13, "no offset");
        run_trim(-9099, 5'd15, "threshold just above at code 16");
        run_trim(-9100, 5'd16, "threshold equal at code 16");
        run_trim(-30000, 5'd21, "offset -30 mV");
        run_trim(-55000, 5'd27, "offset -55 mV");
        run_trim(-60000, 5'd28, "offset -60 mV");
        run_trim(-70000, 5'd30, "offset -70 mV");
        run_trim(-80000, 5'd31, "offset -80 mV");

        // sweep against the reference search
        for (int millivolts = -200; millivolts <= 200; millivolts += 3)
            run_trim(1000 * millivolts, reference_code(1000 * millivolts),
                     $sformatf("sweep %0d mV", millivolts));

        // start held high begins one trim only
        offset = 0;
        @(posedge clk);
        #5 start = 1'b1;
        #(12 * PERIOD);
        check_outputs(1'b1, 1'b0, 5'd17, 1'b0, 1'b1, "start held high, after the trim");
        #(4 * PERIOD);
        check_outputs(1'b1, 1'b0, 5'd17, 1'b0, 1'b1, "start held high, no second trim");
        start = 1'b0;

        // trim, read, reset, load the same value
        pulse_reset();
        run_trim(-30000, 5'd21, "trim before store");
        stored = trim;
        check(stored === 5'd25, $sformatf("stored code %0d, expected 25", stored));
        pulse_reset();
        load_code(stored, "load of the stored code");
        check(trim === stored, "trim after load differs from the stored code");

        pulse_reset();
        run_trim(-80000, 5'd31, "saturated trim before store");
        stored = trim;
        pulse_reset();
        load_code(stored, "load of a saturated code");

        load_code(5'b01010, "load of 01010");
        load_code(5'b00001, "load of 00001");
        load_code(5'b10000, "load of 10000");

        // load is ignored during a trim
        pulse_reset();
        code_in = 5'd3;
        fork
            run_trim(0, 5'd13, "trim with load pulsed");
            begin
                #(4 * PERIOD) load = 1'b1;
                #(2 * PERIOD) load = 1'b0;
            end
        join

        // asynchronous reset during a trim and after it
        @(posedge clk);
        #5 start = 1'b1;
        #(4 * PERIOD) start = 1'b0;
        check(busy === 1'b1, "busy during the trim before reset");
        #7 rst_n = 1'b0;
        #1 check_outputs(1'b0, 1'b0, 5'd16, 1'b0, 1'b0, "reset during a trim");
        #(PERIOD + 20) rst_n = 1'b1;
        #(12 * PERIOD);
        check_outputs(1'b0, 1'b0, 5'd16, 1'b0, 1'b0, "no trim resumes after reset");
        run_trim(0, 5'd13, "trim after an aborted one");
        #13 rst_n = 1'b0;
        #1 check_outputs(1'b0, 1'b0, 5'd16, 1'b0, 1'b0, "reset after a trim");
        #(PERIOD) rst_n = 1'b1;

        // ready low resets as rst_n does, during a trim and after a load, and start and load
        // pulsed while it is low are ignored
        @(posedge clk);
        #5 start = 1'b1;
        #(4 * PERIOD) start = 1'b0;
        check(busy === 1'b1, "busy during the trim before ready falls");
        #7 ready = 1'b0;
        #1 check_outputs(1'b0, 1'b0, 5'd16, 1'b0, 1'b0, "ready low during a trim");
        hold_ready_low("ready low during a trim");
        run_trim(0, 5'd13, "trim after ready returns");

        load_code(5'd9, "load before ready falls");
        #13 ready = 1'b0;
        #1 check_outputs(1'b0, 1'b0, 5'd16, 1'b0, 1'b0, "ready low after a load");
        hold_ready_low("ready low after a load");
        load_code(5'd9, "load after ready returns");

        // the clock stops outside a search or a load
        pulse_reset();
        count_edges(20, 0, "idle after reset");
        edges_before = gated_edges;
        run_trim(0, 5'd13, "trim with edges counted");
        check(gated_edges - edges_before == SEARCH_EDGES,
              $sformatf("a trim takes %0d register clock edges, expected %0d",
                        gated_edges - edges_before, SEARCH_EDGES));
        count_edges(20, 0, "idle after a trim");

        // a load held high takes its code, stops the clock, and takes a new code_in
        code_in = 5'd6;
        @(posedge clk);
        #5 load = 1'b1;
        @(negedge clk);
        #1 check_outputs(1'b1, 1'b0, 5'd6, 1'b0, 1'b1, "load held high, first code");
        count_edges(20, 0, "load held high, code unchanged");
        @(posedge clk);
        #7 code_in = 5'd23;
        @(negedge clk);
        #1 check_outputs(1'b1, 1'b0, 5'd23, 1'b0, 1'b1, "load held high, new code_in");
        count_edges(20, 0, "load held high, new code unchanged");
        load = 1'b0;
        count_edges(5, 0, "load released");

        // start and load raised while the clock is low act at the next falling edge only
        pulse_reset();
        @(negedge clk);
        #10 start = 1'b1;
        @(posedge clk);
        #1 check_outputs(1'b0, 1'b0, 5'd16, 1'b0, 1'b0, "start raised with the clock low, before the edge");
        @(negedge clk);
        #1 check_outputs(1'b0, 1'b1, 5'd16, 1'b1, 1'b0, "start raised with the clock low, after the edge");
        start = 1'b0;
        #(12 * PERIOD);
        code_in = 5'd2;
        @(negedge clk);
        #10 load = 1'b1;
        @(posedge clk);
        #1 check(trim !== 5'd2, "load raised with the clock low acted before the edge");
        @(negedge clk);
        #1 check_outputs(1'b1, 1'b0, 5'd2, 1'b0, 1'b1, "load raised with the clock low, after the edge");
        load = 1'b0;

        // start held high after its trim, and start low again
        @(posedge clk);
        #5 start = 1'b1;
        #(12 * PERIOD);
        count_edges(20, 0, "start held high after its trim");
        start = 1'b0;
        count_edges(20, 1, "start low again");

        $display("reset: %0d unknown outputs", unknown_after_reset);
        $display("logic: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $stop(0);
        $finish(0);
    end

endmodule
