* LEAP XOR2 (drive 1), schematic netlist written by hand for bench development.
* Diffusion area/perimeter follow the kit style (0.34 um contacted diffusion each side).
* P = XNOR(A,B) on an NMOS pass node, X = inv(P); keeper PMOS restores P high.
.subckt leap_xor2_1 X A B VDD VSS
* input inverters
XNA An A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XPA An A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
XNB Bn B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XPB Bn B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
* pass network: A ? B : Bn
XN1 P A B VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XN2 P An Bn VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
* output inverter
XNX X P VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XPX X P VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
* keeper
XPK P X VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
.ends
