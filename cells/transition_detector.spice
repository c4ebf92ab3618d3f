.subckt transition_detector_bit A READ CHANGE_N VDD VSS

* DELAY CHAIN
XP1 D1 A VDD VDD sg13_lv_pmos w=0.3u l=0.24u $ longer channel widens the change pulse at ff_hot
XN1 D1 A VSS VSS sg13_lv_nmos w=0.15u l=0.24u $ minimum
XP2 D2 D1 VDD VDD sg13_lv_pmos w=0.3u l=0.24u $ same as first stage
XN2 D2 D1 VSS VSS sg13_lv_nmos w=0.15u l=0.24u $ minimum
XP3 D3 D2 VDD VDD sg13_lv_pmos w=0.3u l=0.24u $ same as first stage
XN3 D3 D2 VSS VSS sg13_lv_nmos w=0.15u l=0.24u $ minimum
XP4 D4 D3 VDD VDD sg13_lv_pmos w=0.3u l=0.24u $ same as first stage
XN4 D4 D3 VSS VSS sg13_lv_nmos w=0.15u l=0.24u $ minimum

* CHANGE GATE
* A with D3 catches a rising edge and D1 with D4 a falling one. Each pair
* overlaps for three stage delays, so both edges give the same width.
XN5 CHANGE_N A rise VSS sg13_lv_nmos w=0.45u l=0.13u $ three-high stack
XN6 rise D3 enable VSS sg13_lv_nmos w=0.45u l=0.13u $ three-high stack
XN7 CHANGE_N D1 fall VSS sg13_lv_nmos w=0.45u l=0.13u $ three-high stack
XN8 fall D4 enable VSS sg13_lv_nmos w=0.45u l=0.13u $ three-high stack
XN9 enable READ VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ shared by both pairs
XP5 pull A VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ only restores the idle level
XP6 pull D3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ only restores the idle level
XP7 CHANGE_N D1 pull VDD sg13_lv_pmos w=0.3u l=0.13u $ only restores the idle level
XP8 CHANGE_N D4 pull VDD sg13_lv_pmos w=0.3u l=0.13u $ only restores the idle level
XP9 CHANGE_N READ VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ holds the output idle outside reads
.ends transition_detector_bit

.subckt transition_detector A0 A1 A2 A3 RE WE ATD VDD VSS

* ADDRESS BITS
X0 A0 read change0_n VDD VSS transition_detector_bit
X1 A1 read change1_n VDD VSS transition_detector_bit
X2 A2 read change2_n VDD VSS transition_detector_bit
X3 A3 read change3_n VDD VSS transition_detector_bit

* READ ENABLE RISING EDGE
XP1 re1 RE VDD VDD sg13_lv_pmos w=0.3u l=0.45u $ sets the read edge pulse, 0.6 ns below 0.2 V at ss_cold
XN1 re1 RE VSS VSS sg13_lv_nmos w=0.15u l=0.45u $ as long as the PMOS
XP2 re2 re1 VDD VDD sg13_lv_pmos w=0.3u l=0.45u $ same as first stage
XN2 re2 re1 VSS VSS sg13_lv_nmos w=0.15u l=0.45u $ same as first stage
XP3 re3 re2 VDD VDD sg13_lv_pmos w=0.3u l=0.45u $ same as first stage
XN3 re3 re2 VSS VSS sg13_lv_nmos w=0.15u l=0.45u $ same as first stage
XP4 re_edge_n RE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ small NAND
XP5 re_edge_n re3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ small NAND
XP22 re_edge_n we1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ small NAND
XN4 re_edge_n RE e1 VSS sg13_lv_nmos w=0.9u l=0.13u $ three-high stack, wide so the edge falls early in the pulse
XN5 e1 re3 e4 VSS sg13_lv_nmos w=0.9u l=0.13u $ three-high stack, wide so the edge falls early in the pulse
XN16 e4 we1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u $ three-high stack, wide so the edge falls early in the pulse

