// ----------------------------------------------------------------------------
// tb_and2.v    test case: drives a generated dr_and2_1 model through every
// state of its rail pairs
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_and2;
    reg  a, a_n, b, b_n, clk;
    wire y, y_n;
    integer sa, sb, errors;
    reg  ey, eyn;

    dr_and2_1 dut (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .CLK(clk), .Y(y), .Y_N(y_n));

    // state 0 spacer, 1 logic 0, 2 logic 1
    task pair(input integer s, output reg t, output reg f);
        begin
            t = (s == 2);
            f = (s == 1);
        end
    endtask

    initial begin
        errors = 0;
        for (sa = 0; sa < 3; sa = sa + 1)
            for (sb = 0; sb < 3; sb = sb + 1) begin
                pair(sa, a, a_n);
                pair(sb, b, b_n);
                clk = 0;
                #1;
                if (y !== 0 || y_n !== 0) errors = errors + 1;
                clk = 1;
                #1;
                ey  = (sa == 2) && (sb == 2);
                eyn = (sa == 1 && sb != 0) || (sa == 2 && sb == 1);
                if (y !== ey || y_n !== eyn) begin
                    errors = errors + 1;
                    $display("A %0d B %0d: Y %b Y_N %b, expected %b %b", sa, sb, y, y_n, ey, eyn);
                end
            end
        if (errors == 0) $display("RESULT PASS");
        else $display("RESULT FAIL %0d", errors);
        $finish;
    end
endmodule
