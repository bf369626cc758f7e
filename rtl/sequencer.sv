// vernotch calibration sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter int WINDOW = 4096,
    parameter int HOLDOFF = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] therm,
    input  logic        cal_en,
    output logic [17:0] element_up,
    output logic [17:0] element_down,
    output logic [17:0] element_up_n,
    output logic [17:0] element_down_n,
    output logic        chop,
    output logic [4:0]  unit_under_test,
    output logic [19:0] table_data,
    output logic [4:0]  table_index,
    output logic        table_valid
);

    localparam int RING = 17;
    localparam int HALF = WINDOW / 2;
    localparam longint WEIGHT_SUM = longint'(HALF) * (HALF + 1);
    localparam int SHIFT = 16;
    // The dump divides by the window's sum, a constant, so it is a multiply by its rounded reciprocal.
    localparam longint RECIPROCAL = ((64'd1 << (16 + SHIFT)) + WEIGHT_SUM / 2) / WEIGHT_SUM;
    localparam logic signed [33:0] FACTOR = 34'(RECIPROCAL);
    localparam int COUNT_W = $clog2(HOLDOFF + WINDOW + 1);
    localparam int ACC_W = $clog2(WEIGHT_SUM * 15) + 2;

    logic [4:0] code;
    logic chop_delayed;
    logic [COUNT_W-1:0] count;
    logic signed [ACC_W-1:0] accumulator;

    // count the comparators that tripped
    function automatic logic [4:0] ones(input logic [14:0] bits);
        ones = '0;
        for (int k = 0; k < 15; k++)
            ones = ones + 5'(bits[k]);
    endfunction

    assign code = ones(therm);

    // map ring positions to elements
    // Every element is parked in reset, so that a loop coming out of power-up gets no feedback
    // from a code that no comparator has decided yet.
    for (genvar element = 0; element < RING; element++) begin : ring
        wire [5:0] offset = 6'(element + RING - 1) - 6'(unit_under_test);
        wire [4:0] position = (offset >= 6'(RING)) ? 5'(offset - 6'(RING)) : 5'(offset);
        wire tested = unit_under_test == 5'(element);
        assign element_up[element] = rst_n && (tested ? chop : position < 5'd15 && position < code);
        assign element_down[element] = rst_n && (tested ? ~chop : position < 5'd15 && position >= code);
    end

    assign element_up[17] = rst_n && ~chop;
    assign element_down[17] = rst_n && chop;

    // drive the DAC's PMOS switches from their own output cells
    assign element_up_n = ~element_up;
    assign element_down_n = ~element_down;

    // weight and demodulate one code
    logic [COUNT_W-1:0] index;
    logic [COUNT_W-1:0] weight;
    logic signed [5:0] level;
    logic signed [ACC_W-1:0] term;
    logic signed [ACC_W-1:0] total;
    logic signed [ACC_W+33:0] scaled;

    always_comb begin
        index = count - COUNT_W'(HOLDOFF);
        weight = (index < COUNT_W'(HALF)) ? index + 1'b1 : COUNT_W'(WINDOW) - index;
        level = $signed({1'b0, code, 1'b0}) - 6'sd15;
        term = $signed({1'b0, weight}) * (chop_delayed ? level : -level);
        total = accumulator + term;
        scaled = ((ACC_W + 34)'(total) * FACTOR + (1 <<< (SHIFT - 1))) >>> SHIFT;
    end

    wire measuring = count >= COUNT_W'(HOLDOFF) && count < COUNT_W'(HOLDOFF + WINDOW);
    wire dumping = count == COUNT_W'(HOLDOFF + WINDOW - 1);
    wire advancing = count == COUNT_W'(HOLDOFF + WINDOW);

    // chop, integrate and dump, rotate
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chop <= 1'b0;
            chop_delayed <= 1'b0;
            unit_under_test <= '0;
            count <= '0;
            accumulator <= '0;
            table_data <= '0;
            table_index <= '0;
            table_valid <= 1'b0;
        end else begin
            chop <= ~chop;
            chop_delayed <= chop;
            table_valid <= 1'b0;
            if (!cal_en) begin
                count <= '0;
                accumulator <= '0;
            end else begin
                if (measuring)
                    accumulator <= dumping ? '0 : total;
                if (dumping) begin
                    table_data <= scaled[19:0];
                    table_index <= unit_under_test;
                    table_valid <= 1'b1;
                end
                if (advancing) begin
                    unit_under_test <= (unit_under_test == 5'(RING - 1)) ? '0 : unit_under_test + 1'b1;
                    count <= '0;
                end else
                    count <= count + 1'b1;
            end
        end
    end

endmodule
