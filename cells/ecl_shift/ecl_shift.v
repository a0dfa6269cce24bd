// ecl_shift: the Verilog model of the library's level shifter from L2 to L3
// (cells/ecl_shift/ecl_shift.spice; README, "Logic levels").
//
// Ports: both legs of each differential pair, no supplies (VCC, VT, VB, VEE
// and SUB are the cell's and are not modelled). The shift of one diode
// between the input level (L2) and the output level (L3) is electrical and
// not modelled: the model gives the logic value only.
//   A, AN  differential input (L2): the logic value is A when AN is its complement
//   Y, YN  differential output (L3): Y follows A, YN is its complement (follows AN)
//
// When the two input legs are equal (A == AN, both 0 or both 1) there is no
// differential input, and the model drives both Y and YN to x, as the
// library's other differential cells (cells/ecl_buf/ecl_buf.v): a following
// series-gated stage sees no difference to steer by. An x or z on either
// input leg also gives x on both outputs.
//
// No delay: the model gives the function only; the extracted cell's timing
// is the ngspice bench's (cells/ecl_shift/ecl_shift_bench.py).
`timescale 1ps/1fs

module ecl_shift (
    input  wire A,
    input  wire AN,
    output wire Y,
    output wire YN
);

    // (A ^ AN) is 1 for a differential input, 0 for equal legs and x for an
    // x or z leg; only 1 passes the input through.
    assign Y  = ((A ^ AN) === 1'b1) ? A  : 1'bx;
    assign YN = ((A ^ AN) === 1'b1) ? AN : 1'bx;

endmodule
