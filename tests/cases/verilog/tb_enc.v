// ----------------------------------------------------------------------------
// tb_enc.v    test case: a generated dr_enc_1 model samples A at the rising
// edge of CLK and holds it while CLK is high
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_enc;
    reg  a, clk;
    wire y, y_n;
    integer errors;

    dr_enc_1 dut (.A(a), .CLK(clk), .Y(y), .Y_N(y_n));

    task expect(input ey, input eyn);
        if (y !== ey || y_n !== eyn) begin
            errors = errors + 1;
            $display("at %0t: Y %b Y_N %b, expected %b %b", $time, y, y_n, ey, eyn);
        end
    endtask

    initial begin
        errors = 0;
        clk = 0; a = 1;
        #1 expect(0, 0);
        clk = 1;
        #1 expect(1, 0);
        a = 0;                // A falls while CLK is high: no change
        #1 expect(1, 0);
        clk = 0;
        #1 expect(0, 0);
        clk = 1;
        #1 expect(0, 1);
        a = 1;
        #1 expect(0, 1);
        if (errors == 0) $display("RESULT PASS");
        else $display("RESULT FAIL %0d", errors);
        $finish;
    end
endmodule
