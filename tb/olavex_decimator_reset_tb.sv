// ==============================================================================
// olavex_decimator_reset_tb.sv : unknown output bits after reset
// ==============================================================================
`timescale 1ns / 1ps

module olavex_decimator_reset_tb;

    localparam real PERIOD_NS = 200.0;
    localparam int  WIDTH     = 20;
    localparam int  RUN_BITS  = 400;
    localparam int  SEED      = 11;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic dout = 1'bx;
    logic signed [WIDTH-1:0] i_out, q_out;
    logic valid;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    olavex_decimator dut (.clk, .rst_n, .dout, .i_out, .q_out, .valid);

    // ------------------------------------------------------------------------
    // Output watch
    // ------------------------------------------------------------------------
    // Every output bit is looked at 1 ns after each clock edge and at the
    // middle of each half period, from the first time rst_n is asserted.
    logic watching = 1'b0;
    int   unknown_outputs = 0;
    int   looks = 0;
    int   strobes = 0;

    task automatic look;
        logic [2*WIDTH:0] outputs;
        outputs = {i_out, q_out, valid};
        looks++;
        for (int k = 0; k <= 2 * WIDTH; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown_outputs++;
    endtask

    initial begin
        wait (rst_n === 1'b0);
        watching = 1'b1;
    end

    always @(clk) if (watching) begin
        #1  look();
        #49 look();
    end

    always @(negedge clk) if (valid === 1'b1) strobes++;

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------
    // dout is unknown whenever rst_n is asserted, as an unreset modulator's
    // output would be.
    int random_state = SEED;

    task automatic run_bits(input int count);
        repeat (count) @(posedge clk) dout <= #1 $random(random_state);
    endtask

    initial begin
        repeat (3) @(posedge clk);

        // power-up reset
        #37 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #61 rst_n = 1'b1;
        run_bits(RUN_BITS);

        // asserted mid-run, away from any edge
        #83 rst_n = 1'b0;
        dout = 1'bx;
        repeat (2) @(posedge clk);
        #5 rst_n = 1'b1;
        run_bits(RUN_BITS);

        // asserted and released close to the falling edge
        @(negedge clk);
        #0.5 rst_n = 1'b0;
        dout = 1'bx;
        @(negedge clk);
        #0.5 rst_n = 1'b1;
        run_bits(RUN_BITS);

        $display("looks = %0d", looks);
        $display("strobes = %0d", strobes);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
