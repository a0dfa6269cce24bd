* ecl_mux2 -- series-gated 2:1 multiplexer: two data pairs on the upper
* level, sharing cascodes and load resistors from VCC; the select pair under
* them on the lower level; the tail from the bias track; one self-biased
* feedback-controlled pull-down emitter follower (the fpd_ef circuit of "A
* Self-Biased Feedback-Controlled Pull-Down Emitter Follower for High-Speed
* Low-Power Bipolar Logic Circuits", section II) on each output leg.
* Hand-written schematic for both LVS tools and, through etile/netlist.py,
* for ngspice.
*
* Ports (matched by name by both LVS tools; order kept stable for instances):
*   D0, D0N   differential data input 0, L2 (follower level)
*   D1, D1N   differential data input 1, L2
*   S, SN     differential select input, L3 (the lower level, one diode below
*             L2: see the README's "The lower level L3"); Y = D1 while S is
*             high (S above SN), Y = D0 while S is low
*   Y, YN     differential output, L2
*   VCC       upper rail: load resistors, R1 of each follower, cascode bases
*   VT        termination rail: Q2 emitters and R2 of each follower
*   VB        the bias track, driven by bias_mirror: the tail's base
*   VEE       0 V rail: the tail's emitter resistor; ptap1 ties join SUB to it
*   SUB       the substrate under every device (see fpd_ef.spice)
*
* Internal nets: TE (select pair emitters, tail collector), ET (tail
*   emitter), T1 (D1 pair emitters, QS's collector), T0 (D0 pair emitters,
*   QSN's collector), CA, CAN (upper pairs' collectors, cascode emitters),
*   ON, OP (load nodes: ON is low when Y is high), YCP/NBP and YCN/NBN (Y and
*   NB of the followers on OP and on ON).
* Every device is the size of its counterpart in ecl_dlatch (the D1 pair
* where the latch has its data pair, the D0 pair where it has its hold
* pair); sizes and their reasoning: the SIZES block of
* cells/ecl_mux2/ecl_mux2.py.
.subckt ecl_mux2 D0 D0N D1 D1N S SN Y YN VCC VT VB VEE SUB
QT TE VB ET SUB npn13G2 le=0.9u we=0.07u Nx=1
RE ET VEE SUB rppd w=4u l=1.7u
* the select pair (lower level)
QS T1 S TE SUB npn13G2 le=0.9u we=0.07u Nx=1
QSN T0 SN TE SUB npn13G2 le=0.9u we=0.07u Nx=1
* the two data pairs (upper level)
QB CA D1 T1 SUB npn13G2 le=0.9u we=0.07u Nx=1
QBN CAN D1N T1 SUB npn13G2 le=0.9u we=0.07u Nx=1
QA CA D0 T0 SUB npn13G2 le=0.9u we=0.07u Nx=1
QAN CAN D0N T0 SUB npn13G2 le=0.9u we=0.07u Nx=1
* cascodes and loads
QCA ON VCC CA SUB npn13G2 le=0.9u we=0.07u Nx=1
QCAN OP VCC CAN SUB npn13G2 le=0.9u we=0.07u Nx=1
RLA VCC ON SUB rppd w=2u l=1.2u
RLAN VCC OP SUB rppd w=2u l=1.2u
* follower on OP, output Y
Q1P YCP OP Y SUB npn13G2 le=0.9u we=0.07u Nx=1
Q2P Y NBP VT SUB npn13G2 le=0.9u we=0.07u Nx=1
QD1P YCP YCP NBP SUB npn13G2 le=0.9u we=0.07u Nx=1
R1P VCC YCP SUB rppd w=2u l=2u
R2P NBP VT SUB rppd w=0.5u l=14.5u
* follower on ON, output YN
Q1N YCN ON YN SUB npn13G2 le=0.9u we=0.07u Nx=1
Q2N YN NBN VT SUB npn13G2 le=0.9u we=0.07u Nx=1
QD1N YCN YCN NBN SUB npn13G2 le=0.9u we=0.07u Nx=1
R1N VCC YCN SUB rppd w=2u l=2u
R2N NBN VT SUB rppd w=0.5u l=14.5u
* substrate ties (one line per drawn ptap1; the layout sets their number)
RT1 VEE SUB ptap1 A=0.6084p P=3.12u
RT2 VEE SUB ptap1 A=0.6084p P=3.12u
RT3 VEE SUB ptap1 A=0.6084p P=3.12u
RT4 VEE SUB ptap1 A=0.6084p P=3.12u
RT5 VEE SUB ptap1 A=0.6084p P=3.12u
.ends ecl_mux2
