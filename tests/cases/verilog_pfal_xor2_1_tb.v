`timescale 1ns / 1ps
`default_nettype none

module verilog_pfal_xor2_1_tb;

    localparam [1:0] ONE = 2'b10;
    localparam [1:0] ZERO = 2'b01;
    localparam [1:0] SPACER = 2'b00;
    localparam [1:0] BOTH = 2'b11;

    reg a = 1'b0;
    reg a_n = 1'b0;
    reg b = 1'b0;
    reg b_n = 1'b0;
    reg vpc = 1'b0;
    reg vpc_b = 1'b0;
    reg vgnd = 1'b0;
    reg vnb = 1'b0;
    reg vpb = 1'b1;
    reg vpwr = 1'b1;
    wire y;
    wire y_n;
    integer rows = 0;
    integer failed = 0;
    integer vector;
    reg value_a;
    reg value_b;

    // Connected by position, in the port order of the netlist
`ifdef USE_POWER_PINS
    minrail_pfal_xor2_1 dut (a, a_n, b, b_n, vpc, vpc_b, vgnd, vnb, vpb, vpwr, y, y_n);
`else
    minrail_pfal_xor2_1 dut (a, a_n, b, b_n, vpc, vpc_b, y, y_n);
`endif

    task pairs(input [1:0] value_a_pair, input [1:0] value_b_pair);
        begin
            {a, a_n} = value_a_pair;
            {b, b_n} = value_b_pair;
            #1;
        end
    endtask

    task power_clock(input vpc_value, input vpc_b_value);
        begin
            vpc = vpc_value;
            vpc_b = vpc_b_value;
            #1;
        end
    endtask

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

    // Clean start, codewords applied, VPC_B low
    task clear_with(input [1:0] value_a_pair, input [1:0] value_b_pair);
        begin
            power_clock(1'b0, 1'b1);
            pairs(value_a_pair, value_b_pair);
            power_clock(1'b0, 1'b0);
        end
    endtask

    function [1:0] codeword(input value);
        codeword = value ? ONE : ZERO;
    endfunction

    initial begin
        // START AND CLEAR
        #1;
        rails("no clean start yet", 1'bx, 1'bx);
        power_clock(1'b0, 1'b1);
        rails("VPC_B high clears", 1'b0, 1'b0);
        pairs(ONE, ZERO);
        rails("codewords while VPC_B high", 1'b0, 1'b0);
        power_clock(1'b0, 1'b0);
        rails("VPC_B falls, rails stay clear", 1'b0, 1'b0);

        // EVERY CODEWORD, FALL WITH THE CODEWORD
        for (vector = 0; vector < 4; vector = vector + 1) begin
            {value_a, value_b} = vector;
            clear_with(codeword(value_a), codeword(value_b));
            power_clock(1'b1, 1'b0);
            rails($sformatf("rise with A %0d B %0d", value_a, value_b),
                  value_a ^ value_b, !(value_a ^ value_b));
            power_clock(1'b0, 1'b0);
            rails($sformatf("fall with A %0d B %0d applied", value_a, value_b), 1'b0, 1'b0);
        end

        // EVERY CODEWORD IN RSPAL ORDER, FALL WITH THE SPACER
        for (vector = 0; vector < 4; vector = vector + 1) begin
            {value_a, value_b} = vector;
            clear_with(codeword(value_a), codeword(value_b));
            power_clock(1'b1, 1'b0);
            pairs(SPACER, codeword(value_b));
            rails($sformatf("A to spacer after A %0d B %0d", value_a, value_b),
                  value_a ^ value_b, !(value_a ^ value_b));
            pairs(SPACER, SPACER);
            rails($sformatf("both spacers after A %0d B %0d", value_a, value_b),
                  value_a ^ value_b, !(value_a ^ value_b));
            power_clock(1'b0, 1'b0);
            rails($sformatf("fall with spacers after A %0d B %0d", value_a, value_b),
                  1'b0, 1'b0);
            power_clock(1'b0, 1'b1);
            rails($sformatf("VPC_B clears after A %0d B %0d", value_a, value_b),
                  1'b0, 1'b0);
        end

        // RESIDUE UNTIL VPC_B RISES
        clear_with(ONE, ONE);
        power_clock(1'b1, 1'b0);
        pairs(SPACER, SPACER);
        power_clock(1'b0, 1'b0);
        pairs(ZERO, ONE);
        rails("codewords while the residue waits", 1'b0, 1'b0);
        power_clock(1'b1, 1'b0);
        rails("rise before VPC_B clears the residue", 1'bx, 1'bx);
        power_clock(1'b0, 1'b0);
        rails("fall after the residue rise", 1'bx, 1'bx);
        power_clock(1'b0, 1'b1);
        rails("VPC_B clears the residue", 1'b0, 1'b0);
        power_clock(1'b0, 1'b0);
        power_clock(1'b1, 1'b0);
        rails("rise after VPC_B cleared the residue", 1'b1, 1'b0);

        // SPACER ON ONE PAIR
        clear_with(ONE, ZERO);
        power_clock(1'b1, 1'b0);
        pairs(SPACER, ZERO);
        pairs(ONE, ZERO);
        rails("A back from the spacer holds", 1'b1, 1'b0);
        power_clock(1'b0, 1'b0);
        rails("fall with the evaluated codewords", 1'b0, 1'b0);
        clear_with(ONE, ZERO);
        power_clock(1'b1, 1'b0);
        pairs(ONE, SPACER);
        power_clock(1'b0, 1'b0);
        rails("fall with B at the spacer", 1'b0, 1'b0);
        clear_with(ONE, SPACER);
        power_clock(1'b1, 1'b0);
        rails("B at the spacer at the rise", 1'bx, 1'bx);
        power_clock(1'b0, 1'b1);
        rails("VPC_B clears a spacer rise", 1'b0, 1'b0);
        clear_with(SPACER, ZERO);
        power_clock(1'b1, 1'b0);
        rails("A at the spacer at the rise", 1'bx, 1'bx);

        // FLIP DURING EVALUATION
        clear_with(ONE, ZERO);
        power_clock(1'b1, 1'b0);
        pairs(ZERO, ZERO);
        rails("A flips while high", 1'bx, 1'bx);
        pairs(ONE, ZERO);
        rails("A flips back, still X", 1'bx, 1'bx);
        power_clock(1'b0, 1'b0);
        rails("fall with codewords after a flip", 1'bx, 1'bx);
        power_clock(1'b0, 1'b1);
        rails("VPC_B clears a flip", 1'b0, 1'b0);
        clear_with(ONE, ZERO);
        power_clock(1'b1, 1'b0);
        pairs(ONE, ONE);
        rails("B flips while high", 1'bx, 1'bx);
        clear_with(ZERO, ONE);
        power_clock(1'b1, 1'b0);
        pairs(SPACER, ONE);
        pairs(SPACER, ZERO);
        rails("B flips with A at the spacer", 1'bx, 1'bx);
        clear_with(ZERO, ONE);
        power_clock(1'b1, 1'b0);
        pairs(ZERO, SPACER);
        pairs(ONE, SPACER);
        rails("A flips with B at the spacer", 1'bx, 1'bx);
        clear_with(ONE, ZERO);
        power_clock(1'b1, 1'b0);
        pairs(ZERO, ONE);
        rails("both flip, same function", 1'bx, 1'bx);
        clear_with(ONE, ZERO);
        power_clock(1'b1, 1'b0);
        {b, b_n} = ONE;
        vpc = 1'b0;
        #1;
        rails("B flips at the instant of the fall", 1'bx, 1'bx);

        // VPC AND VPC_B BOTH HIGH
        clear_with(ONE, ONE);
        power_clock(1'b1, 1'b0);
        rails("evaluation before the overlap", 1'b0, 1'b1);
        power_clock(1'b1, 1'b1);
        rails("VPC_B rises while VPC high", 1'bx, 1'bx);
        power_clock(1'b1, 1'b0);
        power_clock(1'b0, 1'b0);
        rails("fall after the overlap", 1'bx, 1'bx);
        power_clock(1'b0, 1'b1);
        power_clock(1'b1, 1'b1);
        rails("VPC rises while VPC_B high", 1'bx, 1'bx);
        power_clock(1'b0, 1'b1);
        rails("VPC_B clears the overlap", 1'b0, 1'b0);

        // ILLEGAL AND UNKNOWN INPUTS
        clear_with(ONE, BOTH);
        power_clock(1'b1, 1'b0);
        rails("both rails of B high at the rise", 1'bx, 1'bx);
        clear_with(ONE, ONE);
        power_clock(1'b1, 1'b0);
        pairs(BOTH, ONE);
        rails("both rails of A high while VPC high", 1'bx, 1'bx);
        clear_with(ONE, ONE);
        b = 1'bx;
        #1;
        power_clock(1'b1, 1'b0);
        rails("unknown B at the rise", 1'bx, 1'bx);
        power_clock(1'b0, 1'b1);
        rails("VPC_B clears the unknown", 1'b0, 1'b0);

`ifdef USE_POWER_PINS
        // POWER PINS
        clear_with(ZERO, ONE);
        power_clock(1'b1, 1'b0);
        rails("powered evaluation", 1'b1, 1'b0);
        vpwr = 1'b0;
        #1;
        rails("VPWR low", 1'bx, 1'bx);
        vpwr = 1'b1;
        #1;
        rails("VPWR restored, state lost", 1'bx, 1'bx);
        power_clock(1'b0, 1'b1);
        rails("VPC_B clears after VPWR", 1'b0, 1'b0);
        vgnd = 1'bx;
        #1;
        rails("VGND unknown", 1'bx, 1'bx);
        vgnd = 1'b0;
        #1;
        rails("VGND restored under VPC_B", 1'b0, 1'b0);
`endif

        $display("rows %0d failed %0d", rows, failed);
        $finish(0);
    end

endmodule

`default_nettype wire
