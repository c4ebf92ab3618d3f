.subckt replica_column DWL_EN PRE_B TMARGIN SEN DWL_FAR VDD VSS

* DUMMY WORDLINE DRIVER
XDRVN1 dwl_enb DWL_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ first stage, small input load on DWL_EN
XDRVP1 dwl_enb DWL_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ first stage
XDRVN2 dwl0 dwl_enb VSS VSS sg13_lv_nmos w=1u l=0.13u $ same strength as a data wordline driver output
XDRVP2 dwl0 dwl_enb VDD VDD sg13_lv_pmos w=2u l=0.13u $ same strength as a data wordline driver output

* DUMMY ROW
* One row of read-port gate load in four segments, with the estimated Metal2 wire of 16 bit-cell pitches (77 um).
Rdwl1 dwl0 dwl1 48
Rdwl2 dwl1 dwl2 48
Rdwl3 dwl2 dwl3 48
Rdwl4 dwl3 DWL_FAR 48
Cdwl1 dwl1 VSS 3.7f
Cdwl2 dwl2 VSS 3.7f
Cdwl3 dwl3 VSS 3.7f
Cdwl4 DWL_FAR VSS 3.7f
XLOAD1 dwl1 VDD VSS replica_gate_load
XLOAD2 dwl1 VDD VSS replica_gate_load
XLOAD3 dwl1 VDD VSS replica_gate_load
XLOAD4 dwl1 VDD VSS replica_gate_load
XLOAD5 dwl2 VDD VSS replica_gate_load
XLOAD6 dwl2 VDD VSS replica_gate_load
XLOAD7 dwl2 VDD VSS replica_gate_load
XLOAD8 dwl2 VDD VSS replica_gate_load
XLOAD9 dwl3 VDD VSS replica_gate_load
XLOAD10 dwl3 VDD VSS replica_gate_load
XLOAD11 dwl3 VDD VSS replica_gate_load
XLOAD12 dwl3 VDD VSS replica_gate_load
XLOAD13 DWL_FAR VDD VSS replica_gate_load
XLOAD14 DWL_FAR VDD VSS replica_gate_load
XLOAD15 DWL_FAR VDD VSS replica_gate_load
XLOAD16 DWL_FAR VDD VSS replica_gate_load

* REPLICA STACKS
* Four stacks discharge together, so their mismatch averages. Two more join when TMARGIN is high.
XST1 rbl DWL_FAR VDD VSS replica_stack
XST2 rbl DWL_FAR VDD VSS replica_stack
XST3 rbl DWL_FAR VDD VSS replica_stack
XST4 rbl DWL_FAR VDD VSS replica_stack
XTM1 rbl DWL_FAR TMARGIN VSS replica_stack
XTM2 rbl DWL_FAR TMARGIN VSS replica_stack

* The remaining ten positions hold off stacks, so the replica bitline carries a data bitline's junctions and leakage.
XOFF1 rbl VSS VDD VSS replica_stack
XOFF2 rbl VSS VDD VSS replica_stack
XOFF3 rbl VSS VDD VSS replica_stack
XOFF4 rbl VSS VDD VSS replica_stack
XOFF5 rbl VSS VDD VSS replica_stack
XOFF6 rbl VSS VDD VSS replica_stack
XOFF7 rbl VSS VDD VSS replica_stack
XOFF8 rbl VSS VDD VSS replica_stack
XOFF9 rbl VSS VDD VSS replica_stack
XOFF10 rbl VSS VDD VSS replica_stack

* BITLINE LOAD
* The replica must reach its trip point when a data bitline is about 280 mV below its own, so it carries
* more capacitance per stack than a data bitline. The wire is the estimated 48 um of Metal2.
Crbl_wire rbl VSS 8.2f
XCRATIO rbl VSS cap_cmim w=7u l=7u $ sets the discharge ratio against a data bitline

* PRECHARGE
XPRE rbl PRE_B VDD VDD sg13_lv_pmos w=4u l=0.13u $ recharges the replica load within the data precharge time

* SENSING INVERTER AND SEN BUFFER
XSN so rbl VSS VSS sg13_lv_nmos w=0.15u l=0.8u $ copy of the data sensing inverter, same trip point and spread
XSP so rbl VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ copy of the data sensing inverter
XBN1 senb so VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small load on the sensing node
XBP1 senb so VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ small load on the sensing node
XBN2 SEN senb VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ drives the timing control, about 10 fF
XBP2 SEN senb VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives the timing control
.ends replica_column

.subckt replica_stack RBL WL DATA VSS
XACC RBL WL x VSS sg13_lv_nmos w=0.6u l=0.13u $ the bit cell's read access device
XDRV x DATA VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ the bit cell's read driver
.ends replica_stack

.subckt replica_gate_load WL VDD VSS
XN VSS WL VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ a cell's read access gate
XP VDD WL VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ a cell's idle pull-up gate
.ends replica_gate_load
