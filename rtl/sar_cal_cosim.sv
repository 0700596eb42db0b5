// Calibration logic for d_cosim

`timescale 1ns / 1ps

// One input and one output vector, because vlnggen reorders separate ports
module sar_cal_cosim (
    input  logic [2:0] digital_in,
    output logic [7:0] digital_out
);

    sar_cal core (
        .clk   (digital_in[0]),
        .rstn  (digital_in[1]),
        .hit   (digital_in[2]),
        .trim  (digital_out[4:0]),
        .cal   (digital_out[5]),
        .done  (digital_out[6]),
        .fe_rst(digital_out[7])
    );

endmodule
