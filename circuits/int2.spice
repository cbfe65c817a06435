* Ishwake second integrator
.subckt int2 VDDA VSSA INP INN OUTP OUTN VGP VGN VCM IB PD

Xota VDDA VSSA VGP VGN OUTP OUTN VCM IB PD ota2

* input resistors, 23.3 kOhm
XR2p INP VGP VSSA rppd w=0.5u l=45.2u
XR2n INN VGN VSSA rppd w=0.5u l=45.2u

* integrating branches
* C2 sits at the virtual ground and Rz at the output, so half of Rz's substrate
* capacitance hangs on a low-impedance node. Cf (0.49 pF) is about twice the VG
* capacitance and cancels the Rz pole near crossover.
*
* Rz and C2 are trimmed so that the output at the comparator's decision, T/2
* after a DAC2 edge, carries the planned I2 Rz step and I2/C2 ramp. The OTA
* needs an input error of the ramp rate over its bandwidth, which costs 5 to 8 %
* of the step and grows with absolute temperature (weak-inversion gm), and the
* charge that DAC2's switches couple at each edge acts as 0.6 to 0.9 ns of delay,
* which costs another 5 to 13 %. Rz is therefore 2.69 kOhm of rppd plus 160 Ohm
* of rsil, whose 3100 ppm/K follows the OTA's share, 13 % above the planned
* 2.52 kOhm at tt. The same input error drives current through R2 and slows the
* ramp by about 1 %, so C2 is 7.9 pF instead of 8 pF.
XC2p VGP midp cap_cmim w=72.5u l=72.5u
XRzp midp rzp VSSA rppd w=2u l=20.5u
XRtp rzp OUTN VSSA rsil w=1u l=22u
XCfp midp OUTN cap_cmim w=18u l=18u
XC2n VGN midn cap_cmim w=72.5u l=72.5u
XRzn midn rzn VSSA rppd w=2u l=20.5u
XRtn rzn OUTP VSSA rsil w=1u l=22u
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
Cw_rzp rzp VSSA 2f
Cw_rzn rzn VSSA 2f
.ends int2
