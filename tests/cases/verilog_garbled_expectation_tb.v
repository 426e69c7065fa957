`timescale 1ns / 1ps
`default_nettype none

module verilog_garbled_expectation_tb;

    reg a = 1'b0;
    reg a_n = 1'b0;
    reg vpc = 1'b0;
    reg vpc_b = 1'b0;
    wire y;
    wire y_n;
    integer rows = 0;
    integer failed = 0;

    minrail_pfal_buf_1 dut (a, a_n, vpc, vpc_b, y, y_n);

    task rails(input string label, input expected_y, input expected_y_n);
        begin
            rows = rows + 1;
            if (y === expected_y && y_n === expected_y_n)
                $display("row %0d %0s: ok", rows, label);
            else begin
                failed = failed + 1;
                $display("row %0d %0s: FAIL Y Y_N %b %b, expected %b %b",
                         rows, label, y, y_n, expected_y, expected_y_n);
            end
        end
    endtask

    initial begin
        #1 vpc_b = 1'b1;
        #1 {a, a_n} = 2'b10;
        #1 vpc_b = 1'b0;
        #1 vpc = 1'b1;
        #1 rails("rise with A 1", 1'b1, 1'b0);
        {a, a_n} = 2'b00;
        #1 rails("spacer holds", 1'b1, 1'b0);
        vpc = 1'b0;
        // Deliberately wrong: a fall with the spacer clears the rails, it does not hold them
        #1 rails("fall with spacer", 1'b1, 1'b0);
        vpc_b = 1'b1;
        #1 rails("VPC_B clears", 1'b0, 1'b0);
        $display("rows %0d failed %0d", rows, failed);
        $finish(0);
    end

endmodule

`default_nettype wire
