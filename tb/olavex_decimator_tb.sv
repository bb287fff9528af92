// ==============================================================================
// olavex_decimator_tb.sv : decimator against a direct-form CIC reference
// ==============================================================================
`timescale 1ns / 1ps

module olavex_decimator_tb;

    localparam real    PERIOD_NS    = 200.0;
    localparam real    TONE_HZ      = 1.2525e6;
    localparam real    AMPLITUDE_V  = 0.2;
    localparam int     WIDTH        = 20;
    localparam int     RATIO        = 64;
    localparam int     TAPS         = 3 * (RATIO - 1) + 1;
    localparam int     MAX_BITS     = 40000;

    // words checked in each run, and where the mid-run reset falls
    localparam int     TONE_WORDS    = 300;
    localparam int     RESET_AT_BIT  = 5000;
    localparam int     PATTERN_WORDS = 60;
    localparam int     RANDOM_WORDS  = 60;
    localparam int     SEED          = 7;

    // ------------------------------------------------------------------------
    // Clock, stimulus and devices
    // ------------------------------------------------------------------------
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  vin = 0.0;
    logic model_dout;
    logic forced_dout = 1'b0;
    logic use_model = 1'b1;
    logic dout;
    logic signed [WIDTH-1:0] i_out, q_out;
    logic valid;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    always #5 vin = AMPLITUDE_V * $sin(2.0 * 3.14159265358979 * TONE_HZ * $realtime * 1.0e-9);

    assign dout = use_model ? model_dout : forced_dout;

    olavex_model modulator (.clk(clk), .rst(~rst_n), .vin(vin), .dout(model_dout));

    olavex_decimator dut (.clk, .rst_n, .dout, .i_out, .q_out, .valid);

    // ------------------------------------------------------------------------
    // Reference: impulse response of three 64-sample boxcars
    // ------------------------------------------------------------------------
    longint response [0:TAPS-1];
    longint response_sum;

    initial begin
        for (int k = 0; k < TAPS; k++) response[k] = 0;
        for (int a = 0; a < RATIO; a++)
            for (int b = 0; b < RATIO; b++)
                for (int c = 0; c < RATIO; c++)
                    response[a + b + c] += 1;
        response_sum = 0;
        for (int k = 0; k < TAPS; k++) response_sum += response[k];
    end

    // ------------------------------------------------------------------------
    // Reference: bits as the decimator should number them
    // ------------------------------------------------------------------------
    // The bit that dout carries from the second rising edge with rst_n high
    // is bit 0, and it multiplies cos and sin of 2 pi n / 4.
    int mixed_i [0:MAX_BITS-1];
    int mixed_q [0:MAX_BITS-1];
    int edges_released = 0;
    int bits_taken = 0;
    int words_seen = 0;
    int words_checked = 0;
    int failures = 0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) edges_released <= 0;
        else        edges_released <= edges_released + 1;

    function automatic longint wrap(input longint value);
        longint low;
        low = value & ((64'sd1 <<< WIDTH) - 1);
        return (low >= (64'sd1 <<< (WIDTH - 1))) ? low - (64'sd1 <<< WIDTH) : low;
    endfunction

    function automatic longint expected(input bit quadrature, input int last);
        longint total = 0;
        for (int k = 0; k < TAPS; k++)
            if (last - k >= 0)
                total += response[k] * (quadrature ? mixed_q[last - k] : mixed_i[last - k]);
        return wrap(total);
    endfunction

    // Words are compared before the bit of the same falling edge is kept.
    always @(negedge clk) begin
        if (rst_n && valid) begin
            longint want_i, want_q;
            words_seen++;
            if (bits_taken != RATIO * words_seen) begin
                failures++;
                $display("word %0d after %0d bits, expected after %0d", words_seen, bits_taken, RATIO * words_seen);
            end else begin
                want_i = expected(1'b0, bits_taken - 1);
                want_q = expected(1'b1, bits_taken - 1);
                words_checked++;
                if (i_out !== want_i || q_out !== want_q) begin
                    failures++;
                    if (failures <= 10)
                        $display("word %0d: i %0d q %0d, expected %0d %0d",
                                 words_seen, i_out, q_out, want_i, want_q);
                end
            end
        end

        if (rst_n && edges_released >= 2) begin
            real   angle;
            int    sign;
            angle = 3.14159265358979 / 2.0 * bits_taken;
            sign  = (dout === 1'b1) ? 1 : (dout === 1'b0) ? -1 : 0;
            if (sign == 0) begin
                failures++;
                $display("dout unknown at bit %0d", bits_taken);
            end
            if (bits_taken < MAX_BITS) begin
                mixed_i[bits_taken] = sign * $rtoi($floor($cos(angle) + 0.5));
                mixed_q[bits_taken] = sign * $rtoi($floor($sin(angle) + 0.5));
            end
            bits_taken++;
        end
    end

    // valid must be a strobe of one clock
    always @(negedge clk)
        if (rst_n && valid && bits_taken % RATIO != 0) begin
            failures++;
            $display("valid outside a decimation instant at bit %0d", bits_taken);
        end

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------
    task automatic restart;
        @(posedge clk);
        #(PERIOD_NS * 0.3) rst_n = 1'b0;
        #(PERIOD_NS * 2.0) rst_n = 1'b1;
        bits_taken = 0;
        words_seen = 0;
    endtask

    task automatic wait_words(input int count, input string name);
        int start, limit;
        start = words_checked;
        limit = (count + 3) * RATIO;
        for (int cycle = 0; cycle < limit && words_checked - start < count; cycle++)
            @(posedge clk);
        if (words_checked - start < count) begin
            failures++;
            $display("%s: %0d words of %0d", name, words_checked - start, count);
        end
        $display("%s: %0d words checked", name, words_checked - start);
    endtask

    int random_state = SEED;

    initial begin
        if (response_sum != longint'(RATIO) ** 3 || response[0] != 1 || response[TAPS - 1] != 1) begin
            failures++;
            $display("reference response: sum %0d", response_sum);
        end

        // model tone, reset once in the middle of a word
        restart();
        repeat (RESET_AT_BIT + 17) @(posedge clk);
        restart();
        wait_words(TONE_WORDS, "tone");

        // 1, 1, 0, 0 mixes to +1 in I and Q, the largest input that either
        // channel sees, so the integrators wrap within about 200 bits and
        // the settled words are 64^3 / 2
        restart();
        use_model = 1'b0;
        fork
            forever @(posedge clk) forced_dout <= #1 (bits_taken % 4 < 2);
            wait_words(PATTERN_WORDS, "fs/4 pattern");
        join_any
        disable fork;
        if (i_out !== RATIO ** 3 / 2 || q_out !== RATIO ** 3 / 2) begin
            failures++;
            $display("fs/4 pattern: settled words %0d %0d, expected %0d", i_out, q_out, RATIO ** 3 / 2);
        end

        // random bits, fixed seed
        restart();
        fork
            forever @(posedge clk) forced_dout <= #1 $random(random_state);
            wait_words(RANDOM_WORDS, "random");
        join_any
        disable fork;

        $display("words checked = %0d", words_checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
