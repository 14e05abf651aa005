// Thermometer capture, bubble correction, binary encode and wake-up qualification for the PENFLASH channel.
`timescale 1ns / 1ps

module penflash_logic #(
    parameter int WAKE_COUNT = 24                // rising edges from synchronised release to VALID, 40% past the slowest CM settling seen
) (
    input  logic        clk,                     // internal clock, low while pd is high
    input  logic        pd,                      // asynchronous power-down, active high
    input  logic [14:0] thermometer,             // latch decisions, bit i set when the input exceeds level i
    output logic [3:0]  code,
    output logic        valid
);

    // CAPTURE
    // The latch word is taken on the falling edge, when every decision has settled and is held
    // for the rest of the period, and re-registered on the rising edge. This keeps the capture
    // away from the rising edge that starts the next decision.
    logic [14:0] captured;
    logic [14:0] held;

    always_ff @(negedge clk or posedge pd) begin
        if (pd) captured <= '0;
        else captured <= thermometer;
    end

    always_ff @(posedge clk or posedge pd) begin
        if (pd) held <= '0;
        else held <= captured;
    end

    // BUBBLE CORRECTION
    logic [16:0] padded;
    logic [14:0] corrected;
    logic [15:0] one_hot;
    logic [3:0]  encoded;

    assign padded = {1'b0, held, 1'b1};

    for (genvar level = 0; level < 15; level++) begin : g_majority
        assign corrected[level] = (padded[level] & padded[level + 1])
                                | (padded[level + 1] & padded[level + 2])
                                | (padded[level] & padded[level + 2]);
    end

    // ONE-HOT TO BINARY
    assign one_hot[0]  = ~corrected[0];
    assign one_hot[15] = corrected[14];

    for (genvar level = 1; level < 15; level++) begin : g_one_hot
        assign one_hot[level] = corrected[level - 1] & ~corrected[level];
    end

    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : g_encode
        logic [15:0] selected;
        for (genvar index = 0; index < 16; index++) begin : g_select
            assign selected[index] = one_hot[index] & index[bit_index];
        end
        assign encoded[bit_index] = |selected;
    end

    always_ff @(posedge clk or posedge pd) begin
        if (pd) code <= '0;
        else code <= encoded;
    end

    // WAKE-UP
    // The release of pd passes two flops on the internal clock before the counter may run,
    // so a release close to a clock edge cannot start the count early.
    logic [1:0] release_sync;
    logic [5:0] count;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) release_sync <= '0;
        else release_sync <= {release_sync[0], 1'b1};
    end

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            count <= '0;
            valid <= 1'b0;
        end else if (release_sync[1] && !valid) begin
            count <= count + 6'd1;
            valid <= (count == 6'(WAKE_COUNT - 1));
        end
    end

endmodule
