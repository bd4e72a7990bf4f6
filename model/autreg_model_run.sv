`timescale 1ns / 1ps

// Runs the model at one operating point and prints its figures over a window after settling.
// Plusargs: params, vin, code, load (A) or load_low, load_high and step_cycles for a
// square load, vout_start, settle and cycles (clock counts), and trace=FILE for a record of
// every rising edge.
module autreg_model_run;

    localparam real PERIOD = 50e-9;
    localparam real VREF = 0.9;

    logic       clk = 1'b0;
    logic       preset = 1'b1;
    logic [4:0] trim;
    real        vin, i_load, load_low, load_high, vout_start;
    int         code, settle, cycles, step_cycles, trace;
    string      trace_path;

    logic ready, decision, pulse;
    real  r_s1, r_s2, r_s3, r_s4, c_fly, c_out, c_bottom, c_top, c_gate, i_quiescent;
    real  e_clock, e_pulse, t_cmp, t_dead, offset, ratio_code0, ratio_step, r_divider;
    real  vout, v_fly, valley, peak, ripple, e_vin, e_vddl, e_load;
    longint clocks, pulses;

    autreg_model_params params (.*);

    autreg_model #(.PERIOD(PERIOD)) model (
        .clk, .en(1'b1), .sel_ref(1'b0), .trim, .preset, .vout_preset(vout_start),
        .vin, .vref(VREF), .trim_ref(0.0), .i_load,
        .r_s1, .r_s2, .r_s3, .r_s4, .c_fly, .c_out, .c_bottom, .c_top, .c_gate, .i_quiescent,
        .e_clock, .e_pulse, .t_cmp, .t_dead, .offset, .ratio_code0, .ratio_step, .r_divider,
        .decision, .pulse, .vout, .v_fly, .valley, .peak, .ripple, .e_vin, .e_vddl, .e_load,
        .clocks, .pulses
    );

    function automatic real required_real(input string name);
        real value;
        if (!$value$plusargs({name, "=%g"}, value))
            $fatal(1, "model run: +%s is missing or not a number", name);
        return value;
    endfunction

    function automatic int required_int(input string name);
        int value;
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "model run: +%s is missing or not a number", name);
        return value;
    endfunction

    initial begin
        real    start_vin, start_vddl, start_load, vout_sum, valley_low, valley_high, ripple_high;
        longint start_pulses;
        int     valleys;

        vin = required_real("vin");
        vout_start = required_real("vout_start");
        code = required_int("code");
        settle = required_int("settle");
        cycles = required_int("cycles");
        if (code < 0 || code > 31 || settle < 0 || cycles < 1)
            $fatal(1, "model run: code, settle or cycles out of range");
        trim = code[4:0];

        // constant or square load
        if ($test$plusargs("load=")) begin
            load_low = required_real("load");
            load_high = load_low;
            step_cycles = cycles + settle;
        end else begin
            load_low = required_real("load_low");
            load_high = required_real("load_high");
            step_cycles = required_int("step_cycles");
            if (step_cycles < 1)
                $fatal(1, "model run: step_cycles out of range");
        end
        i_load = load_low;

        trace = 0;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0)
                $fatal(1, "model run: cannot write %s", trace_path);
            $fdisplay(trace, "time_us load_ma vout_v pulse valley_v");
        end

        wait (ready);

        // preset on the first edge; each edge is read 1 ns after it, once the model has acted
        #24 clk = 1'b1;
        #25 clk = 1'b0;
        #1 preset = 1'b0;

        for (int cycle = 0; cycle < settle + cycles; cycle++) begin
            if (cycle == settle) begin
                start_vin = e_vin;
                start_vddl = e_vddl;
                start_load = e_load;
                start_pulses = pulses;
                vout_sum = 0.0;
                valley_low = 1e9;
                valley_high = -1e9;
                ripple_high = 0.0;
                valleys = 0;
            end
            i_load = ((cycle / step_cycles) % 2 == 0) ? load_low : load_high;
            #24 clk = 1'b1;
            #1;
            if (trace != 0)
                $fdisplay(trace, "%.4f %.4f %.6f %0d %.6f", ($realtime - 1.0) / 1000.0, 1e3 * i_load, vout, pulse, valley);
            if (cycle >= settle && pulse) begin
                valleys++;
                valley_low = (valley < valley_low) ? valley : valley_low;
                valley_high = (valley > valley_high) ? valley : valley_high;
                if (valleys > 1)
                    ripple_high = (ripple > ripple_high) ? ripple : ripple_high;
            end
            #24 clk = 1'b0;
            #1;
            if (cycle >= settle)
                vout_sum += vout;
        end

        if (valleys < 2)
            $fatal(1, "model run: fewer than two pulses in the window");
        $display("model_efficiency_pct = %.4f", 100.0 * (e_load - start_load) / (e_vin - start_vin + e_vddl - start_vddl));
        $display("model_vout_mean_v = %.5f", vout_sum / cycles);
        $display("model_valley_min_v = %.5f", valley_low);
        $display("model_valley_max_v = %.5f", valley_high);
        $display("model_ripple_max_mv = %.3f", 1e3 * ripple_high);
        $display("model_pulse_rate_mhz = %.4f", (pulses - start_pulses) / (cycles * PERIOD) / 1e6);
        $display("model_input_uw = %.3f", 1e6 * (e_vin - start_vin) / (cycles * PERIOD));
        $display("model_logic_uw = %.3f", 1e6 * (e_vddl - start_vddl) / (cycles * PERIOD));
        if (!(model.trim_step() > 0.0))
            $fatal(1, "model run: the threshold does not rise with the code");
        $display("model_trim_step_mv = %.4f", 1e3 * model.trim_step());
        if (trace != 0)
            $fclose(trace);
        $finish;
    end

endmodule
