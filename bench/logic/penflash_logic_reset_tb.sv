// Power-down from an unknown state: every output must read 0 while PD is high.
`timescale 1ns / 1ps

module penflash_logic_reset_tb;

    localparam real PERIOD = 5.0;
    localparam real SETTLE = 0.01;               // after PD rises, before the outputs are judged
    localparam real PD_RISE = 15.3;
    localparam real PD_FALL = 120.3;

    // Nothing is initialised, so every flop of the logic starts at X.
    logic        clk;
    logic        pd;
    logic [16:0] thermometer;
    logic [3:0]  code;
    logic        ovr;
    logic        valid;

    penflash_logic dut (
        .clk        (clk),
        .pd         (pd),
        .thermometer(thermometer),
        .code       (code),
        .ovr        (ovr),
        .valid      (valid)
    );

    logic [5:0] wrong = '0;                      // {valid, ovr, code}, set once a bit reads other than 0
    logic       unknown_before = 1'b0;
    int         seed = 3;

    function automatic logic judged;
        return pd === 1'b1 && $realtime >= PD_RISE + SETTLE - 1e-6 && $realtime < PD_FALL;
    endfunction

    task automatic wait_until(input real time_ns);
        if ($realtime > time_ns) begin
            $display("error: the stimulus passed %0.3f ns before its step", time_ns);
            $finish;
        end
        #(time_ns - $realtime);
    endtask

    task automatic judge;
        logic [5:0] outputs;
        outputs = {valid, ovr, code};
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (outputs[bit_index] !== 1'b0) wrong[bit_index] = 1'b1;
    endtask

    // OUTPUT WATCH
    always @(code or ovr or valid) if (judged()) judge();

    initial begin
        #(PD_RISE + SETTLE);
        while ($realtime < PD_FALL) begin
            if (judged()) judge();
            #0.05;
        end
    end

    // STIMULUS
    // The clock runs on unknown data before PD, stops as the channel stops it, then runs again
    // with random and unknown words while PD stays high.
    initial begin
        #2.5 pd = 1'b0;
        repeat (2) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        if (^{valid, ovr, code} === 1'bx) unknown_before = 1'b1;

        wait_until(PD_RISE);
        pd = 1'b1;
        #(5 * PERIOD);

        repeat (10) begin
            #(PERIOD / 2) clk = 1'b1;
            thermometer = 17'($random(seed));
            #(PERIOD / 2) clk = 1'b0;
            thermometer = 'x;
        end
        clk = 1'bx;
        #(5 * PERIOD) clk = 1'b0;

        wait_until(PD_FALL);
        if (!unknown_before) begin
            $display("error: the outputs were known before PD, so the test did not start from an unknown state");
            $finish;
        end
        $display("reset_unknowns = %0d", $countones(wrong));
        $finish;
    end

endmodule
