Hohvik bitcell write margin

.option reltol=1e-4

.csparam supply={vdd}
.csparam stop={6n + vdd*1u}

* SUPPLY
VDD vdd 0 {vdd}
VHIGH high 0 {vdd}
VLOW low 0 0

* WORDLINES
XWWL wwl low vdd 0 sg13g2_inv_1
XRWL rwl high vdd 0 sg13g2_inv_1
CWWL wwl 0 15f
CRWL rwl 0 15f

* BITLINES
* WBLB starts low to write Q=1, then is held high. WBL falls at 1 mV/ns, slow
* enough that the cell follows it statically, and the state is carried from
* the write instead of relying on DC continuation across the fold.
VWBLB wblb_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
XWBLB wblb wblb_in vdd 0 sg13g2_inv_1
CWBLB wblb 0 10f
VWBL wbl_source 0 pwl(0 {vdd} 5n {vdd} {5n + vdd*1u} 0)
RWBL wbl_source wbl 120
CWBL wbl 0 10f

* CELL AND READ PORT
XCELL wwl rwl wbl wblb rbl vdd 0 bitcell
XPRE rbl low vdd 0 sg13g2_inv_1
CRBL rbl 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n $&stop 0 1n
wrdata write_sweep.txt v(wbl) v(xcell.q) v(xcell.qb)
.endc

.end
