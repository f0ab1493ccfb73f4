module trim_decode (
    input  logic       trim_en,
    input  logic [4:0] trim,
    output logic [3:0] sel_coarse,
    output logic [3:0] sel_coarse_n,
    output logic [7:0] sel_fine,
    output logic [7:0] sel_fine_n
);

    localparam logic [4:0] DEFAULT_CODE = 5'd14;

    logic [4:0] code;

    // gate the pins with trim_en
    // Every bit is gated so that trim_en low forces the default code even with X or Z on the pins.
    // abc may restructure this, so the reset bench checks it again on the mapped cells.
    assign code = (trim & {5{trim_en}}) | (DEFAULT_CODE & ~{5{trim_en}});

    // one-hot group and tap
    for (genvar group = 0; group < 4; group++) begin : coarse
        assign sel_coarse[group] = (code[4:3] == group);
    end

    for (genvar tap = 0; tap < 8; tap++) begin : fine
        assign sel_fine[tap] = (code[2:0] == tap);
    end

    assign sel_coarse_n = ~sel_coarse;
    assign sel_fine_n = ~sel_fine;

endmodule
