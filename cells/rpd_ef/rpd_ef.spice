* rpd_ef -- emitter follower with a resistor pull-down (RPD), the reference
* variant of fpd_ef (the conventional RPD emitter follower of "A Self-Biased
* Feedback-Controlled Pull-Down Emitter Follower for High-Speed Low-Power
* Bipolar Logic Circuits", Fig. 1), hand-written schematic for both LVS tools
* (the kit's KLayout deck and netgen).
*
* Ports (matched by name by both LVS tools; order as fpd_ef's):
*   X    input, from a CML stage whose load hangs from VCC
*   OUT  follower output (emitter of Q1, A end of RPD)
*   VCC  upper rail, collector of Q1
*   VT   termination rail: B end of RPD
*   VEE  0 V rail; the cell's ptap1 ties join SUB to it
*   SUB  the substrate under every device (bulk terminal of npn13G2 and
*        rppd).  It is a port because the ptap1 ties make the substrate its
*        own net, joined to VEE only through the tap device, and a
*        hierarchical check needs it visible at the cell boundary.
*        Each drawn ptap1 (0.78 x 0.78 um, two along the VEE edge, one at
*        each end) is a device line of its own: the kit's KLayout deck
*        extracts every ptap1 as `R ptap1 TIE SUB A= P=` and compares A and P
*        exactly.
*   In simulation SUB and VEE are both tied to 0 V.
*
* Internal nets: none.
* Sizes and their reasoning: the SIZES block of cells/rpd_ef/rpd_ef.py.
.subckt rpd_ef X OUT VCC VT VEE SUB
Q1 VCC X OUT SUB npn13G2 le=0.9u we=0.07u Nx=2
RPD OUT VT SUB rppd w=2u l=4.14u
RT1 VEE SUB ptap1 A=0.6084p P=3.12u
RT2 VEE SUB ptap1 A=0.6084p P=3.12u
.ends rpd_ef
