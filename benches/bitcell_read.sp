Hohvik bit cell read current: a 1 written through WWL, then RWL high with RBL held at VDD

.param tedge=100p
.param twrite=2n
.param tread=8n
.param tstop=11n
.csparam tmeas1={tread+2n}
.csparam tmeas2={tstop}
.csparam tstop={tstop}

* SUPPLY AND READ BITLINE
Vdd vdd 0 {vdd}
Vrbl rbl 0 {vdd}

* WRITE BITLINES AND WORDLINES, EACH FROM A KIT BUFFER
* WBL high and WBLB low write Q=1, which turns the read driver on.
Vsrc_wbl src_wbl 0 PWL(0 0 1n 0 {1n+tedge} {vdd})
Vsrc_wblb src_wblb 0 0
Vsrc_wwl src_wwl 0 PWL(0 0 {twrite} 0 {twrite+tedge} {vdd} {twrite+4n} {vdd} {twrite+4n+tedge} 0)
Vsrc_rwl src_rwl 0 PWL(0 0 {tread} 0 {tread+tedge} {vdd})
Xdrive_wbl wbl src_wbl vdd 0 sg13g2_buf_2
Xdrive_wblb wblb src_wblb vdd 0 sg13g2_buf_2
Xdrive_wwl wwl src_wwl vdd 0 sg13g2_buf_2
Xdrive_rwl rwl src_rwl vdd 0 sg13g2_buf_2

* CELL
Xdut wwl rwl wbl wblb rbl vdd 0 bitcell

.control
set num_threads=1
save i(vrbl)
tran 10p $&tstop
meas tran irbl avg i(vrbl) from=$&tmeas1 to=$&tmeas2
let read_current_ua = -irbl*1e6
print read_current_ua
.endc
.end
