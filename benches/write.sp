Hohvik bitcell write margin

* Reltol stays at its default. With 1e-4, Newton fell into a cycle on WWL as the cell flipped in
* rare draws, and every retry at an eighth of the step failed again down to 1e-21 s. The flip
* voltage is read on a slow sweep, within 0.3% of a run at 0.1 ns steps with the tight reltol.
* The drawn cell's coupling capacitors of 0.01 to 0.2 fF hold less charge than the default
* chgtol, and without a tighter one Newton cycled on the driven wordlines as the cell flipped,
* down to 1e-21 s, in 1 of 250 draws with seed 1 and another with seed 11.
.option klu chgtol=1e-16

.param side=0
.csparam supply={vdd}
.csparam stop={6n + vdd*1u}

* SUPPLY
VDD vdd 0 {vdd}
VHIGH high 0 {vdd}
VLOW low 0 0

* WORDLINES
* Each carries the wire of a drawn row of 16 cells (28.1 fF on WWL, 22.5 fF on RWL, extracted).
XWWL wwl low vdd 0 sg13g2_inv_1
XRWL rwl high vdd 0 sg13g2_inv_1
CWWL wwl 0 28f
CRWL rwl 0 22.5f

* BITLINES
* Side 0 writes Q=1 with a low pulse on WBLB, holds WBLB high and sweeps WBL
* down. Side 1 is the mirror image. The sweep falls at 1 mV/ns, slow enough that
* the cell follows it statically, and the state is carried from the write
* instead of relying on DC continuation across the fold.
VWBL wbl_source 0 pwl(0 {side==1 ? 0 : vdd} 2n {side==1 ? 0 : vdd} 2.1n {vdd} 5n {vdd} {5n + vdd*1u} {side==0 ? 0 : vdd})
VWBLB wblb_source 0 pwl(0 {side==0 ? 0 : vdd} 2n {side==0 ? 0 : vdd} 2.1n {vdd} 5n {vdd} {5n + vdd*1u} {side==1 ? 0 : vdd})
RWBL wbl_source wbl 120
RWBLB wblb_source wblb 120
CWBL wbl 0 10f
CWBLB wblb 0 10f

* CELL AND READ PORT
XCELL wwl rwl wbl wblb rbl vdd 0 bitcell
XPRE rbl low vdd 0 sg13g2_inv_1
CRBL rbl 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* WBL SIDE
tran 0.2n $&stop 0 1n
wrdata write_sweep_wbl.txt v(vdd) v(wbl) v(xcell.q) v(xcell.qb)

* WBLB SIDE
alterparam side=1
reset
tran 0.2n $&stop 0 1n
wrdata write_sweep_wblb.txt v(vdd) v(wblb) v(xcell.qb) v(xcell.q)
.endc

.end
