module tb_garbled_figure;
    initial begin
        $display("failures = some");
        $finish;
    end
endmodule
