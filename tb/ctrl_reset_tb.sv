// Control logic reset test

`timescale 1ns / 1ps

module ctrl_reset_tb;

    logic       pd, brst, test_en, test_clk;
    logic [2:0] test_code;
    logic       pdi, pdib, fast, fastb, hold, holdb;
    logic [2:0] steer, steerb;

    bourx_ctrl dut (.*);

    integer unknown = 0;

    // count output bits that are X or Z
    task automatic count_unknown(string what);
        logic [11:0] outputs;
        outputs = {pdi, pdib, fast, fastb, hold, holdb, steer, steerb};
        for (int bit_index = 0; bit_index < 12; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                unknown++;
                $display("UNKNOWN %s: output bit %0d at %0t", what, bit_index, $time);
            end
    endtask

    initial begin
        // registers start unknown; TEST_EN low is the reset
        pd = 0; brst = 0; test_en = 0; test_clk = 0; test_code = 3'bxxx;
        #10 count_unknown("reset, clock low");
        test_clk = 1;
        #10 count_unknown("reset, clock high");
        test_clk = 0; test_code = 3'b101;
        test_en = 1;
        #10 count_unknown("out of reset");
        test_clk = 1;
        #10 count_unknown("first clock");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
