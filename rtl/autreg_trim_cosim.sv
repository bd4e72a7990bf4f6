`timescale 1ns / 1ps

// d_cosim maps the first pin of each bracket in the SPICE instance to the
// most significant bit of the vector, so keep this order in trim_logic.spice.
module autreg_trim_cosim (
    input  wire [10:0] digital_in,
    output wire [8:0] digital_out
);

    autreg_trim trim_logic (
        .clk(digital_in[10]),
        .rst_n(digital_in[9]),
        .ready(digital_in[8]),
        .start(digital_in[7]),
        .load(digital_in[6]),
        .code_in(digital_in[5:1]),
        .decision(digital_in[0]),
        .en(digital_out[8]),
        .sel_ref(digital_out[7]),
        .trim(digital_out[6:2]),
        .busy(digital_out[1]),
        .done(digital_out[0])
    );

endmodule
