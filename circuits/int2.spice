* Ishwake second integrator
.subckt int2 VDDA VSSA INP INN OUTP OUTN VGP VGN VCM IB PD

Xota VDDA VSSA VGP VGN OUTP OUTN VCM IB PD ota2

* input resistors, 23.3 kOhm
XR2p INP VGP VSSA rppd w=0.5u l=45.2u
XR2n INN VGN VSSA rppd w=0.5u l=45.2u

* integrating branches
* C2 = 8 pF sits at the virtual ground and Rz = 2.52 kOhm at the output, so
* half of Rz's substrate capacitance hangs on a low-impedance node. Cf (0.49 pF)
* is about twice the VG capacitance and cancels the Rz pole near crossover.
XC2p VGP midp cap_cmim w=73u l=73u
XRzp midp OUTN VSSA rppd w=2u l=19.25u
XCfp midp OUTN cap_cmim w=18u l=18u
XC2n VGN midn cap_cmim w=73u l=73u
XRzn midn OUTP VSSA rppd w=2u l=19.25u
XCfn midn OUTP cap_cmim w=18u l=18u

* reset switches, closed while PD is high
* Minimum-size short devices keep the off leakage into VG in the picoamps at 125 C.
Xpdb pdb PD VDDA VSSA sg13g2_inv_1
XSnp VGP PD OUTN VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSpp VGP pdb OUTN VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSnn VGN PD OUTP VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSpn VGN pdb OUTP VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire estimates
Cw_vgp VGP VSSA 20f
Cw_vgn VGN VSSA 20f
Cw_midp midp VSSA 10f
Cw_midn midn VSSA 10f
.ends int2
