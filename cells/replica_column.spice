.subckt replica_column DWL_EN PRE_B TMARGIN SEN DWL_FAR VDD VSS

* DUMMY WORDLINE DRIVER
XDRVN1 dwl_enb DWL_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ first stage, small input load on DWL_EN
XDRVP1 dwl_enb DWL_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ first stage
XDRVN2 DWL_FAR dwl_enb VSS VSS sg13_lv_nmos w=2.0u l=0.13u $ as the data wordline driver output, so both rows rise alike
XDRVP2 DWL_FAR dwl_enb VDD VDD sg13_lv_pmos w=3.2u l=0.13u $ as the data wordline driver output, so both rows rise alike

* DUMMY ROW
* One row of read-port gate load at bit-cell pitch. The wire is the drawn one, so it has no element here.
* DWL_FAR holds precharge and the write drivers, so this row stays as long and as loaded as a data row.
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

* STACK WORDLINE DRIVER
* The stacks' gates have a driver of their own beside them, so they rise early and sharply and
* the replica delay is mostly the bitline's own discharge. It does not load DWL_FAR.
XTAPN1 tap_b DWL_EN VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ drives the wire to the far stage on its falling edge
XTAPP1 tap_b DWL_EN VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ first stage, at the DWL_EN pin
XTAPN2 stack_wl tap_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ falls after the read, off the timed edge
XTAPP2 stack_wl tap_b VDD VDD sg13_lv_pmos w=3.2u l=0.13u $ one of two, 6 access gates and 30 fF of bus
XTAPN3 stack_wl tap_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ second of two
XTAPP3 stack_wl tap_b VDD VDD sg13_lv_pmos w=3.2u l=0.13u $ second of two

* REPLICA STACKS
* Each count is the number of lines of its group. The layout script draws the same counts.
* ON stacks discharge together, so their mismatch averages.
XON1 rbl stack_wl VDD VSS replica_stack
XON2 rbl stack_wl VDD VSS replica_stack
XON3 rbl stack_wl VDD VSS replica_stack
* TMARGIN stacks join them when TMARGIN is high.
XTM1 rbl stack_wl TMARGIN VSS replica_stack
XTM2 rbl stack_wl TMARGIN VSS replica_stack
XTM3 rbl stack_wl TMARGIN VSS replica_stack
* OFF stacks give the replica bitline the junctions and leakage of a data bitline.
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
XOFF11 rbl VSS VDD VSS replica_stack
XOFF12 rbl VSS VDD VSS replica_stack
XOFF13 rbl VSS VDD VSS replica_stack
XOFF14 rbl VSS VDD VSS replica_stack
XOFF15 rbl VSS VDD VSS replica_stack
XOFF16 rbl VSS VDD VSS replica_stack
XOFF17 rbl VSS VDD VSS replica_stack
XOFF18 rbl VSS VDD VSS replica_stack
XOFF19 rbl VSS VDD VSS replica_stack
XOFF20 rbl VSS VDD VSS replica_stack
XOFF21 rbl VSS VDD VSS replica_stack
XOFF22 rbl VSS VDD VSS replica_stack
XOFF23 rbl VSS VDD VSS replica_stack
XOFF24 rbl VSS VDD VSS replica_stack
* One dummy at each end of each stack column, so every stack sees the same neighbours.
XDUM1 rbl VSS VSS VSS replica_stack
XDUM2 rbl VSS VSS VSS replica_stack
XDUM3 rbl VSS VSS VSS replica_stack
XDUM4 rbl VSS VSS VSS replica_stack

* BITLINE LOAD
* Drain junctions of wide off devices, like the off cells of a data bitline and unlike a capacitor,
* so the replica keeps its ratio to a data bitline when the capacitor corner moves.
XCAP1 rbl VSS VSS VSS sg13_lv_nmos w=20u l=0.13u $ one finger, drain on the bitline
XCAP2 rbl VSS VSS VSS sg13_lv_nmos w=20u l=0.13u $ one finger, drain on the bitline
XCAP3 rbl VSS VSS VSS sg13_lv_nmos w=20u l=0.13u $ one finger, drain on the bitline
XCAP4 rbl VSS VSS VSS sg13_lv_nmos w=20u l=0.13u $ one finger, drain on the bitline
XCAP5 rbl VSS VSS VSS sg13_lv_nmos w=20u l=0.13u $ one finger, drain on the bitline

* PRECHARGE
XPRE rbl PRE_B VDD VDD sg13_lv_pmos w=4u l=0.13u $ recharges the replica bitline within the data precharge time

* SENSING INVERTER AND SEN BUFFER
XSN so rbl VSS VSS sg13_lv_nmos w=0.3u l=0.8u $ data sensing inverter at twice its width, same trip point, less spread
XSP so rbl VDD VDD sg13_lv_pmos w=2.4u l=0.13u $ data sensing inverter at twice its width
XBN1 senb so VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ low trip point, falls early in the rise of so
XBP1 senb so VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ low trip point, small load on so
XBN2 SEN senb VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ SEN falls in the recovery, off the timed edge
XBP2 SEN senb VDD VDD sg13_lv_pmos w=7.2u l=0.13u $ timing control gates (about 19 fF) and 13 fF of wire
.ends replica_column

.subckt replica_stack RBL WL DATA VSS
XACC RBL WL x VSS sg13_lv_nmos w=0.6u l=0.13u $ the bit cell's read access device
XDRV x DATA VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ the bit cell's read driver
.ends replica_stack

.subckt replica_gate_load WL VDD VSS
XN VSS WL VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ a cell's read access gate
XP VDD WL VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ a cell's idle pull-up gate
.ends replica_gate_load
