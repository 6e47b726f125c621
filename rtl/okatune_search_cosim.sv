`timescale 1ns/1ps

// one input and one output vector, most significant bit first in the d_cosim port lists
module okatune_search_cosim (
    input  logic [3:0]  din,
    output logic [14:0] dout
);

    okatune_search search (
        .clk         (din[3]),
        .por_n       (din[2]),
        .run         (din[1]),
        .cmp         (din[0]),
        .code        (dout[14:10]),
        .samp_a      (dout[9]),
        .samp_b      (dout[8]),
        .samp_vb     (dout[7]),
        .strobe      (dout[6]),
        .cal_en      (dout[5]),
        .soft_en     (dout[4]),
        .load_en     (dout[3]),
        .supply_en   (dout[2]),
        .ready       (dout[1]),
        .startup_off (dout[0])
    );

endmodule
