* Ishwake second-order CT delta-sigma modulator, top level
.include int1.spice
.include int2.spice

.subckt ishwake VDDA VSSA VDDD VSSD INP INN CLK PD IBIAS DOUT

Xbias VDDA VSSA IBIAS PD vcm ib1 ib2 in1 ip1 in2 ip2 bias

* loop filter
* Rg returns the second integrator's output to the first with inverted sign,
* which closes the resonator around the two integrators.
Xint1 VDDA VSSA INP INN out1p out1n vg1p vg1n out2n out2p vcm ib1 PD int1
Xint2 VDDA VSSA out1p out1n out2p out2n vg2p vg2n vcm ib2 PD int2

* feedback DACs
* A high bit must pull charge out of each integrator's positive summing node,
* so each DAC's OUTP goes to the negative side.
Xdac1 VDDA VSSA ip1 in1 bit bitb vg1n vg1p PD dac
Xdac2 VDDA VSSA ip2 in2 bit bitb vg2n vg2p PD dac

* quantizer and retiming
Xcomp VDDD VSSD clkc out2p out2n q qb comparator
Xclocking VDDD VSSD CLK PD q qb clkc bit bitb DOUT clocking

* wire estimates between blocks
Cw_out1p out1p VSSA 15f
Cw_out1n out1n VSSA 15f
Cw_out2p out2p VSSA 20f
Cw_out2n out2n VSSA 20f
Cw_bit bit VSSD 25f
Cw_bitb bitb VSSD 25f
.ends ishwake
