`timescale 1ns/1ps

module tb_trim_decode_reset;

    logic       trim_en;
    logic [4:0] trim;
    logic [3:0] sel_coarse, sel_coarse_n;
    logic [7:0] sel_fine, sel_fine_n;

    int unknown_outputs = 0;

    trim_decode dut (
        .trim_en(trim_en),
        .trim(trim),
        .sel_coarse(sel_coarse),
        .sel_coarse_n(sel_coarse_n),
        .sel_fine(sel_fine),
        .sel_fine_n(sel_fine_n)
    );

    task automatic count_unknown(input string pins);
        logic [23:0] outputs;
        int found = 0;

        #5;
        outputs = {sel_coarse, sel_coarse_n, sel_fine, sel_fine_n};
        for (int i = 0; i < 24; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                found++;

        if (found != 0)
            $display("%0d outputs unknown with trim_en low and %s on the trim pins: %b", found, pins, outputs);
        unknown_outputs += found;
    endtask

    initial begin
        trim_en = 1'b0;
        trim = 'x;
        count_unknown("X");

        trim = 'z;
        count_unknown("Z");

        trim = 5'bx1z0x;
        count_unknown("mixed X, Z and levels");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
