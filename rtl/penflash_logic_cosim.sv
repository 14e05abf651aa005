// Single-vector wrapper that lets ngspice's d_cosim run the logic from its RTL.
`timescale 1ns / 1ps

module penflash_logic_cosim (
    input  logic [16:0] pins_in,                 // {pd, clk, thermometer[14:0]}
    output logic [4:0]  pins_out                 // {valid, code[3:0]}
);

    penflash_logic logic_core (
        .clk        (pins_in[15]),
        .pd         (pins_in[16]),
        .thermometer(pins_in[14:0]),
        .code       (pins_out[3:0]),
        .valid      (pins_out[4])
    );

endmodule
