`timescale 1ns/1ps

module kulsumref (
    input  real        vdd,
    input  real        temperature,
    input  logic [4:0] trim,
    input  logic       trim_en,
    input  logic       pd,
    output real        vref
);

    logic [3:0] sel_coarse, sel_coarse_n;
    logic [7:0] sel_fine, sel_fine_n;

    trim_decode decode (
        .trim_en(trim_en),
        .trim(trim),
        .sel_coarse(sel_coarse),
        .sel_coarse_n(sel_coarse_n),
        .sel_fine(sel_fine),
        .sel_fine_n(sel_fine_n)
    );

    kulsumref_core core (
        .vdd(vdd),
        .temperature(temperature),
        .pd(pd),
        .sel_coarse(sel_coarse),
        .sel_coarse_n(sel_coarse_n),
        .sel_fine(sel_fine),
        .sel_fine_n(sel_fine_n),
        .vref(vref)
    );

endmodule
