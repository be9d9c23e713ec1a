* Wire loads of the pre-layout schematics: {cw} on every net of every block, and {cwl} for each
* micrometre of the estimated span of the long nets (ring phases, enable buses, TDC clock trees).
* The doubled-wire study runs with cw=0.30f and cwl=0.4f.
.param cw=0.15f
.param cwl=0.2f
