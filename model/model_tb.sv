// Runs conversions of the real-number model and prints each one's code and decisions.
`timescale 1ns/1ps

module model_tb;

    localparam real PERIOD = 1000.0;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic        nsel;
    logic [8:0]  k;
    logic        test;
    logic [17:0] d;
    logic        done;
    logic        kerr;
    logic        y;

    integer n_value, k_value, test_value;
    integer length;
    integer cycle;
    integer repeat_value, conversion;
    string  decisions;

    tsense_model dut (
        .clk(clk), .rst_n(rst_n), .start(start), .nsel(nsel), .k(k), .test(test),
        .d(d), .done(done), .kerr(kerr), .y(y)
    );

    always #(PERIOD / 2) clk = !clk;

    // DECISIONS
    // The controller takes y into s on the falling edge; record each one there.
    real u1_last, u2_last;

    always @(negedge clk)
        if (dut.ctrl.state == dut.ctrl.SAMPLE) begin
            decisions = {decisions, y ? "1" : "0"};
            #2;
            u1_last = dut.u1;
            u2_last = dut.u2;
        end

    initial begin
        if (!$value$plusargs("n=%d", n_value) || !$value$plusargs("k=%d", k_value)
            || !$value$plusargs("test=%d", test_value))
            $fatal(1, "give +n=, +k= and +test=");
        if (n_value != 128 && n_value != 512)
            $fatal(1, "N must be 128 or 512, got %0d", n_value);
        length = n_value;
        if (!$value$plusargs("repeat=%d", repeat_value))
            repeat_value = 1;
        if (repeat_value < 1)
            $fatal(1, "+repeat= must be at least 1, got %0d", repeat_value);

        clk       = 1'b0;
        rst_n     = 1'b0;
        start     = 1'b0;
        nsel      = (n_value == 512);
        k         = k_value[8:0];
        test      = test_value[0];

        #(0.6 * PERIOD) rst_n = 1'b1;

        // CONVERSIONS
        // START falls after DONE, so the next conversion's rising edge is seen in IDLE.
        for (conversion = 1; conversion <= repeat_value; conversion = conversion + 1) begin
            decisions = "";
            #(1.1 * PERIOD) start = 1'b1;
            #(3.0 * PERIOD) start = 1'b0;

            cycle = 0;
            while (!done) begin
                @(posedge clk);
                #2;
                cycle = cycle + 1;
                if (cycle > length + 10)
                    $fatal(1, "no DONE after %0d clocks", cycle);
            end
            $display("conversion = %0d", conversion);
            $display("code = %0d", d);
            $display("kerr = %0d", kerr);
            $display("u1_final_v = %.9e", u1_last);
            $display("u2_final_v = %.9e", u2_last);
            $display("decisions = %s", decisions);
        end
        $finish;
    end

endmodule
