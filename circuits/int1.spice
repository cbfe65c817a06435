* Ishwake first integrator
.subckt int1 VDDA VSSA INP INN OUTP OUTN VGP VGN RGP RGN VCM IB PD

XOTA VDDA VSSA VGP VGN OUTP OUTN VCM IB PD ota1

* input resistors, 9 kOhm (the driver adds 1 kOhm)
XRINP INP VGP VSSA rppd w=2u l=69.4u b=0
XRINN INN VGN VSSA rppd w=2u l=69.4u b=0

* integrating capacitors, 10.5 pF
XC1P VGP OUTN cap_cmim w=83.67u l=83.67u
XC1N VGN OUTP cap_cmim w=83.67u l=83.67u

* resonator resistors, 0.5 MOhm in 20 folds
XRGP RGP VGP VSSA rppd w=0.5u l=48.5u b=19
XRGN RGN VGN VSSA rppd w=0.5u l=48.5u b=19

* reset switches across C1, closed while PD is high
* Both terminals sit near VDDA/2, where a 1.08 V supply at ss_m40 barely turns
* either device on, so the gates are wide. C1 is cleared in about 100 ns there.
XRSTINV PDB PD VDDA VSSA sg13g2_inv_1
XMRPN VGP PD OUTN VSSA sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
XMRPP VGP PDB OUTN VDDA sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XMRNN VGN PD OUTP VSSA sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
XMRNP VGN PDB OUTP VDDA sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u

* wire estimates
CWGP VGP VSSA 15f
CWGN VGN VSSA 15f
CWOP OUTP VSSA 20f
CWON OUTN VSSA 20f
.ends int1
