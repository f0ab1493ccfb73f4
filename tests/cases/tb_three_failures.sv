module tb_three_failures;
    initial begin
        $display("vectors = 39");
        $display("failures = 3");
        $display("done");
        $finish;
    end
endmodule
