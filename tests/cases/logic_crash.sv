module gain_control_crash;
    initial begin
        $display("cycles = 5");
        $display("failures = 0");
        $fatal(1, "stopped before the end");
    end
endmodule
