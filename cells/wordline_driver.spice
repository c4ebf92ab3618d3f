.subckt wordline_driver DEC RD_EN WR_EN RWL WWL VDD VSS

* READ WORDLINE
XPR1 READ_NAND DEC VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ decode settles before the enable, off the timed edge
XPR2 READ_NAND RD_EN VDD VDD sg13_lv_pmos w=0.9u l=0.13u $ sets the line fall, sized against the shared enable load
XNR1 READ_NAND RD_EN READ_MID VSS sg13_lv_nmos w=0.8u l=0.13u $ late input at the output end of the stack
XNR2 READ_MID DEC VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ wide to cut stack resistance, not on the enable pin
XPR3 RWL READ_NAND VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=2 $ 16 read gates plus wire to the far end
XNR3 RWL READ_NAND VSS VSS sg13_lv_nmos w=2.0u l=0.13u $ same fall time as the rise

* WRITE WORDLINE
XPW1 WRITE_NAND DEC VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ decode settles before the enable, off the timed edge
XPW2 WRITE_NAND WR_EN VDD VDD sg13_lv_pmos w=0.9u l=0.13u $ sets the line fall, sized against the shared enable load
XNW1 WRITE_NAND WR_EN WRITE_MID VSS sg13_lv_nmos w=0.8u l=0.13u $ late input at the output end of the stack
XNW2 WRITE_MID DEC VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ wide to cut stack resistance, not on the enable pin
XPW3 WWL WRITE_NAND VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=2 $ 32 write-access gates plus wire
XNW3 WWL WRITE_NAND VSS VSS sg13_lv_nmos w=2.0u l=0.13u $ same fall time as the rise
.ends
