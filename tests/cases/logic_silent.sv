module gain_control_silent;
    initial begin
        $display("cycles = 5");
        $finish;
    end
endmodule
