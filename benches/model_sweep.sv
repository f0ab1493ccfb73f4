`timescale 1ns/1ps

module tb_model_sweep;

    real vdd = 0.0;
    real temperature = 27.0;
    logic [4:0] trim = 5'd0;
    logic trim_en = 1'b1;
    logic pd = 1'b0;
    real vref;

    int code_first = 0, code_last = 31;
    real vdd_first = 1.2, vdd_last = 1.2, vdd_step = 0.1;
    real temp_first = -40.0, temp_last = 125.0, temp_step = 5.0;
    string table_path = "model_sweep.txt";
    int file;

    kulsumref dut (
        .vdd(vdd),
        .temperature(temperature),
        .trim(trim),
        .trim_en(trim_en),
        .pd(pd),
        .vref(vref)
    );

    initial begin
        void'($value$plusargs("code_first=%d", code_first));
        void'($value$plusargs("code_last=%d", code_last));
        void'($value$plusargs("vdd_first=%f", vdd_first));
        void'($value$plusargs("vdd_last=%f", vdd_last));
        void'($value$plusargs("vdd_step=%f", vdd_step));
        void'($value$plusargs("temp_first=%f", temp_first));
        void'($value$plusargs("temp_last=%f", temp_last));
        void'($value$plusargs("temp_step=%f", temp_step));
        void'($value$plusargs("table=%s", table_path));
        file = $fopen(table_path, "w");
        if (file == 0) begin
            $display("cannot write %s", table_path);
            $fatal(1);
        end

        // power up once at the first code, then settle well past the start-up
        trim = code_first[4:0];
        #1000 vdd = vdd_first;
        #200000;

        for (int code = code_first; code <= code_last; code++) begin
            trim = code[4:0];
            for (real supply = vdd_first; supply <= vdd_last + 1e-9; supply += vdd_step) begin
                vdd = supply;
                for (real celsius = temp_first; celsius <= temp_last + 1e-9; celsius += temp_step) begin
                    temperature = celsius;
                    #100;
                    $fdisplay(file, "%0d %.4f %.2f %.9f", code, supply, celsius, vref);
                end
            end
        end
        $fclose(file);
        $finish;
    end

endmodule
