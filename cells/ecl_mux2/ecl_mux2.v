// ecl_mux2: the Verilog model of the library's series-gated 2:1 multiplexer
// (cells/ecl_mux2/ecl_mux2.spice).
//
// Ports: both legs of each differential pair, no supplies (VCC, VT, VB, VEE
// and SUB are the cell's and are not modelled).
//   D0, D0N    differential data input 0: its logic value is D0 when D0N is
//              its complement
//   D1, D1N    differential data input 1: its logic value is D1 when D1N is
//              its complement
//   S, SN      differential select input: input 1 is selected while S = 1,
//              SN = 0 and input 0 while S = 0, SN = 1
//   Y, YN      differential output: Y is the selected input's value, YN its
//              complement
//
// Select legs equal (both 0 or both 1), or either x or z: the tail current
// is split between the two data pairs and the output is neither value; the
// model drives x on both Y and YN.
//
// Selected data pair's legs equal (both 0 or both 1), or either x or z: the
// selected pair is balanced and the output is neither value; the model
// drives x on both Y and YN. The unselected data pair carries no current:
// whatever its legs are (equal, x or z) it does not change Y and YN.
//
// Combinational: no stored value. No delay: the model gives the function
// only; the cell's timing is the ngspice figures of etile/timing.py.
`timescale 1ps/1fs

module ecl_mux2 (
    input  wire D0,
    input  wire D0N,
    input  wire D1,
    input  wire D1N,
    input  wire S,
    input  wire SN,
    output wire Y,
    output wire YN
);

    // (S ^ SN), (D0 ^ D0N) and (D1 ^ D1N) are 1 for a differential pair, 0
    // for equal legs and x for an x or z leg; only 1 counts as a value.
    wire y;
    assign y = ((S ^ SN) !== 1'b1) ? 1'bx
             : S ? (((D1 ^ D1N) === 1'b1) ? D1 : 1'bx)
                 : (((D0 ^ D0N) === 1'b1) ? D0 : 1'bx);

    assign Y  = y;
    assign YN = ~y;

endmodule
