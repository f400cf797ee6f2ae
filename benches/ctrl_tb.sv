// Replays a stimulus file on the controller and logs its outputs three times a clock.
`timescale 1ns/1ps

module ctrl_tb;

    localparam real PERIOD = 1000.0;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic        nsel;
    logic [8:0]  k;
    logic        test;
    logic        y;
    logic [17:0] d;
    logic        done;
    logic        kerr;
    logic        s;
    logic        chop;
    logic        rsti;
    logic        testq;
    logic        vbe_p1, vbe_n1, vbe_p2, vbe_n2;

    string  stimulus_path;
    string  log_path;
    integer stimulus;
    integer log_file;
    integer fields;
    integer cycle;
    integer rst_value, start_value, nsel_value, k_value, test_value, y_value;

    tsense_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .nsel(nsel), .k(k), .test(test), .y(y),
        .d(d), .done(done), .kerr(kerr), .s(s), .chop(chop), .rsti(rsti), .testq(testq),
        .vbe_p1(vbe_p1), .vbe_n1(vbe_n1), .vbe_p2(vbe_p2), .vbe_n2(vbe_n2)
    );

    task automatic record(input string phase);
        $fdisplay(log_file, "%0d %s %b %b %b %b %b %b %b %b %b %b %b", cycle, phase, d, done, kerr, s, chop, rsti,
                  testq, vbe_p1, vbe_n1, vbe_p2, vbe_n2);
    endtask

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path))
            $fatal(1, "no +stimulus= given");
        if (!$value$plusargs("log=%s", log_path))
            $fatal(1, "no +log= given");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "cannot open %s", stimulus_path);
        log_file = $fopen(log_path, "w");
        if (log_file == 0)
            $fatal(1, "cannot open %s", log_path);

        // Drive rst_n high first, because a step at time 0 can be missed by the reset process.
        clk   = 1'b0;
        rst_n = 1'b1;
        start = 1'b0;
        nsel  = 1'b0;
        k     = 9'd0;
        test  = 1'b0;
        y     = 1'b0;
        cycle = 0;
        #1 rst_n = 1'b0;
        #(0.75 * PERIOD - 1);

        // ONE CLOCK A LINE
        forever begin
            fields = $fscanf(stimulus, "%d %d %d %d %d %d\n",
                             rst_value, start_value, nsel_value, k_value, test_value, y_value);
            if (fields != 6)
                break;

            rst_n = rst_value[0];
            start = start_value[0];
            nsel  = nsel_value[0];
            k     = k_value[8:0];
            test  = test_value[0];
            #(0.15 * PERIOD);
            record("A");

            #(0.10 * PERIOD);
            clk = 1'b1;
            #(0.01 * PERIOD);
            y = y_value[0];
            #(0.24 * PERIOD);
            record("B");

            #(0.25 * PERIOD);
            clk = 1'b0;
            #(0.10 * PERIOD);
            record("C");

            #(0.15 * PERIOD);
            cycle = cycle + 1;
        end

        $fdisplay(log_file, "end %0d", cycle);
        $fclose(log_file);
        $fclose(stimulus);
        $finish;
    end

endmodule
