`timescale 1ns / 1fs
`default_nettype none

module verilog_rspal_pipeline_tb;

    integer rows = 0;
    integer failed = 0;

    rspal_half_adder #(.LAG(0.001)) lag_1ps ();
    rspal_half_adder #(.LAG(0.070)) lag_70ps ();
    rspal_half_adder #(.LAG(0.200)) lag_200ps ();

    task row(input string label, input ok);
        begin
            rows = rows + 1;
            if (ok)
                $display("row %0d %0s: ok", rows, label);
            else begin
                failed = failed + 1;
                $display("row %0d %0s: FAIL", rows, label);
            end
        end
    endtask

    task report(input string lag, input integer right, input integer lost,
                input integer falls_1, input integer falls_2, input integer falls_3,
                input integer faults_1, input integer faults_2, input integer faults_3);
        begin
            row($sformatf("lag %0s: %0d of 17 tokens right, %0d lost", lag, right, lost),
                right == 17);
            row($sformatf("lag %0s level 1: %0d of %0d falls of VPC left both rails at 0",
                          lag, falls_1 - faults_1, falls_1), falls_1 == 17 && faults_1 == 0);
            row($sformatf("lag %0s level 2: %0d of %0d falls of VPC left both rails at 0",
                          lag, falls_2 - faults_2, falls_2), falls_2 == 17 && faults_2 == 0);
            row($sformatf("lag %0s level 3: %0d of %0d falls of VPC left both rails at 0",
                          lag, falls_3 - faults_3, falls_3), falls_3 == 17 && faults_3 == 0);
        end
    endtask

    initial begin
        wait (lag_1ps.finished && lag_70ps.finished && lag_200ps.finished);
        report("1 ps", lag_1ps.right, lag_1ps.lost,
               lag_1ps.watch_1.falls, lag_1ps.watch_2.falls, lag_1ps.watch_3.falls,
               lag_1ps.watch_1.faults, lag_1ps.watch_2.faults, lag_1ps.watch_3.faults);
        report("70 ps", lag_70ps.right, lag_70ps.lost,
               lag_70ps.watch_1.falls, lag_70ps.watch_2.falls, lag_70ps.watch_3.falls,
               lag_70ps.watch_1.faults, lag_70ps.watch_2.faults, lag_70ps.watch_3.faults);
        report("200 ps", lag_200ps.right, lag_200ps.lost,
               lag_200ps.watch_1.falls, lag_200ps.watch_2.falls, lag_200ps.watch_3.falls,
               lag_200ps.watch_1.faults, lag_200ps.watch_2.faults, lag_200ps.watch_3.faults);
        $display("rows %0d failed %0d", rows, failed);
        $finish(0);
    end

endmodule

