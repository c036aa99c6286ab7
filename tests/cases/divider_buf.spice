* Broken "buffer" for the undefined-output test: X is a resistive divider at VDD/2, A drives
* only a tiny gate load.
.subckt divider_buf X A VDD VSS
R1 VDD X 10k
R2 X VSS 10k
C1 A VSS 1f
.ends
