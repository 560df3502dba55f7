`timescale 1ns / 1ps

// Self-checking testbench of bitra_ctrl against its reference model
module bitra_ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       test_mode = 1'b0;
    logic       cfg_en = 1'b0;
    logic       cfg_data = 1'b0;
    logic [3:0] trim;
    logic       det_en;
    logic       cfg_out;
    logic [3:0] model_trim;
    logic       model_det_en;
    logic       model_cfg_out;

    int checks = 0;
    int failures = 0;

    // Bits of cfg_out as each bit of the last write was driven, first bit at
    // the top of the count
    logic [15:0] readback;

    int seed = 1;

    bitra_ctrl dut (
        .clk, .rst_n, .test_mode, .cfg_en, .cfg_data,
        .trim, .det_en, .cfg_out
    );

    bitra_ctrl_ref model (
        .clk, .rst_n, .test_mode, .cfg_en, .cfg_data,
        .trim(model_trim), .det_en(model_det_en), .cfg_out(model_cfg_out)
    );

    // 100 MHz
    always #5 clk = ~clk;

    initial begin
        #1ms;
        $display("bitra_ctrl_tb error: time-out at %0d ns", $time);
        $fatal(1);
    end

    // Checks

    task automatic check(input string what, input logic [4:0] got, input logic [4:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("bitra_ctrl_tb error: %s is %b, expected %b at %0d ns", what, got, want, $time);
        end
    endtask

    // Against the model 2 ns after every clock edge, so the asynchronous
    // steps placed 1 ns after a falling edge are seen within a cycle
    always @(clk) begin
        #2;
        check("trim", {1'b0, trim}, {1'b0, model_trim});
        check("det_en", {4'b0, det_en}, {4'b0, model_det_en});
        check("cfg_out", {4'b0, cfg_out}, {4'b0, model_cfg_out});
    end

    task automatic expect_outputs(input string what, input logic [3:0] want_trim, input logic want_det_en);
        check({what, ": trim"}, {1'b0, trim}, {1'b0, want_trim});
        check({what, ": det_en"}, {4'b0, det_en}, {4'b0, want_det_en});
    endtask

    task automatic expect_readback(input string what, input logic [4:0] want);
        check({what, ": read-back"}, readback[4:0], want);
    endtask

    // Stimulus, driven on the falling edge

    // Drives count bits MSB first, one a clock period, and drops cfg_en on
    // the falling edge after the last one. A count of 0 is a cfg_en pulse
    // between a falling and a rising edge, which no rising edge samples.
    task automatic send(input logic [15:0] bits, input int count);
        readback = '0;
        if (count == 0) begin
            @(negedge clk);
            #1 cfg_en = 1'b1;
            #2 cfg_en = 1'b0;
            return;
        end
        for (int index = count - 1; index >= 0; index--) begin
            @(negedge clk);
            readback[index] = cfg_out;
            cfg_en = 1'b1;
            cfg_data = bits[index];
        end
        @(negedge clk);
        cfg_en = 1'b0;
        cfg_data = 1'b0;
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    // A 5-bit write and the clock that loads it
    task automatic write(input logic [4:0] word);
        send({11'b0, word}, 5);
        idle(1);
    endtask

    task automatic drive_reset(input logic level);
        @(negedge clk);
        #1 rst_n = level;
    endtask

    // Reset asserted after a number of falling edges, released one edge later
    task automatic reset_pulse(input int edges);
        idle(edges);
        #1 rst_n = 1'b0;
        drive_reset(1'b1);
    endtask

    // Sequence

    logic [4:0]  previous;
    logic [4:0]  word;
    logic [31:0] choice;
    logic [15:0] bits;

    initial begin
        // Reset with test mode on: the detector stays off
        test_mode = 1'b1;
        #1 rst_n = 1'b0;
        idle(2);
        expect_outputs("in reset", 4'd8, 1'b0);
        check("in reset: cfg_out", {4'b0, cfg_out}, 5'b0);
        drive_reset(1'b1);
        idle(2);
        expect_outputs("after reset", 4'd8, 1'b0);

        // Every code with det_req 0 and 1, each read back during the next write
        previous = 5'b0_1000;
        for (int step = 0; step < 32; step++) begin
            word = 5'((step * 11 + 3) % 32);
            write(word);
            expect_readback($sformatf("write %b", word), previous);
            expect_outputs($sformatf("write %b", word), word[3:0], word[4]);
            check($sformatf("write %b: cfg_out", word), {4'b0, cfg_out}, {4'b0, word[4]});
            previous = word;
        end

        // Writes with test_mode low keep the detector off
        test_mode = 1'b0;
        write(5'b1_0110);
        expect_readback("test_mode low", previous);
        expect_outputs("test_mode low", 4'b0110, 1'b0);
        write(5'b0_1001);
        expect_outputs("test_mode low, det_req 0", 4'b1001, 1'b0);
        write(5'b1_1100);
        expect_readback("test_mode low", 5'b0_1001);
        expect_outputs("test_mode low, det_req 1", 4'b1100, 1'b0);

        // test_mode toggled with the code held, on and between clock edges
        for (int toggle = 0; toggle < 4; toggle++) begin
            @(negedge clk);
            test_mode = 1'b1;
            #1 expect_outputs("test_mode raised", 4'b1100, 1'b1);
            idle(2);
            #1 test_mode = 1'b0;
            #1 expect_outputs("test_mode dropped", 4'b1100, 1'b0);
        end
        write(5'b0_0011);
        test_mode = 1'b1;
        idle(3);
        expect_outputs("test_mode high, det_req 0", 4'b0011, 1'b0);

        // test_mode dropped in a write: det_en follows the held code
        write(5'b1_0101);
        fork
            send({11'b0, 5'b0_1010}, 5);
            begin
                idle(2);
                #1 test_mode = 1'b0;
                #1 expect_outputs("test_mode low in a write", 4'b0101, 1'b0);
                @(negedge clk);
                #1 test_mode = 1'b1;
                #1 expect_outputs("test_mode high in a write", 4'b0101, 1'b1);
            end
        join
        idle(1);
        expect_outputs("after test_mode in a write", 4'b1010, 1'b0);

        // Idle clocks and cfg_data moving with cfg_en low leave the code alone
        for (int cycle = 0; cycle < 12; cycle++) begin
            @(negedge clk);
            cfg_data = cycle[0];
        end
        cfg_data = 1'b0;
        expect_outputs("idle", 4'b1010, 1'b0);

        // Writes shorter than five bits are discarded, each with bits that
        // would change the held code
        write(5'b1_0110);
        for (int count = 0; count < 5; count++) begin
            send(16'hffff, count);
            idle(1);
            expect_outputs($sformatf("%0d-bit write", count), 4'b0110, 1'b1);
            check($sformatf("%0d-bit write: cfg_out", count), {4'b0, cfg_out}, 5'b1);
            if (count > 0)
                check($sformatf("%0d-bit write: read-back", count),
                      5'(readback[4:0] & ((5'd1 << count) - 5'd1)), 5'(5'b1_0110 >> (5 - count)));
            send(16'h0000, count);
            idle(1);
            expect_outputs($sformatf("%0d-bit write of zeros", count), 4'b0110, 1'b1);
        end

        // Back to back, cfg_en low for exactly one clock between writes
        send({11'b0, 5'b0_0001}, 5);
        send({11'b0, 5'b1_1000}, 5);
        expect_readback("back to back", 5'b0_0001);
        send({11'b0, 5'b0_1111}, 5);
        expect_readback("back to back", 5'b1_1000);
        send({11'b0, 5'b1_0010}, 5);
        expect_readback("back to back", 5'b0_1111);
        idle(1);
        expect_outputs("back to back", 4'b0010, 1'b1);

        // A short write and a whole one back to back, in both orders
        send({13'b0, 3'b101}, 3);
        send({11'b0, 5'b0_0111}, 5);
        expect_readback("whole write after a short one", 5'b1_0010);
        idle(1);
        expect_outputs("whole write after a short one", 4'b0111, 1'b0);
        send({11'b0, 5'b1_1011}, 5);
        send({12'b0, 4'b0100}, 4);
        idle(1);
        expect_outputs("short write after a whole one", 4'b1011, 1'b1);

        // Longer writes keep the last five bits clocked
        send({10'b0, 6'b01_1101}, 6);
        check("6-bit write: read-back", readback[5:1], 5'b1_1011);
        idle(1);
        expect_outputs("6-bit write", 4'b1101, 1'b1);
        send({9'b0, 7'b100_0110}, 7);
        check("7-bit write: read-back", readback[6:2], 5'b1_1101);
        check("7-bit write: early bits", {3'b0, readback[1:0]}, 5'b10);
        idle(1);
        expect_outputs("7-bit write", 4'b0110, 1'b0);
        send(16'b1011_0011_1001, 12);
        idle(1);
        expect_outputs("12-bit write", 4'b1001, 1'b1);

        // Reset in a write, released with cfg_en still high: the three bits
        // clocked after it make a short write
        write(5'b1_0011);
        expect_outputs("before reset in a write", 4'b0011, 1'b1);
        fork
            send({9'b0, 7'b110_1011}, 7);
            begin
                idle(2);
                #1 rst_n = 1'b0;
                #1 expect_outputs("reset in a write", 4'd8, 1'b0);
                check("reset in a write: cfg_out", {4'b0, cfg_out}, 5'b0);
                idle(2);
                expect_outputs("held in reset", 4'd8, 1'b0);
                drive_reset(1'b1);
            end
        join
        idle(1);
        expect_outputs("rest of the write after reset", 4'd8, 1'b0);
        write(5'b1_0101);
        expect_readback("after reset in a write", 5'b0_1000);
        expect_outputs("after reset in a write", 4'b0101, 1'b1);

        // Reset in a write, released after cfg_en falls
        fork
            send({11'b0, 5'b0_0000}, 5);
            begin
                idle(1);
                #1 rst_n = 1'b0;
            end
        join
        drive_reset(1'b1);
        idle(2);
        expect_outputs("write ended in reset", 4'd8, 1'b0);

        // Reset in a write, released with seven bits still to come: those
        // make a whole write of their own
        write(5'b1_1110);
        fork
            send({8'b0, 8'b1011_0111}, 8);
            reset_pulse(1);
        join
        idle(1);
        expect_outputs("seven bits after reset", 4'b0111, 1'b1);

        // Random writes from a fixed seed: 0 to 9 bits, 1 to 3 clocks apart,
        // with test_mode flips and now and then a reset in a write
        for (int transaction = 0; transaction < 300; transaction++) begin
            choice = $random(seed);
            bits = 16'($random(seed));
            if (choice[3:0] == 4'd0)
                test_mode = ~test_mode;
            if (choice[15:11] == 5'd0) begin
                fork
                    send(bits, 3 + int'(choice[17:16]));
                    reset_pulse(2);
                join
            end else begin
                send(bits, int'(choice[7:4]) % 10);
            end
            idle(int'(choice[9:8]) % 3);
        end
        idle(2);

        $display("bitra_ctrl_tb summary: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
