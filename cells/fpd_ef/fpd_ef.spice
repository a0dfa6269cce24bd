* fpd_ef -- self-biased feedback-controlled pull-down emitter follower
* (after "A Self-Biased Feedback-Controlled Pull-Down Emitter Follower for
* High-Speed Low-Power Bipolar Logic Circuits", section II), hand-written
* schematic for both LVS tools (the kit's KLayout deck and netgen) and, through
* etile/netlist.py, for ngspice.
*
* Ports (matched by name by both LVS tools; order kept stable for instances):
*   X    input, from a CML stage whose load hangs from VCC
*   OUT  follower output (emitter of Q1, collector of Q2)
*   VCC  upper rail, top of R1
*   VT   termination rail: emitter of Q2, bottom of R2
*   VEE  0 V rail; the cell's ptap1 ties join SUB to it
*   SUB  the substrate under every device (bulk terminal of each npn13G2,
*        rsil, rppd).  It is a port because the ptap1 ties make the
*        substrate its own net, joined to VEE only through the tap device,
*        and a hierarchical check needs it visible at the cell boundary.
*        Each drawn ptap1 (0.78 x 0.78 um, three along the VEE edge) is a
*        device line of its own: the kit's KLayout deck extracts every ptap1
*        as `R ptap1 TIE SUB A= P=` and compares A and P exactly.
*   In simulation SUB and VEE are both tied to 0 V.
*
* Internal nets: Y (Q1 collector, bottom of R1, D1 anode),
*                NB (Q2 base, D1 cathode, top of R2).
* D2 (the clamp) is not built.
* Sizes and their reasoning: the SIZES block of cells/fpd_ef/fpd_ef.py.
.subckt fpd_ef X OUT VCC VT VEE SUB
Q1 Y X OUT SUB npn13G2 le=0.9u we=0.07u Nx=2
Q2 OUT NB VT SUB npn13G2 le=0.9u we=0.07u Nx=2
QD1 Y Y NB SUB npn13G2 le=0.9u we=0.07u Nx=1
R1 VCC Y SUB rsil w=1.5u l=29.5u
R2 NB VT SUB rppd w=1u l=15.2u
RT1 VEE SUB ptap1 A=0.6084p P=3.12u
RT2 VEE SUB ptap1 A=0.6084p P=3.12u
RT3 VEE SUB ptap1 A=0.6084p P=3.12u
.ends fpd_ef
