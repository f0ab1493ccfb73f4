`timescale 1ns/1ps

module tb_trim_decode;

    localparam int DEFAULT_CODE = 14;

    // the ladder's taps in units, from the trim procedure's table
    `include "ladder_taps.svh"

    // a wrong tap is at least one step (0.79 %) away, the ladder as built within 0.01 %
    localparam real TOLERANCE = 1e-3;

    localparam real RELEASE_WITHIN_V = 1e-3;
    localparam real RELEASE_MARGIN_NS = 1000.0;

    real vdd = 0.0;
    real temperature = 27.0;
    logic       trim_en;
    logic [4:0] trim;
    logic       pd = 1'b0;
    real vref;
    real reference;
    real vref_before;

    logic [4:0] disabled_pins [7] = '{5'd0, 5'd31, 5'd14, 5'd15, 5'd13, 5'b10101, 5'b01010};

    int vectors = 0;
    int failures = 0;

    kulsumref dut (
        .vdd(vdd),
        .temperature(temperature),
        .trim(trim),
        .trim_en(trim_en),
        .pd(pd),
        .vref(vref)
    );

    function automatic real expected_vref(input int code);
        return reference * ladder_taps(code) / ladder_taps(DEFAULT_CODE);
    endfunction

    task automatic apply(input logic enable, input logic [4:0] pins);
        int code;
        logic [3:0] coarse;
        logic [7:0] fine;

        trim_en = enable;
        trim = pins;
        #100;

        code = enable ? int'(pins) : DEFAULT_CODE;
        coarse = 4'b0001 << (code / 8);
        fine = 8'b0000_0001 << (code % 8);

        vectors++;
        if (dut.sel_coarse !== coarse || dut.sel_coarse_n !== ~coarse ||
            dut.sel_fine !== fine || dut.sel_fine_n !== ~fine) begin
            failures++;
            $display("selects with trim_en %b, trim %b: coarse %b/%b fine %b/%b, expected %b/%b %b/%b",
                     enable, pins, dut.sel_coarse, dut.sel_coarse_n, dut.sel_fine, dut.sel_fine_n,
                     coarse, ~coarse, fine, ~fine);
        end
        if (!(vref > 0.0) || vref > expected_vref(code) * (1.0 + TOLERANCE) ||
            vref < expected_vref(code) * (1.0 - TOLERANCE)) begin
            failures++;
            $display("vref with trim_en %b, trim %b: %.3f mV, expected %.3f mV at code %0d",
                     enable, pins, vref * 1e3, expected_vref(code) * 1e3, code);
        end
    endtask

    // the fitted delay and rise to within 1 mV, and a margin
    function automatic real release_ns();
        return (dut.core.RELEASE_DELAY_S
                + dut.core.RELEASE_TAU_S * $ln(expected_vref(DEFAULT_CODE) / RELEASE_WITHIN_V)) * 1e9
            + RELEASE_MARGIN_NS;
    endfunction

    // held for longer than a release takes, so that a pd read as low would show
    task automatic power_down(input logic level);
        pd = level;
        #(release_ns());
        vectors++;
        if (vref != 0.0) begin
            failures++;
            $display("vref with pd %b: %.3f mV, expected 0", level, vref * 1e3);
        end
    endtask

    // still at 0 V short of the fitted delay, then back to the output from before power-down
    task automatic resume(input real settled);
        real delay_ns;
        delay_ns = dut.core.RELEASE_DELAY_S * 1e9;
        pd = 1'b0;
        #(0.9 * delay_ns);
        vectors++;
        if (vref != 0.0) begin
            failures++;
            $display("vref %.0f ns after release: %.3f mV, expected 0 before the delay of %.0f ns",
                     0.9 * delay_ns, vref * 1e3, delay_ns);
        end
        #(release_ns() - 0.9 * delay_ns);
        vectors++;
        if (!(vref > settled - RELEASE_WITHIN_V && vref < settled + RELEASE_WITHIN_V)) begin
            failures++;
            $display("vref %.0f ns after release: %.3f mV, expected %.3f mV within %.1f mV",
                     release_ns(), vref * 1e3, settled * 1e3, RELEASE_WITHIN_V * 1e3);
        end
    endtask

    initial begin
        // power up and settle; the reference is the model's own output at the default code,
        // taken past the decoder so that a decoder fault cannot move it
        trim_en = 1'b1;
        trim = 5'(DEFAULT_CODE);
        #1000 vdd = 1.2;
        #200000;
        reference = dut.core.output_voltage(vdd, temperature, DEFAULT_CODE);
        if (!(reference > 0.3 && reference < 0.9)) begin
            $display("the model gives %.3f mV at the default code after start-up", reference * 1e3);
            failures++;
        end

        for (int code = 0; code < 32; code++)
            apply(1'b1, code[4:0]);

        // pins ignored while disabled
        foreach (disabled_pins[i])
            apply(1'b0, disabled_pins[i]);

        // re-enable after a disabled spell
        apply(1'b1, 5'd3);
        apply(1'b1, 5'd14);

        // power-down, an unknown pd read as power-down, and release
        vref_before = vref;
        power_down(1'b1);
        power_down(1'bx);
        power_down(1'bz);
        power_down(1'b1);
        resume(vref_before);

        if (vectors != 32 + $size(disabled_pins) + 2 + 4 + 2) begin
            $display("bench applied %0d vectors, not the planned set", vectors);
            failures++;
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
