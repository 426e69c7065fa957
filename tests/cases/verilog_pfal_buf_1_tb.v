`timescale 1ns / 1ps
`default_nettype none

module verilog_pfal_buf_1_tb;

    localparam [1:0] ONE = 2'b10;
    localparam [1:0] ZERO = 2'b01;
    localparam [1:0] SPACER = 2'b00;
    localparam [1:0] BOTH = 2'b11;

    reg a = 1'b0;
    reg a_n = 1'b0;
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

    // Connected by position, in the port order of the netlist
`ifdef USE_POWER_PINS
    minrail_pfal_buf_1 dut (a, a_n, vpc, vpc_b, vgnd, vnb, vpb, vpwr, y, y_n);
`else
    minrail_pfal_buf_1 dut (a, a_n, vpc, vpc_b, y, y_n);
`endif

    task pair(input [1:0] value);
        begin
            {a, a_n} = value;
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

    // Clean start, codeword applied, VPC_B low
    task clear_with(input [1:0] value);
        begin
            power_clock(1'b0, 1'b1);
            pair(value);
            power_clock(1'b0, 1'b0);
        end
    endtask

    initial begin
        // START AND CLEAR
        #1;
        rails("no clean start yet", 1'bx, 1'bx);
        power_clock(1'b0, 1'b1);
        rails("VPC_B high clears", 1'b0, 1'b0);
        pair(ONE);
        rails("codeword while VPC_B high", 1'b0, 1'b0);
        power_clock(1'b0, 1'b0);
        rails("VPC_B falls, rails stay clear", 1'b0, 1'b0);

        // EVALUATION, FALL WITH THE CODEWORD
        power_clock(1'b1, 1'b0);
        rails("rise with A 1", 1'b1, 1'b0);
        pair(SPACER);
        rails("spacer while VPC high holds", 1'b1, 1'b0);
        pair(ONE);
        rails("evaluated codeword again holds", 1'b1, 1'b0);
        power_clock(1'b0, 1'b0);
        rails("fall with evaluated codeword 1", 1'b0, 1'b0);
        pair(SPACER);
        rails("spacer while VPC low", 1'b0, 1'b0);
        pair(ZERO);
        power_clock(1'b1, 1'b0);
        rails("rise with A 0 after a clean fall", 1'b0, 1'b1);
        power_clock(1'b0, 1'b0);
        rails("fall with evaluated codeword 0", 1'b0, 1'b0);

        // RSPAL ORDER, FALL WITH THE SPACER
        clear_with(ONE);
        power_clock(1'b1, 1'b0);
        rails("RSPAL rise with A 1", 1'b1, 1'b0);
        pair(SPACER);
        rails("RSPAL spacer holds 1", 1'b1, 1'b0);
        power_clock(1'b0, 1'b0);
        rails("fall with spacer after 1", 1'b0, 1'b0);
        pair(ONE);
        rails("codeword while the residue waits", 1'b0, 1'b0);
        power_clock(1'b1, 1'b0);
        rails("rise before VPC_B clears the residue", 1'bx, 1'bx);
        power_clock(1'b0, 1'b0);
        rails("fall after X stays X", 1'bx, 1'bx);
        power_clock(1'b0, 1'b1);
        rails("VPC_B clears the residue", 1'b0, 1'b0);
        clear_with(ZERO);
        power_clock(1'b1, 1'b0);
        rails("RSPAL rise with A 0", 1'b0, 1'b1);
        pair(SPACER);
        rails("RSPAL spacer holds 0", 1'b0, 1'b1);
        power_clock(1'b0, 1'b0);
        rails("fall with spacer after 0", 1'b0, 1'b0);
        power_clock(1'b0, 1'b1);
        rails("VPC_B clears after 0", 1'b0, 1'b0);
        power_clock(1'b0, 1'b0);
        rails("VPC_B falls after the residue", 1'b0, 1'b0);
        pair(ONE);
        power_clock(1'b1, 1'b0);
        rails("rise after VPC_B cleared the residue", 1'b1, 1'b0);

        // SPACER AT THE RISE
        clear_with(SPACER);
        power_clock(1'b1, 1'b0);
        rails("spacer at the rise", 1'bx, 1'bx);
        pair(ONE);
        rails("codeword after a spacer rise", 1'bx, 1'bx);
        power_clock(1'b0, 1'b0);
        rails("fall after a spacer rise", 1'bx, 1'bx);
        power_clock(1'b0, 1'b1);
        rails("VPC_B clears a spacer rise", 1'b0, 1'b0);

        // FLIP DURING EVALUATION
        clear_with(ONE);
        power_clock(1'b1, 1'b0);
        pair(ZERO);
        rails("flip 1 to 0 while high", 1'bx, 1'bx);
        pair(ONE);
        rails("flip back stays X", 1'bx, 1'bx);
        power_clock(1'b0, 1'b0);
        rails("fall with codeword after a flip", 1'bx, 1'bx);
        power_clock(1'b0, 1'b1);
        rails("VPC_B clears a flip", 1'b0, 1'b0);
        clear_with(ZERO);
        power_clock(1'b1, 1'b0);
        pair(SPACER);
        pair(ONE);
        rails("opposite codeword after the spacer", 1'bx, 1'bx);
        clear_with(ONE);
        power_clock(1'b1, 1'b0);
        {a, a_n} = ZERO;
        vpc = 1'b0;
        #1;
        rails("flip at the instant of the fall", 1'bx, 1'bx);

        // VPC AND VPC_B BOTH HIGH
        clear_with(ONE);
        power_clock(1'b1, 1'b0);
        power_clock(1'b1, 1'b1);
        rails("VPC_B rises while VPC high", 1'bx, 1'bx);
        power_clock(1'b1, 1'b0);
        rails("VPC_B falls again, still X", 1'bx, 1'bx);
        power_clock(1'b0, 1'b0);
        rails("fall after the overlap", 1'bx, 1'bx);
        power_clock(1'b0, 1'b1);
        rails("VPC_B clears the overlap", 1'b0, 1'b0);
        power_clock(1'b1, 1'b1);
        rails("VPC rises while VPC_B high", 1'bx, 1'bx);
        power_clock(1'b1, 1'b0);
        rails("VPC_B falls under a high VPC", 1'bx, 1'bx);

        // ILLEGAL AND UNKNOWN INPUTS
        clear_with(BOTH);
        power_clock(1'b1, 1'b0);
        rails("both rails of A high at the rise", 1'bx, 1'bx);
        clear_with(ONE);
        power_clock(1'b1, 1'b0);
        pair(BOTH);
        rails("both rails of A high while VPC high", 1'bx, 1'bx);
        clear_with(ONE);
        a_n = 1'bz;
        #1;
        power_clock(1'b1, 1'b0);
        rails("floating A_N at the rise", 1'bx, 1'bx);
        clear_with(ONE);
        power_clock(1'bx, 1'b0);
        rails("VPC unknown", 1'bx, 1'bx);
        power_clock(1'b0, 1'b0);
        rails("VPC low after unknown", 1'bx, 1'bx);
        power_clock(1'b0, 1'b1);
        power_clock(1'b0, 1'bx);
        rails("VPC_B unknown with VPC low", 1'bx, 1'bx);
        power_clock(1'b0, 1'b1);
        rails("VPC_B clears the unknown", 1'b0, 1'b0);

`ifdef USE_POWER_PINS
        // POWER PINS
        clear_with(ONE);
        power_clock(1'b1, 1'b0);
        rails("powered evaluation", 1'b1, 1'b0);
        vgnd = 1'b1;
        #1;
        rails("VGND high", 1'bx, 1'bx);
        vgnd = 1'b0;
        #1;
        rails("VGND restored, state lost", 1'bx, 1'bx);
        power_clock(1'b0, 1'b1);
        rails("VPC_B clears after VGND", 1'b0, 1'b0);
        vpwr = 1'b0;
        #1;
        rails("VPWR low", 1'bx, 1'bx);
        vpwr = 1'bx;
        #1;
        rails("VPWR unknown", 1'bx, 1'bx);
        vpwr = 1'b1;
        #1;
        rails("VPWR restored under VPC_B", 1'b0, 1'b0);
`endif

        $display("rows %0d failed %0d", rows, failed);
        $finish(0);
    end

endmodule

`default_nettype wire
