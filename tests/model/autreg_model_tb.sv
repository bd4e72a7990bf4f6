`timescale 1ns / 1ps

module autreg_model_tb;

    localparam real PERIOD = 50e-9;
    localparam real FREQUENCY = 1.0 / PERIOD;
    localparam real FLYING = 146e-12;
    localparam real VIN = 3.3;
    localparam real LOAD = 1e-3;

    logic       clk = 1'b0;
    logic       en = 1'b1;
    logic       sel_ref = 1'b1;
    logic [4:0] trim = 5'd16;
    logic       preset = 1'b0;
    real        vout_preset = 0.0;
    real        trim_ref = 0.0;
    real        i_load = LOAD;

    real r_s1 = 50.0, r_s2 = 50.0, r_s3 = 50.0, r_s4 = 50.0;
    real c_out = 1e4 * FLYING;
    real c_bottom = 0.0, c_top = 0.0, c_gate = 0.0, i_quiescent = 0.0;
    real e_clock = 0.0, e_pulse = 0.0, t_cmp = 0.0, t_dead = 0.0, offset = 0.0;
    real ratio_code0 = 0.6857, ratio_step = -0.00203, r_divider = 1e5;

    logic   decision, pulse;
    real    vout, v_fly, valley, peak, ripple, e_vin, e_vddl, e_load;
    longint clocks, pulses;

    int passed = 0;
    int failed = 0;

    autreg_model #(.PERIOD(PERIOD)) dut (
        .clk, .en, .sel_ref, .trim, .preset, .vout_preset,
        .vin(VIN), .vref(0.9), .trim_ref, .i_load,
        .r_s1, .r_s2, .r_s3, .r_s4, .c_fly(FLYING), .c_out, .c_bottom, .c_top, .c_gate,
        .i_quiescent, .e_clock, .e_pulse, .t_cmp, .t_dead, .offset, .ratio_code0, .ratio_step,
        .r_divider, .decision, .pulse, .vout, .v_fly, .valley, .peak, .ripple, .e_vin, .e_vddl,
        .e_load, .clocks, .pulses
    );

    task automatic check_close(input real value, input real expected, input real tolerance, input string what);
        real error;
        error = (value - expected) / expected;
        if (error < 0.0) error = -error;
        if (error <= tolerance) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: %g, expected %g", what, value, expected);
        end
    endtask

    task automatic check(input logic condition, input string what);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // each edge is read 1 ns after it, once the model has acted
    task automatic cycles(input int count);
        repeat (count) begin
            #24 clk = 1'b1;
            #25 clk = 1'b0;
            #1;
        end
    endtask

    task automatic start_at(input real level);
        vout_preset = level;
        preset = 1'b1;
        cycles(1);
        preset = 1'b0;
    endtask

    // Output resistance of a stage pulsing every cycle, phase lengths t1 and t2 and loop
    // resistances r1 and r2; with equal phases and loops it is coth(T / 4 tau) / (4 f C).
    function automatic real duty_form(input real t1, input real t2, input real r1, input real r2);
        real a, b;
        a = $exp(-t1 / (r1 * FLYING));
        b = $exp(-t2 / (r2 * FLYING));
        return (1.0 - a * b) / (4.0 * FREQUENCY * FLYING * (1.0 - a) * (1.0 - b));
    endfunction

    function automatic real coth_form(input real r_on);
        real tau, x;
        tau = 2.0 * r_on * FLYING;
        x = PERIOD / (4.0 * tau);
        return ($exp(2.0 * x) + 1.0) / ($exp(2.0 * x) - 1.0) / (4.0 * FREQUENCY * FLYING);
    endfunction

    // Starts at the expected output, runs long enough for the output to move most of the way to
    // the model's own level (the output settles with R_out C_out, about 250 periods per 100 ohm),
    // and returns the output resistance that the model shows.
    task automatic output_resistance(input real expected, output real shown);
        real total;
        start_at(VIN / 2 - LOAD * expected);
        cycles(3000);
        total = 0.0;
        repeat (100) begin
            cycles(1);
            total += vout;
        end
        shown = (VIN / 2 - total / 100) / LOAD;
    endtask

    initial begin : watchdog
        #50ms;
        $display("FAIL the testbench did not finish");
        $display("model: %0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

    initial begin : stimulus
        real shown, expected, start_energy, start_load, vin_charge;
        longint start_pulses, start_clocks;

        // coth form, equal phases and loops
        expected = coth_form(50.0);
        check_close(expected, 123.2, 0.01, "coth form at 50 ohm per switch");
        output_resistance(expected, shown);
        check_close(shown, expected, 0.003, "output resistance, equal phases, 50 ohm switches");
        check(pulses == clocks, "a pulse on every clock with trim_ref at 0 V");

        // lossless stage: all input charge reaches the output at twice the amount
        start_energy = e_vin;
        start_load = e_load;
        cycles(200);
        check_close((e_load - start_load) / (e_vin - start_energy), 2.0 * vout / VIN, 0.002,
                    "efficiency of a lossless stage is 2 vout / vin");

        r_s1 = 15.0; r_s2 = 15.0; r_s3 = 15.0; r_s4 = 15.0;
        expected = coth_form(15.0);
        output_resistance(expected, shown);
        check_close(shown, expected, 0.003, "output resistance, equal phases, 15 ohm switches");

        // duty-cycle form, unequal phases and loops
        t_cmp = 8e-9;
        r_s1 = 70.0; r_s2 = 50.0; r_s3 = 10.0; r_s4 = 30.0;
        expected = duty_form(PERIOD / 2 - 8e-9, PERIOD / 2 + 8e-9, 120.0, 40.0);
        check(expected > 1.2 * duty_form(PERIOD / 2 - 8e-9, PERIOD / 2 + 8e-9, 40.0, 120.0),
              "the duty-cycle form tells the loops apart");
        output_resistance(expected, shown);
        check_close(shown, expected, 0.003, "output resistance, 17 and 33 ns phases, 120 and 40 ohm loops");

        // drivers and logic per clock and per pulse
        t_cmp = 0.0;
        e_clock = 0.4e-12;
        e_pulse = 1.5e-12;
        c_gate = 3e-12;
        start_energy = e_vddl;
        start_pulses = pulses;
        start_clocks = clocks;
        cycles(50);
        check_close(e_vddl - start_energy, 50 * 0.4e-12 + 50 * 1.5e-12, 1e-9, "logic energy, 50 clocks and pulses");
        check(pulses - start_pulses == 50 && clocks - start_clocks == 50, "50 clocks and 50 pulses counted");
        trim_ref = 10.0;
        start_energy = e_vddl;
        start_pulses = pulses;
        cycles(50);
        check_close(e_vddl - start_energy, 50 * 0.4e-12, 1e-9, "logic energy, 50 clocks without a pulse");
        check(pulses == start_pulses, "no pulse with trim_ref far above the threshold");
        e_clock = 0.0;
        e_pulse = 0.0;

        // switching off: the load alone drains the output capacitor
        c_out = 2.5e-9;
        en = 1'b0;
        trim_ref = 0.0;
        start_at(1.35);
        cycles(20);
        check_close(vout, 1.35 - 20 * LOAD * PERIOD / 2.5e-9, 1e-6, "output after 20 periods with en low");
        check(pulses == 0 || !pulse, "no pulse with en low");

        // comparator: decision = trim_ref ratio + offset < vref, ratio falling with the code
        en = 1'b0;
        offset = 0.01;
        trim = 5'd20;
        expected = (0.9 - 0.01) / (0.6857 - 20 * 0.00203);
        trim_ref = expected - 0.0005;
        cycles(1);
        check(decision === 1'b1, "decision high 0.5 mV below the threshold with +10 mV offset");
        trim_ref = expected + 0.0005;
        cycles(1);
        check(decision === 1'b0, "decision low 0.5 mV above the threshold with +10 mV offset");
        trim = 5'd21;
        cycles(1);
        check(decision === 1'b1, "the next code raises the threshold");

        // trim step: the largest threshold rise lies between codes 30 and 31
        check_close(dut.threshold(5'd20), expected, 1e-9, "threshold at code 20");
        check_close(dut.trim_step(), 0.89 / (0.6857 - 31 * 0.00203) - 0.89 / (0.6857 - 30 * 0.00203), 1e-6,
                    "largest trim step, codes 30 to 31");
        ratio_step = 0.00203;
        check(dut.trim_step() < 0.0, "a ratio rising with the code gives no positive step");
        ratio_step = -0.00203;
        offset = 0.0;

        // plates and gate: each pulse draws c_gate vin^2 and the plates' charge from vin
        c_out = 1.0;
        en = 1'b1;
        trim_ref = 0.0;
        c_gate = 3e-12;
        c_bottom = 2e-12;
        c_top = 1e-12;
        i_load = 0.0;
        r_s1 = 1e9; r_s2 = 1e9; r_s3 = 1e9; r_s4 = 1e9;
        start_at(1.35);
        start_energy = e_vin;
        cycles(10);
        vin_charge = 3e-12 * VIN + 2e-12 * 1.35 + 1e-12 * (VIN - 1.35);
        check_close(e_vin - start_energy, 10 * VIN * vin_charge, 1e-3, "input energy of gates and plates with the switches open");

        $display("model: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
