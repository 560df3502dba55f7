`timescale 1ns / 1ps

// One power-up of bitra_ctrl: unknown state and inputs, then reset
//
// ClockMode 0 runs the clock from power-up, 1 holds it low and 2 high until
// 14 ns after reset is released, and 3 leaves the pin floating until then.
// The first write starts at 200 ns, or with EarlyWrite 2 ns after the
// release, so that its first bit is taken by the first clock edge. The
// outputs are sampled every nanosecond from 1 ns after reset is asserted to
// the end, and until the first write they must show the reset values.
module bitra_ctrl_reset_case #(
    parameter int   ClockMode = 0,
    parameter logic PowerUpReset = 1'bx,
    parameter real  AssertNs = 12.3,
    parameter real  ReleaseNs = 81.0,
    parameter bit   EarlyWrite = 1'b0
) (
    output int samples,
    output int unknown_bits,
    output int wrong_bits
);

    // trim = 8, det_en and cfg_out low
    localparam logic [5:0] ResetOutputs = 6'b1000_0_0;
    localparam real WriteNs = 200.0;
    localparam real EndNs = 330.0;

    logic       clk;
    logic       rst_n = PowerUpReset;
    logic       test_mode = 1'bx;
    logic       cfg_en = 1'bx;
    logic       cfg_data = 1'bx;
    logic [3:0] trim;
    logic       det_en;
    logic       cfg_out;
    logic       written = 1'b0;

    bitra_ctrl dut (.*);

    task automatic at(input real time_ns);
        #(time_ns - $realtime);
    endtask

    // Clock
    initial begin
        case (ClockMode)
            0, 1: clk = 1'b0;
            2: clk = 1'b1;
            default: clk = 1'bz;
        endcase
        if (ClockMode != 0) begin
            at(ReleaseNs + 14.0);
            clk = 1'b0;
        end
        forever #5 clk = ~clk;
    end

    // Reset, then cfg_data and test_mode driven well after it
    initial begin
        at(AssertNs);
        rst_n = 1'b0;
        at(ReleaseNs - 1.0);
        cfg_en = 1'b0;
        at(ReleaseNs);
        rst_n = 1'b1;

        fork
            begin
                at(ReleaseNs + 50.0);
                test_mode = 1'b0;
                at(ReleaseNs + 70.0);
                test_mode = 1'b1;
            end
            begin
                if (EarlyWrite) begin
                    at(ReleaseNs + 2.0);
                end else begin
                    at(ReleaseNs + 50.0);
                    cfg_data = 1'b0;
                    at(WriteNs);
                    @(negedge clk);
                end
                write(5'b1_0101);
            end
        join
    end

    // The first bit goes out at once and the others on falling edges
    task automatic write(input logic [4:0] word);
        written = 1'b1;
        cfg_en = 1'b1;
        for (int index = 4; index >= 0; index--) begin
            cfg_data = word[index];
            @(negedge clk);
        end
        cfg_en = 1'b0;
        cfg_data = 1'b0;
    endtask

    // Samples
    initial begin
        samples = 0;
        unknown_bits = 0;
        wrong_bits = 0;
        at(AssertNs + 1.0);
        while ($realtime <= EndNs) begin
            sample({trim, det_en, cfg_out});
            #1.0;
        end
    end

    task automatic sample(input logic [5:0] outputs);
        int unknown;
        int wrong;
        unknown = 0;
        wrong = 0;
        for (int place = 0; place < 6; place++) begin
            if (outputs[place] !== 1'b0 && outputs[place] !== 1'b1)
                unknown++;
            else if (!written && outputs[place] !== ResetOutputs[place])
                wrong++;
        end
        samples++;
        unknown_bits += unknown;
        wrong_bits += wrong;
        if (unknown + wrong > 0)
            $display("bitra_ctrl_reset_tb error: clock mode %0d, outputs %b (trim, det_en, cfg_out) at %0.1f ns",
                     ClockMode, outputs, $realtime);
    endtask

endmodule

// Reset test of bitra_ctrl over several power-ups
module bitra_ctrl_reset_tb;

    localparam int Cases = 8;

    int samples[Cases];
    int unknown_bits[Cases];
    int wrong_bits[Cases];

    bitra_ctrl_reset_case #(.ClockMode(0)) running (
        samples[0], unknown_bits[0], wrong_bits[0]);
    bitra_ctrl_reset_case #(.ClockMode(1), .PowerUpReset(1'b1)) stopped_low (
        samples[1], unknown_bits[1], wrong_bits[1]);
    bitra_ctrl_reset_case #(.ClockMode(2)) stopped_high (
        samples[2], unknown_bits[2], wrong_bits[2]);
    bitra_ctrl_reset_case #(.ClockMode(3)) floating (
        samples[3], unknown_bits[3], wrong_bits[3]);

    // 2 ns reset pulses, with the clock stopped and between running edges
    bitra_ctrl_reset_case #(.ClockMode(1), .AssertNs(50.0), .ReleaseNs(52.0)) short_stopped (
        samples[4], unknown_bits[4], wrong_bits[4]);
    bitra_ctrl_reset_case #(.ClockMode(0), .AssertNs(51.0), .ReleaseNs(53.0)) short_running (
        samples[5], unknown_bits[5], wrong_bits[5]);

    // A write from the first clock edge after the release
    bitra_ctrl_reset_case #(.ClockMode(1), .EarlyWrite(1'b1)) early_stopped (
        samples[6], unknown_bits[6], wrong_bits[6]);
    bitra_ctrl_reset_case #(.ClockMode(0), .EarlyWrite(1'b1)) early_running (
        samples[7], unknown_bits[7], wrong_bits[7]);

    initial begin
        int total_samples;
        int total_unknown;
        int total_wrong;
        total_samples = 0;
        total_unknown = 0;
        total_wrong = 0;
        #400;
        for (int index = 0; index < Cases; index++) begin
            total_samples += samples[index];
            total_unknown += unknown_bits[index];
            total_wrong += wrong_bits[index];
        end
        $display("bitra_ctrl_reset_tb summary: %0d samples, %0d unknown output bits, %0d wrong output bits",
                 total_samples, total_unknown, total_wrong);
        $finish;
    end

endmodule
