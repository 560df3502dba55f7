`timescale 1ns / 1ps

// Self-checking testbench of bitra_ctrl against a reference model of the held code
module ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_mode = 1'b0;
    logic       cfg_en = 1'b0;
    logic       cfg_data = 1'b0;
    logic [3:0] trim;
    logic       det_en;
    logic       cfg_out;

    // Reference model: {det_req, trim}
    logic [4:0] model = 5'b0_1000;

    int checks = 0;
    int failures = 0;

    bitra_ctrl dut (.*);

    always #5 clk = ~clk;

    initial begin
        #200us;
        $display("ERROR: time-out");
        $display("ctrl_tb FAIL %0d of %0d checks", failures + 1, checks + 1);
        $finish;
    end

    task automatic check(input string what, input logic [4:0] got, input logic [4:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("ERROR: %s is %b, expected %b at %0t", what, got, want, $time);
        end
    endtask

    task automatic check_outputs(input string when);
        check({when, ": trim"}, {1'b0, trim}, {1'b0, model[3:0]});
        check({when, ": det_en"}, {4'b0, det_en}, {4'b0, test_mode & model[4]});
    endtask

    // Drives each bit on a falling edge and reads cfg_out just before it,
    // so the read-back is taken half a period before the rising edge.
    task automatic write(input logic [4:0] value);
        logic [4:0] readback;

        @(negedge clk);
        cfg_en = 1'b1;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            if (bit_index != 4)
                @(negedge clk);
            readback[bit_index] = cfg_out;
            cfg_data = value[bit_index];
            check_outputs("during write");
        end

        @(negedge clk);
        cfg_en = 1'b0;
        cfg_data = 1'b0;
        check("read-back", readback, model);
        check_outputs("before update");

        @(negedge clk);
        model = value;
        check_outputs("after update");
        check("cfg_out after update", {4'b0, cfg_out}, {4'b0, value[4]});
    endtask

    initial begin
        // Reset with test mode on: the detector must stay off
        test_mode = 1'b1;
        #12;
        check_outputs("in reset");
        check("cfg_out in reset", {4'b0, cfg_out}, 5'b0);

        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_outputs("after reset");
        check("cfg_out after reset", {4'b0, cfg_out}, 5'b0);

        // Codes whose bit reversal differs from themselves
        write(5'b1_0101);
        write(5'b0_1111);
        write(5'b1_0000);
        write(5'b0_0001);
        write(5'b1_1110);
        write(5'b0_0110);

        // Every value, in a scrambled order
        for (int step = 0; step < 32; step++)
            write(5'((step * 13 + 7) % 32));

        // det_en follows test_mode while det_req is held
        write(5'b1_1001);
        test_mode = 1'b0;
        #1;
        check_outputs("test_mode low");
        test_mode = 1'b1;
        #1;
        check_outputs("test_mode high");

        // Idle clocks leave the code alone
        repeat (10) @(negedge clk);
        check_outputs("idle");

        // Reset in the middle of a write, away from any clock edge
        @(negedge clk);
        cfg_en = 1'b1;
        cfg_data = 1'b1;
        repeat (3) @(negedge clk);
        #2;
        rst_n = 1'b0;
        model = 5'b0_1000;
        #1;
        check_outputs("reset during write");
        cfg_en = 1'b0;
        cfg_data = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_outputs("after aborted write");
        write(5'b1_0011);

        if (failures == 0)
            $display("ctrl_tb PASS %0d checks", checks);
        else
            $display("ctrl_tb FAIL %0d of %0d checks", failures, checks);
        $finish;
    end

endmodule
