Design notes
============

Each note records a failure met while designing, with its cause and the fix.

Bias distribution
-----------------

DAC reference lines off by up to 27 %
   The first bias draft scaled the mirrors by device width alone, one 2 um
   unit against a 10 um output. At tt the DAC1 sink reference came out at
   63.6 uA instead of 50 uA. The cause was the narrow-width dependence of the
   PSP model, so a wide device carries more current per micrometre than the
   unit. Every mirror now uses equal 1 um (NMOS) or 2 um (PMOS) fingers, 7 for
   10 uA, so the ratios are finger counts.

Bench reference sagging at ss_m40
   The bench's PMOS mirror for IBIAS delivered 6.4 uA at ss_m40 instead of
   about 9.4 uA, because the 8 um device left the output transistor out of
   saturation at 1.08 V and -40 C. The mirror is now 40 um wide.
