module tb_silent;
    initial begin
        $display("bench ran but counted nothing");
        $finish;
    end
endmodule
