// Sequencer replay harness
`timescale 1ns / 1ps

module sequencer_replay;
    parameter int WINDOW = 16;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cal_en = 1'b0;
    logic [14:0] therm = '0;
    logic [17:0] element_up, element_down, element_up_n, element_down_n;
    logic chop, table_valid;
    logic [4:0] unit_under_test;
    logic [19:0] table_data;
    logic [4:0] table_index;

    sequencer #(.WINDOW(WINDOW)) dut (.*);

    int stimulus, response, fields;
    int reset_level, calibrating;
    string stimulus_name, response_name;

    // replay one line a cycle
    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("response=%s", response_name))
            $fatal(1, "give +stimulus= and +response=");
        stimulus = $fopen(stimulus_name, "r");
        response = $fopen(response_name, "w");
        if (stimulus == 0 || response == 0)
            $fatal(1, "can't open the replay files");
        #1;
        while (!$feof(stimulus)) begin
            fields = $fscanf(stimulus, "%d %d %h\n", reset_level, calibrating, therm);
            if (fields != 3)
                break;
            rst_n = reset_level[0];
            cal_en = calibrating[0];
            #1;
            $fdisplay(response, "%b %b %b %0d %h %b %0d %b %b", element_up, element_down, chop, unit_under_test,
                      table_data, table_valid, table_index, element_up_n, element_down_n);
            #9 clk = 1'b1;
            #10 clk = 1'b0;
        end
        $fclose(response);
        $finish;
    end
endmodule
