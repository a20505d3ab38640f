// BOURX control logic

module bourx_ctrl (
    input  logic       pd,
    input  logic       brst,
    input  logic       test_en,
    input  logic       test_clk,
    input  logic [2:0] test_code,
    output logic       pdi,
    output logic       pdib,
    output logic       fast,
    output logic       fastb,
    output logic       hold,
    output logic       holdb,
    output logic [2:0] steer,
    output logic [2:0] steerb
);

    logic [2:0] code;

    // capture the injector code; cleared while test mode is off
    always_ff @(posedge test_clk or negedge test_en) begin
        if (!test_en)
            code <= 3'b000;
        else
            code <= test_code;
    end

    // bias enable and loop modes
    assign pdi   = pd;
    assign pdib  = ~pd;
    assign fast  = brst & ~test_en & ~pd;
    assign fastb = ~fast;
    assign hold  = test_en & ~pd;
    assign holdb = ~hold;

    // steer each injector cell into the input while the clock is high
    assign steer  = code & {3{test_clk & test_en}};
    assign steerb = ~steer;

endmodule
