* Whole-modulator harness: supplies, reference, clock, input resistors, DUT and load flop.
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

* DOUT load: a kit flop on the rising edge
Xload qload qload_n clk dout vbench vbench 0 sg13g2_dfrbp_1

* Every whole-modulator deck runs its transient with a 0.5 ns maximum step.
* Runs stopped with a time step too small about 1 ns after a rising clock edge,
* while the comparator decided and a retiming flop's master latch flipped.
* Newton failed at every step size down to 1e-21 s there, and the named node
* varied (the bench reference, the IBIAS pin, the input). The kit cells now carry
* their layout's capacitance, and vntol and abstol are loosened to 100 uV and
* 1 nA, still below what reltol allows on any node or branch that carries signal.
* A 2 ns step, gmin at 1e-10 S and a behavioural IBIAS source were each tried
* to save CPU time, and each still stopped a wake run at ss_m40.
.options method=gear abstol=1e-9 vntol=1e-4