// Three RSPAL levels of one stage, a half adder with a BUF on each input and output.
// Each level has its own driver, and each driver's A is a C-element of the
// previous level's completion and the inverted completion of the next level.
module rspal_half_adder #(parameter real LAG = 0.070);

    // Delay of each control gate. A level's reset loop is then 0.4 ns, longer than the
    // longest lag, so no driver rises again before its VPC_B has risen.
    localparam real STEP = 0.100;
    localparam real RESET = 2.0;
    // Simulated time allowed for one handshake before its token counts as lost
    localparam real PATIENCE = 20.0;
    localparam integer TOKENS = 17;

    // Every ordered pair of the four vectors (a, b) = value[1], value[0], in the
    // order of rspal::pair_tour in benches/rspal_sequence.tcl
    reg [1:0] tokens [0:TOKENS - 1];
    initial begin
        tokens[0] = 2'd0;  tokens[1] = 2'd0;  tokens[2] = 2'd1;  tokens[3] = 2'd0;
        tokens[4] = 2'd2;  tokens[5] = 2'd0;  tokens[6] = 2'd3;  tokens[7] = 2'd1;
        tokens[8] = 2'd1;  tokens[9] = 2'd2;  tokens[10] = 2'd1; tokens[11] = 2'd3;
        tokens[12] = 2'd2; tokens[13] = 2'd2; tokens[14] = 2'd3; tokens[15] = 2'd3;
        tokens[16] = 2'd0;
    end

    reg reset_b;
    reg a = 1'b0;
    reg a_n = 1'b0;
    reg b = 1'b0;
    reg b_n = 1'b0;
    reg acknowledge = 1'b0;

    wire [3:1] request;
    wire [3:1] vpc_driven;
    wire [3:1] vpc_b_driven;
    wire [3:1] vpc;
    wire [3:1] vpc_b;
    wire [3:0] done;

    wire a1, a1_n, b1, b1_n;
    wire sum2, sum2_n, carry2, carry2_n;
    wire sum, sum_n, carry, carry_n;

    integer right = 0;
    integer lost = 0;
    reg finished = 1'b0;

    // RESET_B clears every C-element, so every VPC, rail and completion starts at 0
    initial begin
        reset_b = 1'b0;
        #RESET reset_b = 1'b1;
    end

    // DRIVERS
    // The Liberty arcs delay each output's rise by the lag: VPC_B falls before
    // VPC rises, and VPC falls before VPC_B rises.
    minrail_vpcdrv_2 driver_1 (.A(request[1]), .VPC(vpc_driven[1]), .VPC_B(vpc_b_driven[1]));
    minrail_vpcdrv_2 driver_2 (.A(request[2]), .VPC(vpc_driven[2]), .VPC_B(vpc_b_driven[2]));
    minrail_vpcdrv_2 driver_3 (.A(request[3]), .VPC(vpc_driven[3]), .VPC_B(vpc_b_driven[3]));
    assign #(LAG, 0) vpc[1] = vpc_driven[1];
    assign #(LAG, 0) vpc[2] = vpc_driven[2];
    assign #(LAG, 0) vpc[3] = vpc_driven[3];
    assign #(LAG, 0) vpc_b[1] = vpc_b_driven[1];
    assign #(LAG, 0) vpc_b[2] = vpc_b_driven[2];
    assign #(LAG, 0) vpc_b[3] = vpc_b_driven[3];

    // LEVELS
    minrail_pfal_buf_1 level1_a (.A(a), .A_N(a_n), .VPC(vpc[1]), .VPC_B(vpc_b[1]),
                                 .Y(a1), .Y_N(a1_n));
    minrail_pfal_buf_1 level1_b (.A(b), .A_N(b_n), .VPC(vpc[1]), .VPC_B(vpc_b[1]),
                                 .Y(b1), .Y_N(b1_n));
    minrail_pfal_xor2_1 level2_sum (.A(a1), .A_N(a1_n), .B(b1), .B_N(b1_n),
                                    .VPC(vpc[2]), .VPC_B(vpc_b[2]), .Y(sum2), .Y_N(sum2_n));
    minrail_pfal_and2_1 level2_carry (.A(a1), .A_N(a1_n), .B(b1), .B_N(b1_n),
                                      .VPC(vpc[2]), .VPC_B(vpc_b[2]), .Y(carry2), .Y_N(carry2_n));
    minrail_pfal_buf_1 level3_sum (.A(sum2), .A_N(sum2_n), .VPC(vpc[3]), .VPC_B(vpc_b[3]),
                                   .Y(sum), .Y_N(sum_n));
    minrail_pfal_buf_1 level3_carry (.A(carry2), .A_N(carry2_n), .VPC(vpc[3]), .VPC_B(vpc_b[3]),
                                     .Y(carry), .Y_N(carry_n));

    // COMPLETION AND CONTROL
    // Each pair's OR, and the two ORs of a level joined by a C-element. The
    // environment's pairs count as level 0.
    rspal_c_element #(STEP) done_0 (reset_b, a | a_n, b | b_n, done[0]);
    rspal_c_element #(STEP) done_1 (reset_b, a1 | a1_n, b1 | b1_n, done[1]);
    rspal_c_element #(STEP) done_2 (reset_b, sum2 | sum2_n, carry2 | carry2_n, done[2]);
    rspal_c_element #(STEP) done_3 (reset_b, sum | sum_n, carry | carry_n, done[3]);
    rspal_c_element #(STEP) control_1 (reset_b, done[0], !done[2], request[1]);
    rspal_c_element #(STEP) control_2 (reset_b, done[1], !done[3], request[2]);
    rspal_c_element #(STEP) control_3 (reset_b, done[2], !acknowledge, request[3]);

    // RAILS WHILE VPC IS LOW
    rspal_rail_watch #(LAG) watch_1 (vpc[1], {a1, a1_n, b1, b1_n});
    rspal_rail_watch #(LAG) watch_2 (vpc[2], {sum2, sum2_n, carry2, carry2_n});
    rspal_rail_watch #(LAG) watch_3 (vpc[3], {sum, sum_n, carry, carry_n});

    // Waits for a completion signal, by a fixed count of 10 ps steps
    task automatic await(input integer level, input value, output ok);
        integer steps;
        begin
            ok = 1'b0;
            for (steps = 0; steps < PATIENCE / 0.01 && !ok; steps = steps + 1) begin
                if (done[level] === value)
                    ok = 1'b1;
                else
                    #0.01;
            end
        end
    endtask

    // ENVIRONMENT
    // Each token arrives once level 1 is reset and returns to the spacer once it has evaluated.
    integer sent;
    reg ok;
    initial begin
        #RESET;
        for (sent = 0; sent < TOKENS; sent = sent + 1) begin
            await(1, 1'b0, ok);
            if (!ok)
                break;
            {a, a_n} = {tokens[sent][1], !tokens[sent][1]};
            {b, b_n} = {tokens[sent][0], !tokens[sent][0]};
            await(1, 1'b1, ok);
            {a, a_n} = 2'b00;
            {b, b_n} = 2'b00;
            if (!ok)
                break;
        end
    end

    // Reads each result of level 3 and acknowledges it
    integer received;
    reg taken;
    initial begin
        #RESET;
        for (received = 0; received < TOKENS; received = received + 1) begin
            await(3, 1'b1, taken);
            if (!taken)
                break;
            if ({sum, sum_n} === {^tokens[received], !(^tokens[received])}
                    && {carry, carry_n} === {&tokens[received], !(&tokens[received])})
                right = right + 1;
            #STEP acknowledge = 1'b1;
            await(3, 1'b0, taken);
            if (!taken)
                break;
            #STEP acknowledge = 1'b0;
        end
        lost = TOKENS - received;
        finished = 1'b1;
    end

endmodule

// Counts the falls of VPC after an evaluation, each sampled halfway to the rise of VPC_B
module rspal_rail_watch #(parameter real LAG = 0.070) (
    input wire vpc,
    input wire [3:0] rails
);

    integer falls = 0;
    integer faults = 0;
    reg risen = 1'b0;

    always @(posedge vpc)
        risen = 1'b1;

    always @(negedge vpc) begin
        if (risen) begin
            risen = 1'b0;
            #(LAG / 2);
            falls = falls + 1;
            if (rails !== 4'b0000)
                faults = faults + 1;
        end
    end

endmodule

// Muller C-element with an active-low reset
module rspal_c_element #(parameter real DELAY = 0.100) (
    input wire reset_b,
    input wire first,
    input wire second,
    output reg out
);

    always @(reset_b or first or second) begin
        if (reset_b === 1'b0)
            out <= #DELAY 1'b0;
        else if (reset_b !== 1'b1)
            out <= #DELAY 1'bx;
        else if (first === 1'b1 && second === 1'b1)
            out <= #DELAY 1'b1;
        else if (first === 1'b0 && second === 1'b0)
            out <= #DELAY 1'b0;
        // An input that still equals the output holds it, whatever the other is
        else if (first !== out && second !== out)
            out <= #DELAY 1'bx;
    end

endmodule

`default_nettype wire