* WRITE ENABLE RISING EDGE
XP6 we1 WE VDD VDD sg13_lv_pmos w=0.3u l=0.28u $ longer than the address chain, which carries more load
XN6 we1 WE VSS VSS sg13_lv_nmos w=0.15u l=0.28u $ minimum
XP7 we2 we1 VDD VDD sg13_lv_pmos w=0.3u l=0.28u $ longer than the address chain, which carries more load
XN7 we2 we1 VSS VSS sg13_lv_nmos w=0.15u l=0.28u $ minimum
XP8 we3 we2 VDD VDD sg13_lv_pmos w=0.3u l=0.28u $ longer than the address chain, which carries more load
XN8 we3 we2 VSS VSS sg13_lv_nmos w=0.15u l=0.28u $ minimum
XP9 we_edge_n WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ small NAND
XP10 we_edge_n we3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ small NAND
XN9 we_edge_n WE e2 VSS sg13_lv_nmos w=0.3u l=0.13u $ two-high stack
XN10 e2 we3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ two-high stack

* READ ENABLE
* we1 is the inverted write enable, so a high WE blocks every read start.
XP11 read_n RE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ small NAND, static level
XP12 read_n we1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ small NAND, static level
XN11 read_n RE e3 VSS sg13_lv_nmos w=0.3u l=0.13u $ two-high stack
XN12 e3 we1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ two-high stack
XP13 read read_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ static level
XN17 read read_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum

* START
* Every start pulls hold up directly, which merges starts that overlap.
XP14 hold change0_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ charges hold within the shortest change pulse
XP15 hold change1_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ charges hold within the shortest change pulse
XP16 hold change2_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ charges hold within the shortest change pulse
XP17 hold change3_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ charges hold within the shortest change pulse
XP18 hold re_edge_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ charges hold within the shortest change pulse
XP19 hold we_edge_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ charges hold within the shortest change pulse

* PULSE STRETCHER
* hold is held low through a long device that is always on. It fights the start devices only
* while a start is active and draws nothing when idle.
XN13 hold VDD VSS VSS sg13_lv_nmos w=0.15u l=2.4u $ keeps hold low when idle, weak so a short start still charges it
XN14 hold_n hold VSS VSS sg13_lv_nmos w=0.9u l=0.13u $ three times the PMOS, so hold_n falls fully before hold decays; at 0.3 um a draw in 40 at ss_cold gave a runt ATD
XP20 hold_n hold VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ holds hold_n high while the supply ramps

* DECODER COPY
* A quarter-size copy of the row decoder's select path (predecode NOR2, row NAND2 and inverter,
* with their loads) starts when hold_n falls, with the hold inverter in place of the address
* inverter. Once it has settled, hold discharges as soon as no start is active, so the pulse
* ends after the copy and after the last start, whichever is later, with a short decay.
XCOPY hold_n settled VDD VSS td_decoder_copy
XN24 hold settled VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ weaker than one start PMOS, so an active start keeps hold up

* OUTPUT
XP21 ATD hold_n VDD VDD sg13_lv_pmos w=0.9u l=0.13u $ 10 fF plus the register input
XN15 ATD hold_n VSS VSS sg13_lv_nmos w=0.9u l=0.13u $ as wide as the PMOS, holds ATD low while the supply ramps
.ends transition_detector

.subckt td_decoder_copy A Y VDD VSS

* PREDECODE
XP1 mid A VDD VDD sg13_lv_pmos w=0.9u l=0.13u $ quarter of the predecode series pair
XP2 line VSS mid VDD sg13_lv_pmos w=0.9u l=0.13u $ quarter of the predecode series pair
XN1 line A VSS VSS sg13_lv_nmos w=0.25u l=0.13u $ quarter of the predecode pull-down
XN2 line VSS VSS VSS sg13_lv_nmos w=0.25u l=0.13u $ the other pull-down, off
XLP1 VDD line VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ with the row NAND, a quarter of four row NANDs
XLN1 VSS line VSS VSS sg13_lv_nmos w=0.45u l=0.13u $ with the row NAND, a quarter of four row NANDs

* ROW GATE
XP3 dec_b line VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ quarter of the row NAND
XP4 dec_b VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ the other PMOS, off
XN3 dec_b line nmid VSS sg13_lv_nmos w=0.15u l=0.13u $ quarter of the row NAND series pair
XN4 nmid VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ quarter of the row NAND series pair
XP5 Y dec_b VDD VDD sg13_lv_pmos w=0.35u l=0.13u $ quarter of the row inverter
XN5 Y dec_b VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ quarter of the row inverter
XLP5 VDD Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ with the discharge device, a quarter of a wordline driver's DEC gates
XLN5 VSS Y VSS VSS sg13_lv_nmos w=0.45u l=0.13u $ with the discharge device, a quarter of a wordline driver's DEC gates
.ends td_decoder_copy
