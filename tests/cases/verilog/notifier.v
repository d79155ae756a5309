// Deliberate test case: a timing check with a notifier, the form that Yosys 0.69 refuses.
`timescale 1ps/1ps

module notifier_check (CLK, D);
    input CLK;
    input D;
    reg notifier;

    specify
        $setuphold(negedge CLK, posedge D, 185, -140, notifier);
    endspecify

endmodule
