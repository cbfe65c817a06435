* Ishwake clock gate, retiming flops and DAC drivers
.subckt clocking VDDD VSSD CLK PD Q QB CLKC D DB DOUT

* enable and flop reset
Xen run PD VDDD VSSD sg13g2_inv_1

* comparator clock, held low in power-down
Xgate CLKC CLK run VDDD VSSD sg13g2_lgcp_1

* retiming on the falling edge of the gated clock
* Q and QB each get their own flop and driver. A rising bit's D and DB edges
* are then the mirror image of a falling bit's, so the DAC charge errors of the
* two directions cancel. One flop driving from Q and Q_N always crossed in the
* same order and left 2e-3 of I1 T between the directions.
Xclkn clkn CLKC VDDD VSSD sg13g2_inv_1
Xflopd bit bitn clkn Q run VDDD VSSD sg13g2_dfrbp_1
Xflopdb bitb bitbn clkn QB run VDDD VSSD sg13g2_dfrbp_1

* DAC drivers
XdrvD D bitn VDDD VSSD sg13g2_inv_4
XdrvDB DB bitbn VDDD VSSD sg13g2_inv_4

* output pin driver, and its twin as the load on bitb
Xdout DOUT bit VDDD VSSD sg13g2_buf_1
Xdoutb doutb bitb VDDD VSSD sg13g2_buf_1

* wire estimates
Cw_clkc CLKC VSSD 5f
Cw_clkn clkn VSSD 5f
Cw_d D VSSD 20f
Cw_db DB VSSD 20f
Cw_dout DOUT VSSD 5f
.ends clocking
