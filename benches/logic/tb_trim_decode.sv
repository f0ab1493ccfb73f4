`timescale 1ns/1ps

module tb_trim_decode;

    localparam int DEFAULT_CODE = 14;

    logic       trim_en;
    logic [4:0] trim;
    logic [3:0] sel_coarse, sel_coarse_n;
    logic [7:0] sel_fine, sel_fine_n;

    logic [4:0] disabled_pins [7] = '{5'd0, 5'd31, 5'd14, 5'd15, 5'd13, 5'b10101, 5'b01010};

    int vectors = 0;
    int failures = 0;

    trim_decode dut (
        .trim_en(trim_en),
        .trim(trim),
        .sel_coarse(sel_coarse),
        .sel_coarse_n(sel_coarse_n),
        .sel_fine(sel_fine),
        .sel_fine_n(sel_fine_n)
    );

    task automatic apply(input logic enable, input logic [4:0] pins);
        int code;
        logic [3:0] coarse;
        logic [7:0] fine;

        trim_en = enable;
        trim = pins;
        #5;

        code = enable ? int'(pins) : DEFAULT_CODE;
        coarse = 4'b0001 << (code / 8);
        fine = 8'b0000_0001 << (code % 8);

        vectors++;
        if (sel_coarse !== coarse || sel_coarse_n !== ~coarse ||
            sel_fine !== fine || sel_fine_n !== ~fine) begin
            failures++;
            $display("mismatch with trim_en %b, trim %b: coarse %b/%b fine %b/%b, expected %b/%b %b/%b",
                     enable, pins, sel_coarse, sel_coarse_n, sel_fine, sel_fine_n,
                     coarse, ~coarse, fine, ~fine);
        end
    endtask

    initial begin
        for (int code = 0; code < 32; code++)
            apply(1'b1, code[4:0]);

        // pins ignored while disabled
        foreach (disabled_pins[i])
            apply(1'b0, disabled_pins[i]);

        // re-enable after a disabled spell
        apply(1'b1, 5'd3);
        apply(1'b1, 5'd14);

        if (vectors != 32 + $size(disabled_pins) + 2) begin
            $display("bench applied %0d vectors, not the planned set", vectors);
            failures++;
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
