* Whole-modulator harness: supplies, reference, clock, input resistors, DUT and load flop.
* The including deck drives nodes inp_src, inn_src and pd_src.

* supplies; the reference and the bench's kit cells have their own, so that
* only the IP's current is counted on VDDA and VDDD
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 {vdd}
VBENCH vbench 0 {vddd}
* IBIAS: the current of 0.45 V over the input resistor's geometry, divided by
* five, from a behavioural source with 0.1 V of compliance to VREF, so that it
* stops as a mirror would when the IP pulls the pin up in power-down. The
* transistor reference of the block benches stopped these runs with a time
* step too small on its own cascode nodes at clock edges. A transient has no
* noise, and the block benches keep the transistor reference for its noise
* and output resistance.
Vfix fix 0 0.4502
XRref fix 0 0 rppd w=2u l=69.4u b=0
Bref vref ibias_src I = -0.2*i(Vfix)*tanh((v(vref) - v(ibias_src))/0.1)
Vibias ibias_src ibias 0
* IBIAS pin and wire
Cibias ibias 0 0.2p

* source resistance
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* clock and power-down through kit cells from 100 ps edges
Vclk clk_src 0 pulse(0 {vddd} 0 100p 100p 15.525n 31.25n)
Xclkbuf clk clk_src vbench 0 sg13g2_buf_4
Xpdbuf pd pd_src vbench 0 sg13g2_buf_1

XDUT vdda 0 vddd 0 inp inn clk pd ibias dout ishwake

* DOUT load: a kit flop on the rising edge
Xload qload qload_n clk dout vbench vbench 0 sg13g2_dfrbp_1

* Every whole-modulator deck runs its transient with a 0.5 ns maximum step.
* At 2 ns, which takes a fifth fewer Newton iterations, runs stopped with a
* time step too small at rising clock edges and at the release of PD, on bench
* nodes (clk, the IBIAS pin, the reference), and raising gmin cleared those
* stops but not a later one on clk at ss_m40. gmin stays at 1e-10 S, which
* adds 0.1 nA a junction at 1 V. The kit cells carry their layout's
* capacitance, and vntol and abstol are loosened to 100 uV and 1 nA, still
* below what reltol allows on any node or branch that carries signal.
.options method=gear abstol=1e-9 vntol=1e-4 gmin=1e-10
