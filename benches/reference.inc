* Bench reference: a fixed voltage over an rppd resistor, mirrored by PMOS into IBIAS
.subckt reference VSUP IOUT

* fixed voltage over rppd
Vfix fix 0 0.5
Xres fix sense 0 rppd w=1u l=190u
Vsense sense 0 0

* current into the mirror
Fcopy diode 0 Vsense 1
* gate decoupling; without it the controlled source and the diode alone stopped
* wake at ss_m40 with a time step too small
Cdiode diode VSUP 1p
Xdiode diode diode VSUP VSUP sg13_lv_pmos w=40u l=2u ng=10 ad=12p as=12p pd=47u ps=47u
Xout IOUT diode VSUP VSUP sg13_lv_pmos w=40u l=2u ng=10 ad=12p as=12p pd=47u ps=47u
.ends reference
