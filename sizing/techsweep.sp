* techsweep template: {dev} at corner {corner}, VDS = {vds} V, VSB = 0, W = {w} um
* Generated into a run folder by sizing/techsweep.py (str.format fields in braces).
* One device per length on shared gate and drain nodes; VGS swept 0 to vdd.
* PMOS: source and bulk at 0, gate and drain negative (the table takes magnitudes).

* --- models and temperature of the corner
{libs}

* --- sources
vd d 0 {vd_sign}{vds}
vg g 0 0

* --- devices (ng = {ng}: {fw} um fingers, legal widths)
{devices}

* --- analysis and output
.control
set num_threads=1
save {saves}
dc vg 0 {vd_sign}{vdd} {vd_sign}{step}
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata {out} {vectors}
.endc
.end
