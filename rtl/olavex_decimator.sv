// ==============================================================================
// olavex_decimator.sv : fs/4 quadrature mixer and CIC decimators by 64
// ==============================================================================
module olavex_decimator #(
    parameter int WIDTH = 20
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    dout,
    output logic signed [WIDTH-1:0] i_out,
    output logic signed [WIDTH-1:0] q_out,
    output logic                    valid
);

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    // rst_n clears every register at once, and the release reaches them on
    // the second rising edge of clk, so the first bit of the sequence is the
    // one that dout carries from that edge.
    logic [1:0] reset_sync;
    logic       rst_n_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign rst_n_sync = reset_sync[1];

    // ------------------------------------------------------------------------
    // Bit capture
    // ------------------------------------------------------------------------
    // dout changes just after the rising edge of clk, so it is taken on the
    // falling edge, in the middle of its stable window.
    logic bit_q;

    always_ff @(negedge clk or negedge rst_n_sync)
        if (!rst_n_sync) bit_q <= 1'b0;
        else             bit_q <= dout;

    // ------------------------------------------------------------------------
    // Sample count and fs/4 mixer
    // ------------------------------------------------------------------------
    // The phase is 0 for the first bit taken after reset. I takes +1, 0, -1, 0
    // and Q takes 0, +1, 0, -1 times the bit.
    logic [5:0]              count;
    logic [1:0]              phase;
    logic                    dump;
    logic signed [WIDTH-1:0] bit_value, mixed_i, mixed_q;

    always_ff @(posedge clk or negedge rst_n_sync)
        if (!rst_n_sync) count <= '0;
        else             count <= count + 6'd1;

    assign phase = count[1:0];
    assign dump  = count == 6'd63;

    assign bit_value = bit_q ? WIDTH'(1) : -WIDTH'(1);

    always_comb begin
        case (phase)
            2'd0:    begin mixed_i =  bit_value; mixed_q = '0;         end
            2'd1:    begin mixed_i = '0;         mixed_q =  bit_value; end
            2'd2:    begin mixed_i = -bit_value; mixed_q = '0;         end
            default: begin mixed_i = '0;         mixed_q = -bit_value; end
        endcase
    end

    // ------------------------------------------------------------------------
    // Third-order CIC, I and Q
    // ------------------------------------------------------------------------
    olavex_decimator_cic #(.WIDTH(WIDTH)) cic_i (
        .clk, .rst_n_sync, .dump, .sample(mixed_i), .word(i_out)
    );

    olavex_decimator_cic #(.WIDTH(WIDTH)) cic_q (
        .clk, .rst_n_sync, .dump, .sample(mixed_q), .word(q_out)
    );

    always_ff @(posedge clk or negedge rst_n_sync)
        if (!rst_n_sync) valid <= 1'b0;
        else             valid <= dump;

endmodule


// ==============================================================================
// olavex_decimator_cic : three integrators at fs, three combs at fs/64
// ==============================================================================
module olavex_decimator_cic #(
    parameter int WIDTH = 20
) (
    input  logic                    clk,
    input  logic                    rst_n_sync,
    input  logic                    dump,
    input  logic signed [WIDTH-1:0] sample,
    output logic signed [WIDTH-1:0] word
);

    // Every sum wraps modulo 2^WIDTH. The combs undo the wrap exactly because
    // the output needs only 2 + 3 log2(64) = 20 bits.
    logic signed [WIDTH-1:0] sum1, sum2, sum3;
    logic signed [WIDTH-1:0] next1, next2, next3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] diff1, diff2, diff3;

    // integrators
    assign next1 = sum1 + sample;
    assign next2 = sum2 + next1;
    assign next3 = sum3 + next2;

    always_ff @(posedge clk or negedge rst_n_sync)
        if (!rst_n_sync) begin
            sum1 <= '0;
            sum2 <= '0;
            sum3 <= '0;
        end else begin
            sum1 <= next1;
            sum2 <= next2;
            sum3 <= next3;
        end

    // combs, differential delay 1
    assign diff1 = next3 - delay1;
    assign diff2 = diff1 - delay2;
    assign diff3 = diff2 - delay3;

    always_ff @(posedge clk or negedge rst_n_sync)
        if (!rst_n_sync) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            word  <= '0;
        end else if (dump) begin
            delay1 <= next3;
            delay2 <= diff1;
            delay3 <= diff2;
            word  <= diff3;
        end

endmodule
