`timescale 1ns / 1ps

// Reference model of the trim controller, one write at a time
module bitra_ctrl_ref (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_mode,
    input  logic       cfg_en,
    input  logic       cfg_data,
    output logic [3:0] trim,
    output logic       det_en,
    output logic       cfg_out
);

    localparam int WordBits = 5;

    // Held code, detector off at mid code after reset
    logic       det_req = 1'b0;
    logic [3:0] code = 4'd8;

    // Bits of the write under way, in the order they were clocked
    logic written[$];

    // The bit that cfg_out carries after index bits of a write: the held code
    // goes out first, det_req leading, and then the new bits follow it.
    function automatic logic stream_bit(input int index);
        logic [WordBits-1:0] word;
        word = {det_req, code};
        if (index < WordBits)
            return word[WordBits - 1 - index];
        return written[index - WordBits];
    endfunction

    // A write ends: keep the last five bits clocked, or nothing from a short one
    task automatic end_write();
        int first;
        if (written.size() >= WordBits) begin
            first = written.size() - WordBits;
            det_req = written[first];
            for (int place = 0; place < 4; place++)
                code[3 - place] = written[first + 1 + place];
        end
        written.delete();
    endtask

    always @(negedge rst_n) begin
        det_req = 1'b0;
        code = 4'd8;
        written.delete();
        cfg_out = stream_bit(0);
    end

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            if (cfg_en === 1'b1)
                written.push_back(cfg_data);
            else if (written.size() > 0)
                end_write();
            cfg_out = stream_bit(written.size());
        end
    end

    initial cfg_out = 1'b0;

    assign trim = code;
    assign det_en = test_mode & det_req;

endmodule
