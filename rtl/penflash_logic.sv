// Thermometer capture, bubble correction, encoding, overrange and wake-up qualification for the PENFLASH channel.
`timescale 1ns / 1ps

module penflash_logic #(
    parameter int WAKE_COUNT = 24                // rising edges from synchronised release to VALID, 40% past the slowest CM settling seen
) (
    input  logic        clk,                     // internal clock, low while pd is high
    input  logic        pd,                      // asynchronous power-down, active high
    input  logic [16:0] thermometer,             // latch decisions at levels -8 to +8, bit set when the input exceeds its level
    output logic [3:0]  code,
    output logic        ovr,
    output logic        valid
);

    // PD clears the word to the in-range word of code 0, with only level -8 set, so that no
    // overrange flag follows a wake.
    localparam logic [16:0] CLEARED = 17'h00001;

    // CAPTURE
    // The latch word is taken on the falling edge, when every decision has settled and is held
    // for the rest of the period. This keeps the capture away from the rising edge that starts
    // the next decision.
    logic [16:0] captured;

    always_ff @(negedge clk or posedge pd) begin
        if (pd) captured <= CLEARED;
        else captured <= thermometer;
    end

    // BUBBLE CORRECTION
    // The vote runs in the half period after the capture, and the corrected word is registered
    // on the next rising edge, so the ones count below has a whole period.
    logic [18:0] padded;
    logic [16:0] voted;
    logic [16:0] corrected;

    assign padded = {1'b0, captured, 1'b1};

    for (genvar level = 0; level < 17; level++) begin : g_majority
        assign voted[level] = (padded[level] & padded[level + 1])
                            | (padded[level + 1] & padded[level + 2])
                            | (padded[level] & padded[level + 2]);
    end

    always_ff @(posedge clk or posedge pd) begin
        if (pd) corrected <= CLEARED;
        else corrected <= voted;
    end

    // ONES COUNT
    // Levels -7 to +7 are taken in five groups of three. The parities and carries of the groups
    // are each counted by a table, which the mapper flattens where an adder chain would keep
    // its depth. The parities and carries are kept as nets, so that each group is mapped on its
    // own. Mapped as one cone, the count came out slower at the slow corner.
    function automatic logic [2:0] five_count(input logic [4:0] bits);
        case (bits)
            5'b00000: five_count = 3'd0;   5'b00001: five_count = 3'd1;
            5'b00010: five_count = 3'd1;   5'b00011: five_count = 3'd2;
            5'b00100: five_count = 3'd1;   5'b00101: five_count = 3'd2;
            5'b00110: five_count = 3'd2;   5'b00111: five_count = 3'd3;
            5'b01000: five_count = 3'd1;   5'b01001: five_count = 3'd2;
            5'b01010: five_count = 3'd2;   5'b01011: five_count = 3'd3;
            5'b01100: five_count = 3'd2;   5'b01101: five_count = 3'd3;
            5'b01110: five_count = 3'd3;   5'b01111: five_count = 3'd4;
            5'b10000: five_count = 3'd1;   5'b10001: five_count = 3'd2;
            5'b10010: five_count = 3'd2;   5'b10011: five_count = 3'd3;
            5'b10100: five_count = 3'd2;   5'b10101: five_count = 3'd3;
            5'b10110: five_count = 3'd3;   5'b10111: five_count = 3'd4;
            5'b11000: five_count = 3'd2;   5'b11001: five_count = 3'd3;
            5'b11010: five_count = 3'd3;   5'b11011: five_count = 3'd4;
            5'b11100: five_count = 3'd3;   5'b11101: five_count = 3'd4;
            5'b11110: five_count = 3'd4;   5'b11111: five_count = 3'd5;
        endcase
    endfunction

    (* keep *) logic [4:0] parity;
    (* keep *) logic [4:0] carry;

    for (genvar group = 0; group < 5; group++) begin : g_groups
        logic first, second, third;
        assign first = corrected[3 * group + 1];
        assign second = corrected[3 * group + 2];
        assign third = corrected[3 * group + 3];
        assign parity[group] = first ^ second ^ third;
        assign carry[group] = (first & second) | (second & third) | (first & third);
    end

    logic [2:0] parity_count;
    logic [2:0] carry_count;
    logic [3:0] ones;

    assign parity_count = five_count(parity);
    assign carry_count = five_count(carry);
    assign ones = 4'(parity_count) + {carry_count, 1'b0};

    // CODE AND OVERRANGE
    // CODE is the count alone, with no override at the ends. The count is already 15 above full
    // scale and 0 below it, while an override by level +8 would read 15 for a word of code 0 with
    // levels +7 and +8 flipped.
    logic above;
    logic below;

    assign above = corrected[16];
    assign below = ~corrected[0];

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            code <= '0;
            ovr <= 1'b0;
        end else begin
            code <= ones;
            ovr <= above | below;
        end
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
