module gain_control_broken;
    initial $display("cycles = 5")
endmodule
