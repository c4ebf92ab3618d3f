.subckt precharge PRE_B RBL VDD
XP RBL PRE_B VDD VDD sg13_lv_pmos w=2.0u l=0.13u $ full bitline back to 95 percent within 0.4 ns at ss_cold
.ends
