// Sequencer inside ngspice

// Flat ports of at most 32 bits each, as the d_cosim shims keep a port in one word.
module sequencer_cosim #(
    parameter int WINDOW = 256
) (
    input  logic [17:0] inputs,
    output logic [17:0] up,
    output logic [17:0] down,
    output logic [17:0] up_n,
    output logic [17:0] down_n,
    output logic [31:0] status
);
    logic chop, table_valid;
    logic [4:0] unit_under_test;
    logic [19:0] table_data;
    logic [4:0] table_index;

    sequencer #(.WINDOW(WINDOW)) core (
        .clk(inputs[17]),
        .rst_n(inputs[16]),
        .cal_en(inputs[15]),
        .therm(inputs[14:0]),
        .element_up(up),
        .element_down(down),
        .element_up_n(up_n),
        .element_down_n(down_n),
        .chop,
        .unit_under_test,
        .table_data,
        .table_index,
        .table_valid
    );

    assign status = {chop, unit_under_test, table_data, table_index, table_valid};

    // report progress to the bench every 16 cycles
    int unsigned cycles = 0;
    always @(posedge inputs[17]) begin
        cycles <= cycles + 1;
        if ((cycles + 1) % 16 == 0) begin
            $display("sequencer cycle %0d", cycles + 1);
            $fflush();
        end
    end
endmodule
