.subckt replica_column DWL_EN PRE_B TMARGIN SEN DWL_FAR VDD VSS

* DUMMY WORDLINE DRIVER
XDRVN1 dwl_enb DWL_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ first stage, small input load on DWL_EN
XDRVP1 dwl_enb DWL_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ first stage
XDRVN2 DWL_FAR dwl_enb VSS VSS sg13_lv_nmos w=2.0u l=0.13u $ as the data wordline driver output, so both rows rise alike
XDRVP2 DWL_FAR dwl_enb VDD VDD sg13_lv_pmos w=3.2u l=0.13u $ as the data wordline driver output, so both rows rise alike

* DUMMY ROW
* One row of read-port gate load at bit-cell pitch. The wire is the drawn one, so it has no element here.
XLOAD1 DWL_FAR VDD VSS replica_gate_load
XLOAD2 DWL_FAR VDD VSS replica_gate_load
XLOAD3 DWL_FAR VDD VSS replica_gate_load
XLOAD4 DWL_FAR VDD VSS replica_gate_load
XLOAD5 DWL_FAR VDD VSS replica_gate_load
XLOAD6 DWL_FAR VDD VSS replica_gate_load
XLOAD7 DWL_FAR VDD VSS replica_gate_load
XLOAD8 DWL_FAR VDD VSS replica_gate_load
XLOAD9 DWL_FAR VDD VSS replica_gate_load
XLOAD10 DWL_FAR VDD VSS replica_gate_load
XLOAD11 DWL_FAR VDD VSS replica_gate_load
XLOAD12 DWL_FAR VDD VSS replica_gate_load
XLOAD13 DWL_FAR VDD VSS replica_gate_load
XLOAD14 DWL_FAR VDD VSS replica_gate_load
XLOAD15 DWL_FAR VDD VSS replica_gate_load
XLOAD16 DWL_FAR VDD VSS replica_gate_load

* REPLICA STACKS
* Each count is the number of lines of its group. The layout script draws the same counts.
* ON stacks discharge together, so their mismatch averages.
XON1 rbl DWL_FAR VDD VSS replica_stack
XON2 rbl DWL_FAR VDD VSS replica_stack
XON3 rbl DWL_FAR VDD VSS replica_stack
XON4 rbl DWL_FAR VDD VSS replica_stack
XON5 rbl DWL_FAR VDD VSS replica_stack
* TMARGIN stacks join them when TMARGIN is high.
XTM1 rbl DWL_FAR TMARGIN VSS replica_stack
XTM2 rbl DWL_FAR TMARGIN VSS replica_stack
XTM3 rbl DWL_FAR TMARGIN VSS replica_stack
XTM4 rbl DWL_FAR TMARGIN VSS replica_stack
XTM5 rbl DWL_FAR TMARGIN VSS replica_stack
XTM6 rbl DWL_FAR TMARGIN VSS replica_stack
XTM7 rbl DWL_FAR TMARGIN VSS replica_stack
XTM8 rbl DWL_FAR TMARGIN VSS replica_stack
XTM9 rbl DWL_FAR TMARGIN VSS replica_stack
XTM10 rbl DWL_FAR TMARGIN VSS replica_stack
XTM11 rbl DWL_FAR TMARGIN VSS replica_stack
XTM12 rbl DWL_FAR TMARGIN VSS replica_stack
XTM13 rbl DWL_FAR TMARGIN VSS replica_stack
XTM14 rbl DWL_FAR TMARGIN VSS replica_stack
XTM15 rbl DWL_FAR TMARGIN VSS replica_stack
* OFF stacks give the replica bitline the junctions and leakage of a data bitline, in place of a capacitor,
* so its delay keeps its ratio to a data bitline's when the capacitor corner moves against the transistors.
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
* One dummy at each end of each stack column, so every stack sees the same neighbours.
XDUM1 rbl VSS VSS VSS replica_stack
XDUM2 rbl VSS VSS VSS replica_stack
XDUM3 rbl VSS VSS VSS replica_stack
XDUM4 rbl VSS VSS VSS replica_stack

* PRECHARGE
XPRE rbl PRE_B VDD VDD sg13_lv_pmos w=4u l=0.13u $ recharges the replica bitline within the data precharge time

* SENSING INVERTER AND SEN BUFFER
XSN so rbl VSS VSS sg13_lv_nmos w=0.15u l=0.8u $ copy of the data sensing inverter, same trip point and spread
XSP so rbl VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ copy of the data sensing inverter
XBN1 senb so VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small load on the sensing node
XBP1 senb so VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ small load on the sensing node
XBN2 SEN senb VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ drives the timing control, about 10 fF
XBP2 SEN senb VDD VDD sg13_lv_pmos w=2.4u l=0.13u $ fast rise, so slow PMOS corners do not delay SEN against the bitline
.ends replica_column

.subckt replica_stack RBL WL DATA VSS
XACC RBL WL x VSS sg13_lv_nmos w=0.6u l=0.13u $ the bit cell's read access device
XDRV x DATA VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ the bit cell's read driver
.ends replica_stack

.subckt replica_gate_load WL VDD VSS
XN VSS WL VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ a cell's read access gate
XP VDD WL VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ a cell's idle pull-up gate
.ends replica_gate_load
