* ecl_dlatch -- series-gated D latch: a data pair and a hold pair on the
* upper level, sharing cascodes and load resistors from VCC; the clock pair
* under them on the lower level; the tail from the bias track; one
* self-biased feedback-controlled pull-down emitter follower (the fpd_ef
* circuit of "A Self-Biased Feedback-Controlled Pull-Down Emitter Follower
* for High-Speed Low-Power Bipolar Logic Circuits", section II) on each
* output leg. Hand-written schematic for both LVS tools and, through
* etile/netlist.py, for ngspice.
*
* Ports (matched by name by both LVS tools; order kept stable for instances):
*   D, DN     differential data input, L2 (follower level)
*   CLK, CLKN differential clock input, L3 (the lower level, one diode below
*             L2: see the README's "Logic levels"); transparent while CLK is
*             high (CLK above CLKN), holding while CLK is low
*   Q, QN     differential output, L2; Q follows D while transparent
*   VCC       upper rail: load resistors, R1 of each follower, cascode bases
*   VT        termination rail: Q2 emitters and R2 of each follower
*   VB        the bias track, driven by bias_mirror: the tail's base
*   VEE       0 V rail: the tail's emitter resistor; ptap1 ties join SUB to it
*   SUB       the substrate under every device (see fpd_ef.spice)
*
* Internal nets: TE (clock pair emitters, tail collector), ET (tail
*   emitter), TD (data pair emitters, QK's collector), TH (hold pair
*   emitters, QKN's collector), CA, CAN (upper pairs' collectors, cascode
*   emitters), ON, OP (load nodes: ON is low when Q is high), YCP/NBP and
*   YCN/NBN (Y and NB of the followers on OP and on ON).
* Sizes and their reasoning: the SIZES block of cells/ecl_dlatch/ecl_dlatch.py.
.subckt ecl_dlatch D DN CLK CLKN Q QN VCC VT VB VEE SUB
QT TE VB ET SUB npn13G2 le=0.9u we=0.07u Nx=1
RE ET VEE SUB rppd w=4u l=1.7u
* the clock pair (lower level)
QK TD CLK TE SUB npn13G2 le=0.9u we=0.07u Nx=1
QKN TH CLKN TE SUB npn13G2 le=0.9u we=0.07u Nx=1
* the data pair and the hold pair (upper level)
QD CA D TD SUB npn13G2 le=0.9u we=0.07u Nx=1
QDN CAN DN TD SUB npn13G2 le=0.9u we=0.07u Nx=1
QH CA Q TH SUB npn13G2 le=0.9u we=0.07u Nx=1
QHN CAN QN TH SUB npn13G2 le=0.9u we=0.07u Nx=1
* cascodes and loads
QCA ON VCC CA SUB npn13G2 le=0.9u we=0.07u Nx=1
QCAN OP VCC CAN SUB npn13G2 le=0.9u we=0.07u Nx=1
RLA VCC ON SUB rppd w=2u l=1.2u
RLAN VCC OP SUB rppd w=2u l=1.2u
* follower on OP, output Q
Q1P YCP OP Q SUB npn13G2 le=0.9u we=0.07u Nx=1
Q2P Q NBP VT SUB npn13G2 le=0.9u we=0.07u Nx=1
QD1P YCP YCP NBP SUB npn13G2 le=0.9u we=0.07u Nx=1
R1P VCC YCP SUB rppd w=2u l=2u
R2P NBP VT SUB rppd w=0.5u l=14.5u
* follower on ON, output QN
Q1N YCN ON QN SUB npn13G2 le=0.9u we=0.07u Nx=1
Q2N QN NBN VT SUB npn13G2 le=0.9u we=0.07u Nx=1
QD1N YCN YCN NBN SUB npn13G2 le=0.9u we=0.07u Nx=1
R1N VCC YCN SUB rppd w=2u l=2u
R2N NBN VT SUB rppd w=0.5u l=14.5u
* substrate ties (one line per drawn ptap1; the layout sets their number)
RT1 VEE SUB ptap1 A=0.6084p P=3.12u
RT2 VEE SUB ptap1 A=0.6084p P=3.12u
RT3 VEE SUB ptap1 A=0.6084p P=3.12u
RT4 VEE SUB ptap1 A=0.6084p P=3.12u
RT5 VEE SUB ptap1 A=0.6084p P=3.12u
.ends ecl_dlatch
