`timescale 1ns / 1ps

module autreg_model #(
    parameter real PERIOD = 50e-9
) (
    input  logic       clk,
    input  logic       en,
    input  logic       sel_ref,
    input  logic [4:0] trim,
    input  logic       preset,
    input  real        vout_preset,

    // operating point
    input  real        vin,
    input  real        vref,
    input  real        trim_ref,
    input  real        i_load,

    // block parameters
    input  real        r_s1,
    input  real        r_s2,
    input  real        r_s3,
    input  real        r_s4,
    input  real        c_fly,
    input  real        c_out,
    input  real        c_bottom,
    input  real        c_top,
    input  real        c_gate,
    input  real        i_quiescent,
    input  real        e_clock,
    input  real        e_pulse,
    input  real        t_cmp,
    input  real        t_dead,
    input  real        offset,
    input  real        ratio_code0,
    input  real        ratio_step,
    input  real        r_divider,

    output logic       decision,
    output logic       pulse,
    output real        vout,
    output real        v_fly,
    output real        valley,
    output real        peak,
    output real        ripple,
    output real        e_vin,
    output real        e_vddl,
    output real        e_load,
    output longint     clocks,
    output longint     pulses
);

    real r1, r2, c_series;
    real drain;

    assign r1 = r_s1 + r_s2;
    assign r2 = r_s3 + r_s4;
    assign c_series = c_fly * c_out / (c_fly + c_out);

    function automatic real ratio(input logic [4:0] code);
        return ratio_code0 + code * ratio_step;
    endfunction

    // output level at which the comparator turns at a code
    function automatic real threshold(input logic [4:0] code);
        return (vref - offset) / ratio(code);
    endfunction

    // largest rise of that level from one code to the next
    function automatic real trim_step();
        real step, largest;
        largest = threshold(5'd1) - threshold(5'd0);
        for (int code = 1; code < 31; code++) begin
            step = threshold(code + 1) - threshold(code);
            largest = (step > largest) ? step : largest;
        end
        return largest;
    endfunction

    // output load, with the divider on vout outside trim
    function automatic real output_drain();
        return i_load + (sel_ref ? 0.0 : vout / r_divider);
    endfunction

    // load alone on the output capacitor
    task automatic idle(input real duration);
        real start;
        start = vout;
        vout = vout - drain * duration / c_out;
        e_load += i_load * 0.5 * (start + vout) * duration;
        peak = (start > peak) ? start : peak;
    endtask

    // One phase: the flying capacitor in a loop of resistance r with open-circuit voltage
    // drive, in series with the output capacitor, which the load drains at the same time.
    // delta is the loop voltage, delta(t) = settled + (delta0 - settled) exp(-t / tau).
    task automatic conduct(input real drive, input real r, input real duration, output real charge);
        real tau, delta0, settled, start, turning, highest;
        tau = r * c_series;
        delta0 = drive;
        settled = drain * tau / c_out;
        charge = settled * duration / r + (delta0 - settled) * c_series * (1.0 - $exp(-duration / tau));
        start = vout;
        vout = start + (charge - drain * duration) / c_out;
        e_load += i_load * 0.5 * (start + vout) * duration;

        // highest output: the ends, or where the loop current falls to the load current
        highest = (start > vout) ? start : vout;
        if (delta0 > drain * r && drain * r > settled) begin
            turning = tau * $ln((delta0 - settled) / (drain * r - settled));
            if (turning < duration)
                highest = start + (settled * turning / r
                    + (delta0 - settled) * c_series * (1.0 - $exp(-turning / tau))
                    - drain * turning) / c_out;
        end
        peak = (highest > peak) ? highest : peak;
    endtask

    // phase 1: vin, s1, flying capacitor, s2, vout
    task automatic phase1(input real duration);
        real charge;
        conduct(vin - v_fly - vout, r1, duration, charge);
        v_fly += charge / c_fly;
        e_vin += vin * charge;
    endtask

    // phase 2: flying capacitor across vout through s3 and s4
    task automatic phase2(input real duration);
        real charge;
        conduct(v_fly - vout, r2, duration, charge);
        v_fly -= charge / c_fly;
    endtask

    // Plates at the start of phase 1: the top plate's parasitic charges from vout to vin through
    // s1, and the bottom plate's from 0 to vout through the flying capacitor.
    task automatic lift_plates();
        real bottom, top;
        bottom = c_bottom * vout;
        top = c_top * (vin - vout);
        v_fly += bottom / c_fly;
        e_vin += vin * (bottom + top);
    endtask

    // At the start of phase 2 the top plate's parasitic gives its charge to vout through s3, and
    // the bottom plate's goes to ground through s4.
    task automatic drop_plates();
        vout += c_top * (vin - vout) / c_out;
    endtask

    initial begin
        vout = 0.0;
        v_fly = 0.0;
        valley = 0.0;
        peak = 0.0;
        ripple = 0.0;
        e_vin = 0.0;
        e_vddl = 0.0;
        e_load = 0.0;
        clocks = 0;
        pulses = 0;
        decision = 1'b0;
        pulse = 1'b0;
    end

    // rising edge: decision, then phase 2 until it lands, the dead time and phase 1
    always @(posedge clk) begin
        if (preset) begin
            vout = vout_preset;
            v_fly = vout_preset;
            valley = vout_preset;
            peak = vout_preset;
            ripple = 0.0;
            decision = 1'b0;
            pulse = 1'b0;
        end else begin
            drain = output_drain();
            decision = ((sel_ref ? trim_ref : vout) * ratio(trim) + offset) < vref;
            pulse = decision && en;
            clocks += 1;
            e_vddl += e_clock;
            e_vin += vin * i_quiescent * PERIOD / 2;

            if (pulse) begin
                pulses += 1;
                e_vddl += e_pulse;
                e_vin += vin * c_gate * vin;
                phase2(t_cmp);
                idle(t_dead);
                ripple = peak - valley;
                valley = vout;
                peak = vout;
                lift_plates();
                phase1(PERIOD / 2 - t_cmp - t_dead);
            end else if (en) begin
                phase2(PERIOD / 2);
            end else begin
                idle(PERIOD / 2);
            end
        end
    end

    // falling edge: the dead time after phase 1, then phase 2
    always @(negedge clk) begin
        if (!preset) begin
            drain = output_drain();
            e_vin += vin * i_quiescent * PERIOD / 2;

            if (pulse) begin
                idle(t_dead);
                drop_plates();
                phase2(PERIOD / 2 - t_dead);
            end else if (en) begin
                phase2(PERIOD / 2);
            end else begin
                idle(PERIOD / 2);
            end
        end
    end

endmodule
