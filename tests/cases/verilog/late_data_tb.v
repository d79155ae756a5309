// Testbench that moves D 10 ps before the clock of the dfrtp_4 sample model, inside its 71 ps setup.
`timescale 1ps/1ps

module late_data_tb;
    reg CLK = 1'b0;
    reg D = 1'b0;
    reg RESET_B = 1'b0;
    wire Q;

    sky130_fd_sc_hd__dfrtp_4 flop (.Q(Q), .CLK(CLK), .D(D), .RESET_B(RESET_B));

    initial begin
        #1000 RESET_B = 1'b1;
        #1000 D = 1'b1;
        #10 CLK = 1'b1;
        #1000 $display("LAGWEAR_Q %b", Q);
        $finish;
    end
endmodule
