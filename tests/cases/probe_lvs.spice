* LVS probe schematic (our own test layout tests/lvs_probe.py), written for
* both LVS tools: Q and three-node R lines, the tap as a device, SUB internal.
.subckt probe C B E RA RB VEE
Q1 C B E SUB npn13G2 le=0.9u we=0.07u Nx=2
R1 RA RB SUB rppd w=0.5u l=2u
R2 VEE SUB ptap1 A=0.6084p P=3.12u
.ends probe
