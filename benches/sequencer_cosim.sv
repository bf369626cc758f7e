// Sequencer inside ngspice
`timescale 1ns / 1ps

module sequencer_cosim #(
    parameter int WINDOW = 256
) (
    input  logic [17:0] inputs,
    output logic [62:0] outputs
);
    logic [17:0] element_up, element_down;
    logic chop, table_valid;
    logic [4:0] unit_under_test;
    logic [19:0] table_data;

    sequencer #(.WINDOW(WINDOW)) core (
        .clk(inputs[17]),
        .rst_n(inputs[16]),
        .cal_en(inputs[15]),
        .therm(inputs[14:0]),
        .element_up,
        .element_down,
        .chop,
        .unit_under_test,
        .table_data,
        .table_valid
    );

    // d_cosim drops the changes of its first step, so outputs start known and follow after a gate delay
    initial outputs = '0;
    always @* outputs <= #0.1 {element_up, element_down, chop, unit_under_test, table_data, table_valid};
endmodule
