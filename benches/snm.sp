Hohvik bitcell hold static noise margin

.option reltol=1e-4
.option klu

* The halves are not a listed cell, so their file is included by path.
.include $ROOT/cells/bitcell.spice

.csparam supply={vdd}

* HOLD CONDITION
VDD vdd 0 {vdd}
VHIGH high 0 {vdd}
VLOW low 0 0
XWWL wwl high vdd 0 sg13g2_inv_1
XWBL wbl low vdd 0 sg13g2_inv_1
XWBLB wblb low vdd 0 sg13g2_inv_1
CWWL wwl 0 15f
CWBL wbl 0 10f
CWBLB wblb 0 10f

* OPEN LOOP
* One source drives both inputs. The loop is open and the gates draw no DC
* current, so sharing it changes neither transfer curve.
VIN in 0 0
XA in q wwl wbl vdd 0 bitcell_half
XB in qb wwl wblb vdd 0 bitcell_half

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vin 0 $&supply 1m
wrdata snm_curves.txt v(q) v(qb)
.endc

.end
