.subckt row_decoder_predecode line a b VDD VSS
XP1 mid a VDD VDD sg13_lv_pmos w=3.6u l=0.13u $ series pair lifts four row gates and 48 um of wire
XP2 line b mid VDD sg13_lv_pmos w=3.6u l=0.13u $ series pair lifts four row gates and 48 um of wire
XN1 line a VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ either one pulls the line down
XN2 line b VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ either one pulls the line down
.ends

.subckt row_decoder_row dec low high VDD VSS
XP1 dec_b low VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ sets the deselect edge
XP2 dec_b high VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ sets the deselect edge
XN1 dec_b low mid VSS sg13_lv_nmos w=0.6u l=0.13u $ series pair on the select edge
XN2 mid high VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ series pair on the select edge
XP3 dec dec_b VDD VDD sg13_lv_pmos w=1.4u l=0.13u $ two enable gates and wire
XN3 dec dec_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ deselect settles within the pulse too
.ends

.subckt row_decoder A0 A1 A2 A3 DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9 DEC10 DEC11 DEC12 DEC13 DEC14 DEC15 VDD VSS

* ADDRESS COMPLEMENTS
XP0 A0_B A0 VDD VDD sg13_lv_pmos w=2.4u l=0.13u $ two predecode gates
XN0 A0_B A0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ two predecode gates
XP1 A1_B A1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u $ two predecode gates
XN1 A1_B A1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ two predecode gates
XP2 A2_B A2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u $ two predecode gates
XN2 A2_B A2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ two predecode gates
XP3 A3_B A3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u $ two predecode gates
XN3 A3_B A3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ two predecode gates

* PREDECODE A1:A0
XLOW0 LOW0 A1 A0 VDD VSS row_decoder_predecode
XLOW1 LOW1 A1 A0_B VDD VSS row_decoder_predecode
XLOW2 LOW2 A1_B A0 VDD VSS row_decoder_predecode
XLOW3 LOW3 A1_B A0_B VDD VSS row_decoder_predecode

* PREDECODE A3:A2
XHIGH0 HIGH0 A3 A2 VDD VSS row_decoder_predecode
XHIGH1 HIGH1 A3 A2_B VDD VSS row_decoder_predecode
XHIGH2 HIGH2 A3_B A2 VDD VSS row_decoder_predecode
XHIGH3 HIGH3 A3_B A2_B VDD VSS row_decoder_predecode

* ROW GATES
XROW0 DEC0 LOW0 HIGH0 VDD VSS row_decoder_row
XROW1 DEC1 LOW1 HIGH0 VDD VSS row_decoder_row
XROW2 DEC2 LOW2 HIGH0 VDD VSS row_decoder_row
XROW3 DEC3 LOW3 HIGH0 VDD VSS row_decoder_row
XROW4 DEC4 LOW0 HIGH1 VDD VSS row_decoder_row
XROW5 DEC5 LOW1 HIGH1 VDD VSS row_decoder_row
XROW6 DEC6 LOW2 HIGH1 VDD VSS row_decoder_row
XROW7 DEC7 LOW3 HIGH1 VDD VSS row_decoder_row
XROW8 DEC8 LOW0 HIGH2 VDD VSS row_decoder_row
XROW9 DEC9 LOW1 HIGH2 VDD VSS row_decoder_row
XROW10 DEC10 LOW2 HIGH2 VDD VSS row_decoder_row
XROW11 DEC11 LOW3 HIGH2 VDD VSS row_decoder_row
XROW12 DEC12 LOW0 HIGH3 VDD VSS row_decoder_row
XROW13 DEC13 LOW1 HIGH3 VDD VSS row_decoder_row
XROW14 DEC14 LOW2 HIGH3 VDD VSS row_decoder_row
XROW15 DEC15 LOW3 HIGH3 VDD VSS row_decoder_row
.ends
