* Whole-modulator harness: supplies, reference, clock, input resistors, DUT and DOUT load.
* The including deck drives nodes inp_src, inn_src and pd_src.
.include reference.inc

* supplies; the reference and the bench's kit cells have their own, so that
* only the IP's current is counted on VDDA and VDDD
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 {vdd}
VBENCH vbench 0 {vddd}
Xref vref ibias_src reference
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

* DOUT load: the D pin of a kit flop, two 0.42 um gates and their wiring. The stream
* is read from DOUT at each rising clock edge, where such a flop would sample it;
* DOUT changes half a clock away from there, on the retiming edge. A kit flop here
* cost 34 PSP devices, about a tenth of the CPU time of every run.
Cdout dout 0 2f

* Every whole-modulator deck runs its transient with a 1 ns maximum step and the
* KLU solver (the matrix holds 2,000 equations with extracted OTA1). The command
* that runs a deck (benches/transient.py, benches/agree.py) runs one that stopped
* with a time step too small once more at 0.5 ns and prints fine_step_reruns.
* Such stops came about 1 ns after a rising clock edge, while the comparator
* decided and a retiming flop's master latch flipped; Newton then failed at every
* step size down to 1e-21 s, and the node that ngspice named varied (the bench
* reference, the IBIAS pin, clk). The kit cells carry their layout's capacitance,
* and vntol and abstol are loosened to 100 uV and 1 nA, still below what reltol
* allows on any node or branch that carries signal.
.options method=gear abstol=1e-9 vntol=1e-4 klu
