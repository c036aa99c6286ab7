* Late buffers (fault cases for the settle guard of the functional check): X is A delayed by an
* ideal transmission line of delay td, driven by the ideal source on A and matched at its far
* end (no reflection), then copied onto the pin by a behavioural source (so the pin's load does
* not touch the line). An input edge (sim.EDGE_NS = 50 ps) starts SETTLE_NS + EDGE_NS = 3.05 ns
* before its sample; the earlier sample is GUARD_NS = 0.5 ns before it, 2.55 ns after the edge.
.subckt late_buf X A VDD VSS td=1n
T1 A VSS far VSS Z0=50 TD={td}
RT far VSS 50
BX X VSS V=V(far,VSS)
.ends
* the delayed edge is over at 2.54 ns, 10 ps before the earlier sample: settled
.subckt late_buf_2p49 X A VDD VSS
X1 X A VDD VSS late_buf td=2.49n
.ends
* the delayed edge starts at 2.56 ns, 10 ps after the earlier sample: still moving
.subckt late_buf_2p56 X A VDD VSS
X1 X A VDD VSS late_buf td=2.56n
.ends
* the delayed edge starts at 3.06 ns, 10 ps after the sample: the sample reads the previous bit
.subckt late_buf_3p06 X A VDD VSS
X1 X A VDD VSS late_buf td=3.06n
.ends
