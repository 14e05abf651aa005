// Self-checking bench of the PENFLASH logic against a reference model of its own.
`timescale 1ns / 1ps

module penflash_logic_tb;

    localparam int  LEVELS = 15;
    localparam real PERIOD = 5.0;
    localparam real GATE_DELAY = 0.05;           // PD gate and clock driver ahead of the logic
    localparam real DECISION = 0.5;              // latch decision after the internal rising edge
    localparam int  WAKE_EDGES = 2 + 24;         // synchroniser, then the wake count
    localparam int  FIRST_CHECKED = 4;           // first edge after release whose code is checked
    localparam int  STREAM_SIZE = 4096;
    localparam int  REPORTED = 20;

    logic        clock_source = 1'b0;
    logic        pd;                             // unknown until the supplies come up
    logic        clk;
    logic [14:0] thermometer = '0;
    logic [3:0]  code;
    logic        valid;

    penflash_logic dut (
        .clk        (clk),
        .pd         (pd),
        .thermometer(thermometer),
        .code       (code),
        .valid      (valid)
    );

    // CLOCK
    // The channel's clock driver holds the internal clock low while PD is high. The gate delay
    // keeps a release during the high phase from landing in the same time step as the edge it
    // lets through.
    always #(PERIOD / 2) clock_source = ~clock_source;
    assign #GATE_DELAY clk = clock_source & ~pd;

    // REFERENCE MODEL
    function automatic logic level_set(input logic [14:0] word, input int level);
        if (level < 0) return 1'b1;
        if (level >= LEVELS) return 1'b0;
        return word[level];
    endfunction

    function automatic logic [14:0] corrected_word(input logic [14:0] word);
        logic [14:0] result;
        int votes;
        for (int level = 0; level < LEVELS; level++) begin
            votes = level_set(word, level - 1) + level_set(word, level) + level_set(word, level + 1);
            result[level] = (votes >= 2);
        end
        return result;
    endfunction

    // Every step from a set level to a clear one names a code. Where a bubble survives the vote
    // there are several steps, and the encoder ORs their codes together.
    function automatic logic [3:0] reference_code(input logic [14:0] word);
        logic [14:0] corrected;
        int merged;
        corrected = corrected_word(word);
        merged = 0;
        for (int position = 0; position <= LEVELS; position++)
            if (level_set(corrected, position - 1) && !level_set(corrected, position))
                merged = merged | position;
        return merged[3:0];
    endfunction

    function automatic logic [14:0] thermometer_of(input int ones);
        return 15'((1 << ones) - 1);
    endfunction

    // FAILURES
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED) $display("error at %0.3f ns: %s", $realtime, message);
    endtask

    // WORD LIST
    // Every thermometer word, every word one flip away and every word two flips away, each
    // followed by a full word whose code lies 8 away, so that a latency slip changes the code.
    logic [14:0] stream [0:STREAM_SIZE - 1];
    int stream_length = 0;

    task automatic push(input logic [14:0] word);
        stream[stream_length] = word;
        stream_length++;
        stream[stream_length] = thermometer_of((int'(reference_code(word)) + 8) % 16);
        stream_length++;
    endtask

    // A single flip within two levels of the step may move the code by one. A flip further away
    // must leave it exact.
    task automatic check_reference(input logic [14:0] word, input int ones, input int flipped);
        int tolerance;
        int error;
        tolerance = (flipped >= ones - 2 && flipped <= ones + 1) ? 1 : 0;
        error = int'(reference_code(word)) - ones;
        if (error < -tolerance || error > tolerance)
            fail($sformatf("reference gives code %0d for word %h, ideal %0d", reference_code(word), word, ones));
    endtask

    task automatic build_stream;
        logic [14:0] word;
        for (int ones = 0; ones <= LEVELS; ones++) begin
            word = thermometer_of(ones);
            check_reference(word, ones, -10);
            push(word);
            for (int first = 0; first < LEVELS; first++) begin
                check_reference(word ^ (15'd1 << first), ones, first);
                push(word ^ (15'd1 << first));
                for (int second = first + 1; second < LEVELS; second++)
                    push(word ^ (15'd1 << first) ^ (15'd1 << second));
            end
        end
    endtask

    // LATCH WORDS
    // A new word follows each internal rising edge by the latch decision time and holds until
    // the next one. history[2] is the word of the sample two edges back.
    int          edges = 0;                      // internal rising edges since the last release
    logic        streaming = 1'b0;
    int          stream_index = 0;
    int          seed = 11;
    logic [14:0] history [0:2];
    int          history_index [0:2];
    int          stream_checked = 0;
    int          codes_checked = 0;

    function automatic logic [14:0] random_word;
        logic [14:0] word;
        word = thermometer_of($unsigned($random(seed)) % 16);
        if ($unsigned($random(seed)) % 4 == 0) word = word ^ (15'd1 << ($unsigned($random(seed)) % LEVELS));
        return word;
    endfunction

    initial begin
        for (int slot = 0; slot < 3; slot++) begin
            history[slot] = '0;
            history_index[slot] = -1;
        end
        forever begin
            @(posedge clk);
            edges++;
            history[2] = history[1];
            history[1] = history[0];
            history_index[2] = history_index[1];
            history_index[1] = history_index[0];
            #DECISION;
            if (streaming && stream_index < stream_length) begin
                history[0] = stream[stream_index];
                history_index[0] = stream_index;
                stream_index++;
            end else begin
                history[0] = random_word();
                history_index[0] = -1;
            end
            thermometer = history[0];
        end
    end

    always @(negedge pd) edges = 0;

    // OUTPUT CHECKS
    // Codes and VALID are read in the low phase, half a period after the edge that registers them.
    always @(negedge clk) begin
        if (!pd && edges >= FIRST_CHECKED) begin
            codes_checked++;
            if (code !== reference_code(history[2]))
                fail($sformatf("code %b for word %h, expected %0d", code, history[2], reference_code(history[2])));
            if (history_index[2] >= 0) stream_checked++;
        end
        if (!pd && edges >= 1 && edges < 3 && code !== 4'd0)
            fail($sformatf("code %b on edge %0d after release, expected 0 from the cleared capture", code, edges));
        if (!pd && valid !== (edges >= WAKE_EDGES))
            fail($sformatf("valid %b on edge %0d after release", valid, edges));
    end

    always @(valid) begin
        if (valid !== 1'b0 && (pd !== 1'b0 || edges < WAKE_EDGES))
            fail($sformatf("valid became %b with pd %b on edge %0d after release", valid, pd, edges));
    end

    always @(clock_source or posedge pd) begin
        #0.01;
        if (pd && (code !== 4'd0 || valid !== 1'b0))
            fail($sformatf("code %b and valid %b while pd is high", code, valid));
    end

    // SEQUENCE
    real offsets [0:11];                         // from the rising edge of CLK; the internal edges follow at 0.05 and 2.55 ns

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // With no cycles held, PD falls release_offset after it rose.
    task automatic power_down(input real assert_offset, input real release_offset, input int held_cycles);
        @(posedge clock_source);
        #assert_offset pd = 1'b1;
        repeat (held_cycles) @(posedge clock_source);
        #release_offset pd = 1'b0;
    endtask

    initial begin
        offsets[0] = 0.04;
        offsets[1] = 0.06;
        offsets[2] = 0.3;
        offsets[3] = 1.0;
        offsets[4] = 1.8;
        offsets[5] = 2.4;
        offsets[6] = 2.54;
        offsets[7] = 2.56;
        offsets[8] = 3.2;
        offsets[9] = 4.0;
        offsets[10] = 4.6;
        offsets[11] = 4.99;

        build_stream();

        // Every word, from a first release
        #0.2 pd = 1'b1;
        repeat (3) @(posedge clock_source);
        #0.3 pd = 1'b0;
        wait_edges(2);
        streaming = 1'b1;
        wait (stream_index == stream_length);
        wait_edges(3);
        streaming = 1'b0;
        if (stream_checked != stream_length)
            fail($sformatf("%0d of %0d listed words were checked", stream_checked, stream_length));

        // PD asserted and released at every offset, held for one to three cycles
        for (int index = 0; index < 12; index++) begin
            power_down(offsets[index], offsets[(index + 5) % 12], 1 + index % 3);
            wait_edges(WAKE_EDGES + 4);
        end

        // A pulse shorter than the period, and a second PD before VALID, restart the count
        power_down(1.2, 2.0, 0);
        wait_edges(WAKE_EDGES + 4);
        power_down(0.7, 3.5, 1);
        wait_edges(WAKE_EDGES / 2);
        power_down(4.2, 0.2, 2);
        wait_edges(WAKE_EDGES + 4);

        if (codes_checked < stream_length)
            fail($sformatf("only %0d codes were checked", codes_checked));
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1e6;
        fail("the sequence did not end");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
