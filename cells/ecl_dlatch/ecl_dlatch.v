// ecl_dlatch: the Verilog model of the library's series-gated D latch
// (cells/ecl_dlatch/ecl_dlatch.spice).
//
// Ports: both legs of each differential pair, no supplies (VCC, VT, VB, VEE
// and SUB are the cell's and are not modelled).
//   D, DN      differential data input: the logic value is D when DN is its
//              complement
//   CLK, CLKN  differential clock input: the latch is transparent while
//              CLK = 1, CLKN = 0 and holds while CLK = 0, CLKN = 1
//   Q, QN      differential output: Q is the stored value, QN its complement
//
// Transparent (CLK = 1, CLKN = 0): Q follows D and QN follows DN, where the
// data legs differ (D = 1, DN = 0 or D = 0, DN = 1). Where they are equal
// (both 0 or both 1), or either is x or z, there is no differential data
// input: the cell's data pair is balanced and its output is neither value,
// so the model stores x and drives x on both Q and QN.
//
// Holding (CLK = 0, CLKN = 1): Q and QN keep the stored value whatever the
// data legs do: equal, x or z data legs while holding leave the stored value
// (and the outputs) as they were, as a change of D does; the data pair
// carries no current then.
//
// Clock legs equal (both 0 or both 1), or either x or z: the tail current is
// split between the data pair and the hold pair and the stored value is
// lost: the model stores x and drives x on both Q and QN, and keeps x after
// the clock turns to holding again; only a transparent phase with
// differential data stores a value again.
//
// No delay: the model gives the function only; the cell's timing is the
// ngspice figures of etile/timing.py (clock-to-Q, D-to-Q, setup, hold).
`timescale 1ps/1fs

module ecl_dlatch (
    input  wire D,
    input  wire DN,
    input  wire CLK,
    input  wire CLKN,
    output wire Q,
    output wire QN
);

    // The stored value: 0, 1 or x (no value).
    reg q;

    // (CLK ^ CLKN) and (D ^ DN) are 1 for a differential pair, 0 for equal
    // legs and x for an x or z leg; only 1 counts as a value. Each is
    // evaluated here, in the block, so that no other process is read
    // while it may still be changing in the same time step.
    always @* begin
        if ((CLK ^ CLKN) !== 1'b1)
            q = 1'bx;
        else if (CLK)
            q = ((D ^ DN) === 1'b1) ? D : 1'bx;
    end

    assign Q  = q;
    assign QN = ~q;

endmodule
