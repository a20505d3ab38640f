// Control logic testbench

`timescale 1ns / 1ps

module ctrl_tb;

    logic       pd, brst, test_en, test_clk;
    logic [2:0] test_code;
    logic       pdi, pdib, fast, fastb, hold, holdb;
    logic [2:0] steer, steerb;

    bourx_ctrl dut (.*);

    integer failures = 0;
    integer checks = 0;
    logic [2:0] expected_code;

    // compare every output with the reference behaviour
    task automatic check(string what);
        logic [2:0] want_steer;
        want_steer = (test_en && test_clk) ? expected_code : 3'b000;
        checks++;
        if (pdi !== pd || pdib !== !pd
            || fast !== (brst && !test_en && !pd) || fastb !== !(brst && !test_en && !pd)
            || hold !== (test_en && !pd) || holdb !== !(test_en && !pd)
            || steer !== want_steer || steerb !== ~want_steer) begin
            failures++;
            $display("FAIL %s at %0t: pd=%b brst=%b en=%b clk=%b code=%b -> pdi=%b fast=%b hold=%b steer=%b steerb=%b (want steer %b)",
                     what, $time, pd, brst, test_en, test_clk, test_code, pdi, fast, hold, steer, steerb, want_steer);
        end
    endtask

    task automatic clock_cycle(input logic [2:0] code);
        test_code = code;
        #20 test_clk = 1;
        if (test_en) expected_code = code;
        #5 check("clock high");
        #25 check("clock high, settled");
        test_clk = 0;
        #5 check("clock low");
        #45;
    endtask

    initial begin
        pd = 1; brst = 0; test_en = 0; test_clk = 0; test_code = 3'b000;
        expected_code = 3'b000;
        #10 check("power-down");

        // walk the static inputs through all their levels
        $display("logic: static modes");
        for (int value = 0; value < 8; value++) begin
            {pd, brst, test_en} = value[2:0];
            if (!test_en) expected_code = 3'b000;
            #5 check("static");
        end

        // tester procedure: codes 1 to 7, then every code again with clear between
        $display("logic: tester procedure");
        pd = 0; brst = 0; test_en = 1;
        #10 check("test mode entered");
        for (int code = 1; code < 8; code++)
            repeat (3) clock_cycle(code[2:0]);
        for (int code = 0; code < 8; code++) begin
            clock_cycle(code[2:0]);
            test_en = 0; expected_code = 3'b000;
            #5 check("cleared by test_en low");
            test_clk = 1;
            #5 check("clock ignored while cleared");
            test_clk = 0;
            #5 test_en = 1;
            #5 check("test mode again");
        end

        // BRST is ignored in test mode and power-down
        $display("logic: burst reset against test mode and power-down");
        brst = 1;
        #5 check("brst in test mode");
        test_en = 0; expected_code = 3'b000;
        #5 check("brst alone");
        pd = 1;
        #5 check("brst in power-down");

        $display("logic: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
