* Wire loads of the pre-layout schematics (specification, "The IP": every local net carries 0.15 fF).
* Every net of every block carries {cw}; the long nets (ring phases, enable buses, TDC clock trees)
* add {cwl} for each micrometre of their estimated span (architecture, "Views and simulation budget").
* The doubled-wire study runs with cw=0.30f and cwl=0.4f.
.param cw=0.15f
.param cwl=0.2f
