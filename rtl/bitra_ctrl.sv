`timescale 1ns / 1ps

// Trim controller of the BITRA amplifier. While cfg_en is high a shift register
// clocks in det_req and then trim[3] down to trim[0], and on the clock after
// cfg_en falls the held code takes the last five bits, or stays as it was if
// fewer than five were clocked. While cfg_en is low the shift register mirrors
// the held code, so a write pushes the old code out on cfg_out, MSB first.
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
    localparam logic [2:0] WordBits = 3'd5;

    logic [4:0] held;
    logic [4:0] shift;
    logic [2:0] count;
    logic       cfg_en_q;
    logic       update;
    logic [4:0] next_held;

    assign update = cfg_en_q & ~cfg_en;
    assign next_held = (update && count == WordBits) ? shift : held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cfg_en_q <= 1'b0;
            count    <= 3'd0;
            shift    <= ResetCode;
            held     <= ResetCode;
        end else begin
            cfg_en_q <= cfg_en;

            // Bits clocked in this write, saturating at a whole word
            if (cfg_en)
                count <= (count == WordBits) ? count : count + 3'd1;
            else
                count <= 3'd0;

            // A completed write leaves the new code in the shift register on
            // the update cycle, and a short one reloads the held code.
            if (cfg_en)
                shift <= {shift[3:0], cfg_data};
            else
                shift <= next_held;

            held <= next_held;
        end
    end

    assign trim    = held[3:0];
    assign det_en  = test_mode & held[4];
    assign cfg_out = shift[4];

endmodule
