// Clock-gated counter

module counter (clk, rst_n, enable, count);
    input clk;
    input rst_n;
    input enable;
    output reg [3:0] count;

    // Count while enabled
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            count <= 4'b0000;
        else if (enable)
            count <= count + 4'b0001;

endmodule
