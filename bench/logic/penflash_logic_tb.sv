// Self-checking bench of the PENFLASH logic against the ideal code and overrange flag of each word.
`timescale 1ns / 1ps

module penflash_logic_tb;

    localparam int  LEVELS = 17;                 // latch levels -8 to +8
    localparam real PERIOD = 5.0;
    localparam real GATE_DELAY = 0.05;           // PD gate and clock driver ahead of the logic
    localparam real DECISION = 0.5;              // latch decision after the internal rising edge
    localparam int  WAKE_EDGES = 2 + 24;         // synchroniser, then the wake count
    localparam int  FIRST_CHECKED = 4;           // first edge after release whose code is checked
    localparam int  STREAM_SIZE = 6000;
    localparam int  REPORTED = 20;

    // word kinds
    localparam int  TRUE_WORD = 0;
    localparam int  ONE_FLIP = 1;
    localparam int  TWO_FLIPS_NEAR = 2;
    localparam int  TWO_FLIPS_FAR = 3;

    logic        clock_source = 1'b0;
    logic        pd;                             // unknown until the supplies come up
    logic        clk;
    logic [16:0] thermometer = 17'h00001;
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

    // CLOCK
    // The channel's clock driver holds the internal clock low while PD is high. The gate delay
    // keeps a release during the high phase from landing in the same time step as the edge it
    // lets through.
    always #(PERIOD / 2) clock_source = ~clock_source;
    assign #GATE_DELAY clk = clock_source & ~pd;

    // IDEAL ANSWER
    // A true word has its ones at the bottom, and ones counts them (0 to 17).
    function automatic logic [16:0] thermometer_of(input int ones);
        return 17'((1 << ones) - 1);
    endfunction

    function automatic int ideal_code(input int ones);
        if (ones < 1) return 0;
        if (ones > 16) return 15;
        return ones - 1;
    endfunction

    function automatic logic ideal_ovr(input int ones);
        return ones == 0 || ones == LEVELS;
    endfunction

    // A flip lies within two levels of the step when it is one of the two highest set bits or
    // one of the two lowest clear bits of the true word, bits ones - 2 to ones + 1.
    function automatic logic near_step(input int bit_index, input int ones);
        return bit_index >= ones - 2 && bit_index <= ones + 1;
    endfunction

    // The end votes read only the two outer levels at each end, bits 0 and 1 and bits 15 and 16.
    function automatic logic outer_level(input int bit_index);
        return bit_index <= 1 || bit_index >= LEVELS - 2;
    endfunction

    function automatic int distance(input int first, input int second);
        return first > second ? first - second : second - first;
    endfunction

    // FAILURES
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED) $display("error at %0.3f ns: %s", $realtime, message);
    endtask

    // WORD LIST
    // Every true word, every word one flip away and every word two flips away, each followed by
    // a true word whose code lies 8 away, so that a latency slip changes the code.
    logic [16:0] stream [0:STREAM_SIZE - 1];
    int          stream_ones [0:STREAM_SIZE - 1];
    int          stream_kind [0:STREAM_SIZE - 1];
    int          stream_length = 0;
    int          listed [0:3] = '{0, 0, 0, 0};

    task automatic push(input logic [16:0] word, input int ones, input int kind);
        stream[stream_length] = word;
        stream_ones[stream_length] = ones;
        stream_kind[stream_length] = kind;
        stream_length++;
        listed[kind]++;
        stream[stream_length] = thermometer_of((ideal_code(ones) + 8) % 16 + 1);
        stream_ones[stream_length] = (ideal_code(ones) + 8) % 16 + 1;
        stream_kind[stream_length] = TRUE_WORD;
        stream_length++;
        listed[TRUE_WORD]++;
    endtask

    task automatic build_stream;
        logic [16:0] word;
        int          near;
        for (int ones = 0; ones <= LEVELS; ones++) begin
            word = thermometer_of(ones);
            push(word, ones, TRUE_WORD);
            for (int first = 0; first < LEVELS; first++) begin
                push(word ^ (17'd1 << first), ones, ONE_FLIP);
                for (int second = first + 1; second < LEVELS; second++) begin
                    near = near_step(first, ones) + near_step(second, ones);
                    push(word ^ (17'd1 << first) ^ (17'd1 << second), ones,
                         near == 2 ? TWO_FLIPS_NEAR : TWO_FLIPS_FAR);
                end
            end
        end
    endtask

    // WORD CHECKS
    int worst_one_flip = 0;
    int worst_two_flips_near = 0;
    int worst_two_flips = 0;
    int judged [0:3] = '{0, 0, 0, 0};

    // A true word must give exactly its ideal code and flag. A flipped word is scored by its
    // code error, and its flag must be ideal too, unless a flip on an outer level lies within
    // two levels of the step, or the two flips take both outer levels at one end. The end vote
    // then sees a step at that end, which no vote over three levels can tell from a true one.
    task automatic judge(input int index);
        logic [16:0] word;
        logic [16:0] flips;
        int          ones;
        int          error;
        logic        excused;
        word = stream[index];
        ones = stream_ones[index];
        flips = word ^ thermometer_of(ones);
        error = distance(int'(code), ideal_code(ones));
        judged[stream_kind[index]]++;
        case (stream_kind[index])
            TRUE_WORD: begin
                if (error != 0 || ovr !== ideal_ovr(ones))
                    fail($sformatf("code %b ovr %b for true word %h, ideal %0d and %b",
                                   code, ovr, word, ideal_code(ones), ideal_ovr(ones)));
            end
            ONE_FLIP: begin
                if (error > worst_one_flip) worst_one_flip = error;
            end
            default: begin
                if (stream_kind[index] == TWO_FLIPS_NEAR && error > worst_two_flips_near) worst_two_flips_near = error;
                if (error > worst_two_flips) worst_two_flips = error;
            end
        endcase
        excused = flips == 17'h00003 || flips == 17'h18000;
        for (int bit_index = 0; bit_index < LEVELS; bit_index++)
            if (flips[bit_index] && outer_level(bit_index) && near_step(bit_index, ones)) excused = 1'b1;
        if (stream_kind[index] != TRUE_WORD && !excused && ovr !== ideal_ovr(ones))
            fail($sformatf("ovr %b for word %h, ideal %b and no outer flip near the step", ovr, word, ideal_ovr(ones)));
        if (^{code, ovr} === 1'bx)
            fail($sformatf("code %b ovr %b for word %h", code, ovr, word));
    endtask

    // LATCH WORDS
    // A new word follows each internal rising edge by the latch decision time and holds until
    // the next one. Slot 2 of the history is the word of the sample two edges back.
    int          edges = 0;                      // internal rising edges since the last release
    logic        streaming = 1'b0;
    logic        overrange = 1'b0;               // the next random word lies beyond full scale
    logic        overrange_high = 1'b0;
    int          stream_index = 0;
    int          seed = 11;
    int          history_ones [0:2];
    int          history_index [0:2];
    int          codes_checked = 0;

    // Outside the list every word is a true word, in range unless overrange is set.
    function automatic int random_ones;
        if (overrange) begin
            overrange_high = !overrange_high;
            return overrange_high ? LEVELS : 0;
        end
        return 1 + $unsigned($random(seed)) % 16;
    endfunction

    initial begin
        for (int slot = 0; slot < 3; slot++) begin
            history_ones[slot] = 1;
            history_index[slot] = -1;
        end
        forever begin
            @(posedge clk);
            edges++;
            history_ones[2] = history_ones[1];
            history_ones[1] = history_ones[0];
            history_index[2] = history_index[1];
            history_index[1] = history_index[0];
            #DECISION;
            if (streaming && stream_index < stream_length) begin
                history_ones[0] = stream_ones[stream_index];
                history_index[0] = stream_index;
                thermometer = stream[stream_index];
                stream_index++;
            end else begin
                history_ones[0] = random_ones();
                history_index[0] = -1;
                thermometer = thermometer_of(history_ones[0]);
            end
        end
    end

    always @(negedge pd) edges = 0;

    // OUTPUT CHECKS
    // CODE, OVR and VALID are read in the low phase, half a period after the edge that registers them.
    always @(negedge clk) begin
        if (!pd && edges >= FIRST_CHECKED) begin
            codes_checked++;
            if (history_index[2] >= 0) judge(history_index[2]);
            else if (code !== 4'(ideal_code(history_ones[2])) || ovr !== ideal_ovr(history_ones[2]))
                fail($sformatf("code %b ovr %b for %0d ones, ideal %0d and %b", code, ovr, history_ones[2],
                               ideal_code(history_ones[2]), ideal_ovr(history_ones[2])));
        end
        if (!pd && edges >= 1 && edges < 3 && (code !== 4'd0 || ovr !== 1'b0))
            fail($sformatf("code %b ovr %b on edge %0d after release, expected 0 from the cleared capture", code, ovr, edges));
        // The capture before the first word may still hold the word from before PD, which was in range.
        if (!pd && edges == 3 && ovr !== 1'b0)
            fail("ovr set on the first word after a wake from in-range input");
        if (!pd && valid !== (edges >= WAKE_EDGES))
            fail($sformatf("valid %b on edge %0d after release", valid, edges));
    end

    always @(valid) begin
        if (valid !== 1'b0 && (pd !== 1'b0 || edges < WAKE_EDGES))
            fail($sformatf("valid became %b with pd %b on edge %0d after release", valid, pd, edges));
    end

    always @(clock_source or posedge pd) begin
        #0.01;
        if (pd && (code !== 4'd0 || ovr !== 1'b0 || valid !== 1'b0))
            fail($sformatf("code %b, ovr %b and valid %b while pd is high", code, ovr, valid));
    end

    // SEQUENCE
    logic complete;
    real  offsets [0:11];                        // from the rising edge of CLK; the internal edges follow at 0.05 and 2.55 ns

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // One word beyond full scale is sent two edges before the edge that PD follows, so OVR is set
    // when PD rises unless PD stops that edge. With no cycles held, PD falls release_offset after
    // it rose.
    task automatic power_down(input real assert_offset, input real release_offset, input int held_cycles);
        overrange = 1'b1;
        @(posedge clock_source);
        #1 overrange = 1'b0;
        repeat (2) @(posedge clock_source);
        #assert_offset;
        if (assert_offset > GATE_DELAY && ovr !== 1'b1)
            fail($sformatf("ovr %b before PD, after a word beyond full scale", ovr));
        pd = 1'b1;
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

        // Every listed word, from a first release
        #0.2 pd = 1'b1;
        repeat (3) @(posedge clock_source);
        #0.3 pd = 1'b0;
        wait_edges(2);
        streaming = 1'b1;
        wait (stream_index == stream_length);
        wait_edges(3);
        streaming = 1'b0;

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
        complete = 1'b1;
        for (int kind = 0; kind < 4; kind++)
            if (judged[kind] != listed[kind]) begin
                complete = 1'b0;
                fail($sformatf("%0d of %0d listed words of kind %0d were judged", judged[kind], listed[kind], kind));
            end
        $display("failures = %0d", failures);

        // The error figures stand only if every listed word was judged.
        if (complete) begin
            $display("error_one_flip_lsb = %0d", worst_one_flip);
            $display("error_two_flip_near_lsb = %0d", worst_two_flips_near);
            $display("error_two_flip_lsb = %0d", worst_two_flips);
        end
        $finish;
    end

    initial begin
        #1e6;
        fail("the sequence did not end");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
