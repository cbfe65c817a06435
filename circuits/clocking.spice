* Ishwake clock gate, retiming flop and DAC drivers
.subckt clocking VDDD VSSD CLK PD Q QB CLKC D DB DOUT

* enable and flop reset
Xen run PD VDDD VSSD sg13g2_inv_1

* comparator clock, held low in power-down
Xgate CLKC CLK run VDDD VSSD sg13g2_lgcp_1

* retiming on the falling edge of the gated clock
Xclkn clkn CLKC VDDD VSSD sg13g2_inv_1
Xflop bit bitn clkn Q run VDDD VSSD sg13g2_dfrbp_1

* DAC drivers
* Q_N leads Q by one stage inside the flop, so D takes the weaker driver and a pair
* of small cross-coupled inverters pulls the D and DB crossings together.
XdrvD D bitn VDDD VSSD sg13g2_inv_2
XdrvDB DB bit VDDD VSSD sg13g2_inv_4
XkeepD DB D VDDD VSSD sg13g2_inv_1
XkeepDB D DB VDDD VSSD sg13g2_inv_1

* output pin driver
Xdout DOUT bit VDDD VSSD sg13g2_buf_1

* QB load, matches the flop input on Q
Xqbload qb_load QB VDDD VSSD sg13g2_inv_1

* wire estimates
Cw_clkc CLKC VSSD 5f
Cw_d D VSSD 20f
Cw_db DB VSSD 20f
Cw_dout DOUT VSSD 5f
.ends clocking
