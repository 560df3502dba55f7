`timescale 1ns / 1ps

// Trim controller of the BITRA amplifier. A serial write clocks five bits
// (det_req, then trim[3] down to trim[0]) into a shift register while cfg_en is
// high, and the held code takes them on the clock after cfg_en falls. While
// cfg_en is low the shift register mirrors the held code, so a write pushes the
// old code out on cfg_out, MSB first, one bit per rising clk edge.
module bitra_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_mode,
    input  logic       cfg_en,
    input  logic       cfg_data,
    output logic [3:0] trim,
    output logic       det_en,
    output logic       cfg_out
);

    // det_req = 0, trim = 8
    localparam logic [4:0] ResetCode = 5'b0_1000;

    logic [4:0] held;
    logic [4:0] shift;
    logic       cfg_en_q;
    logic       update;

    assign update = cfg_en_q & ~cfg_en;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cfg_en_q <= 1'b0;
            shift    <= ResetCode;
            held     <= ResetCode;
        end else begin
            cfg_en_q <= cfg_en;

            // On the update cycle the shift register already holds the new
            // code, so it keeps it rather than reloading the old one.
            if (cfg_en)
                shift <= {shift[3:0], cfg_data};
            else if (!update)
                shift <= held;

            if (update)
                held <= shift;
        end
    end

    assign trim    = held[3:0];
    assign det_en  = test_mode & held[4];
    assign cfg_out = shift[4];

endmodule
