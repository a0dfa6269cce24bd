* ecl_shift -- the library's level shifter from L2 to L3: on each leg a
* diode-connected npn13G2 from the L2 input down to the output, and a
* current sink (npn13G2 on the bias track with an emitter resistor) under
* the output. L3 is one diode below L2; it drives the clock and select
* inputs of the series-gated cells (see the README's "Logic levels").
* Hand-written schematic for both LVS tools and, through etile/netlist.py,
* for ngspice.
*
* Ports (matched by name by both LVS tools; order kept stable for instances):
*   A, AN   differential input, L2 (driven by an L2 output, e.g. ecl_buf's Y/YN)
*   Y, YN   differential output, L3; Y follows A
*   VCC     upper rail: drawn along the cell (template); no device on it
*   VT      termination rail: drawn along the cell (template); no device on it
*   VB      the bias track, driven by bias_mirror: the sinks' bases
*   VEE     0 V rail: the sinks' emitter resistors; ptap1 ties join SUB to it
*   SUB     the substrate under every device (see fpd_ef.spice)
*
* Internal nets: ES, ESN (the sinks' emitters).
* Sizes and their reasoning: the SIZES block of cells/ecl_shift/ecl_shift.py.
.subckt ecl_shift A AN Y YN VCC VT VB VEE SUB
QS A A Y SUB npn13G2 le=0.9u we=0.07u Nx=1
QSN AN AN YN SUB npn13G2 le=0.9u we=0.07u Nx=1
QI Y VB ES SUB npn13G2 le=0.9u we=0.07u Nx=1
QIN YN VB ESN SUB npn13G2 le=0.9u we=0.07u Nx=1
RS ES VEE SUB rppd w=1u l=1.6u
RSN ESN VEE SUB rppd w=1u l=1.6u
RT1 VEE SUB ptap1 A=0.6084p P=3.12u
RT2 VEE SUB ptap1 A=0.6084p P=3.12u
.ends ecl_shift
