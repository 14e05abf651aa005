// Replays the logic's input crossings from a channel transient and logs every change of CODE, OVR and VALID.
// Nothing in the channel reads the logic's outputs, so running the RTL after the transient on the
// latch outputs' crossing times gives the words that a co-simulation would give.
//   +events=FILE  lines "time_ns pin value", time ascending in whole ps; pin 0..16 thermometer, 17 clk, 18 pd.
//                 The first 19 lines, at time 0, give every pin's starting value.
//   +out=FILE     lines "time_ns code ovr valid", in binary with x where unknown.
`timescale 1ns / 1ps

module penflash_logic_replay;

    logic        clk;
    logic        pd;
    logic [16:0] thermometer;
    logic [3:0]  code;
    logic        ovr;
    logic        valid;

    penflash_logic logic_core (
        .clk        (clk),
        .pd         (pd),
        .thermometer(thermometer),
        .code       (code),
        .ovr        (ovr),
        .valid      (valid)
    );

    string events_path;
    string out_path;
    integer events_file;
    integer out_file;
    integer fields;
    integer pin;
    integer value;
    integer line_count;
    real    time_ns;

    task automatic apply(input integer index, input integer level);
        if (index < 17) thermometer[index] = level[0];
        else if (index == 17) clk = level[0];
        else pd = level[0];
    endtask

    always @(code or ovr or valid) begin
        if (out_file != 0) $fdisplay(out_file, "%0.4f %b %b %b", $realtime, code, ovr, valid);
    end

    initial begin
        out_file = 0;
        if (!$value$plusargs("events=%s", events_path)) $fatal(1, "replay: no +events file");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "replay: no +out file");
        events_file = $fopen(events_path, "r");
        if (events_file == 0) $fatal(1, "replay: cannot open %s", events_path);
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "replay: cannot write %s", out_path);
        line_count = 0;
        while (!$feof(events_file)) begin
            fields = $fscanf(events_file, "%f %d %d\n", time_ns, pin, value);
            if (fields != 3) $fatal(1, "replay: line %0d of %s is not 'time pin value'", line_count + 1, events_path);
            if (pin < 0 || pin > 18 || value < 0 || value > 1)
                $fatal(1, "replay: line %0d names pin %0d value %0d", line_count + 1, pin, value);
            if (time_ns < $realtime - 0.0005) $fatal(1, "replay: line %0d goes back in time", line_count + 1);
            if (time_ns > $realtime) #(time_ns - $realtime);
            apply(pin, value);
            line_count = line_count + 1;
        end
        if (line_count < 19) $fatal(1, "replay: %s gives %0d events, fewer than the 19 starting values", events_path, line_count);
        #1;
        $fdisplay(out_file, "end %0.4f %0d", $realtime, line_count);
        $fclose(out_file);
        $finish;
    end

endmodule
