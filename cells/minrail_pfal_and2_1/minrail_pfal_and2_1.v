// Dual-rail PFAL AND, Y = A & B evaluated on the rise of VPC and cleared by VPC_B.

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module minrail_pfal_and2_1 (
    A,
    A_N,
    B,
    B_N,
    VPC,
    VPC_B,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    Y,
    Y_N
);

    input  A;
    input  A_N;
    input  B;
    input  B_N;
    input  VPC;
    input  VPC_B;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    output Y;
    output Y_N;

    reg rail;
    reg rail_n;
    reg vpc_before;
    // Set when VPC fell with a pair at the spacer. The transistors then keep part
    // of the high rail until VPC_B rises, so the next rise needs VPC_B first.
    reg residue;
    reg evaluated_a;
    reg evaluated_b;

    function automatic codeword(input rail_true, input rail_false);
        codeword = (rail_true === 1'b1 && rail_false === 1'b0)
                || (rail_true === 1'b0 && rail_false === 1'b1);
    endfunction

    function automatic spacer(input rail_true, input rail_false);
        spacer = rail_true === 1'b0 && rail_false === 1'b0;
    endfunction

    // Spacer, or the codeword that was evaluated
    function automatic kept(input rail_true, input rail_false, input evaluated);
        kept = spacer(rail_true, rail_false)
            || (codeword(rail_true, rail_false) && rail_true === evaluated);
    endfunction

    function automatic rails_clear(input y, input y_n);
        rails_clear = y === 1'b0 && y_n === 1'b0;
    endfunction

    // FUNCTION TABLE

    always @(A or A_N or B or B_N or VPC or VPC_B or VPWR or VGND) begin
        // Unpowered, the latch loses its state until VPC_B clears it
        if (VPWR !== 1'b1 || VGND !== 1'b0)
            {rail, rail_n} = 2'bxx;
        else if (VPC === 1'b0 && VPC_B === 1'b1) begin
            {rail, rail_n} = 2'b00;
            residue = 1'b0;
        end
        else if (VPC_B !== 1'b0)
            {rail, rail_n} = 2'bxx;
        else if (vpc_before === 1'b0 && VPC === 1'b0) begin
            if (!rails_clear(rail, rail_n))
                {rail, rail_n} = 2'bxx;
        end
        else if (vpc_before === 1'b0 && VPC === 1'b1) begin
            if (rails_clear(rail, rail_n) && residue === 1'b0
                    && codeword(A, A_N) && codeword(B, B_N)) begin
                evaluated_a = A;
                evaluated_b = B;
                {rail, rail_n} = {A & B, !(A & B)};
            end
            else
                {rail, rail_n} = 2'bxx;
        end
        else if (vpc_before === 1'b1 && VPC === 1'b1) begin
            if (!kept(A, A_N, evaluated_a) || !kept(B, B_N, evaluated_b))
                {rail, rail_n} = 2'bxx;
        end
        else if (vpc_before === 1'b1 && VPC === 1'b0) begin
            // A clean evaluation reads 0 from the fall, with the codeword or the spacer applied
            if (codeword(rail, rail_n)
                    && kept(A, A_N, evaluated_a) && kept(B, B_N, evaluated_b)) begin
                {rail, rail_n} = 2'b00;
                residue = !(codeword(A, A_N) && codeword(B, B_N));
            end
            else
                {rail, rail_n} = 2'bxx;
        end
        else
            {rail, rail_n} = 2'bxx;
        vpc_before = VPC;
    end

    assign Y = rail;
    assign Y_N = rail_n;

endmodule
`endcelldefine

`default_nettype wire
