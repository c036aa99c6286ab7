* DAMAGED LEAP XOR2 (fault case for the functional check): leap_xor2_1_sch.spice with the
* output pin cut off from its regenerator by 1 GOhm onto 1 pF. The DC operating point of
* every vector is right (no current flows in R at DC), and so is any transient that
* enters a vector from its complement (XOR of the complement is the same bit: the pin
* never has to move); the pin cannot flip within the settle time, so entering a vector
* from one input away reads the previous bit.
.subckt leap_xor2_1_slowpin X A B VDD VSS
* input inverters
XNA An A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XPA An A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
XNB Bn B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XPB Bn B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
* pass network: A ? B : Bn
XN1 P A B VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XN2 P An Bn VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
* output inverter, onto the internal node Xi
XNX Xi P VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XPX Xi P VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
* keeper
XPK P Xi VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
* the damage: the pin hangs on Xi through 1 GOhm with 1 pF on it (tau = 1 ms)
RPIN Xi X 1G
CPIN X VSS 1p
.ends
