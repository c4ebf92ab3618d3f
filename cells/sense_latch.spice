.subckt sense_latch RBL LE Q VDD VSS

* SENSING INVERTER
XSP SO RBL VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ strong pull-up lifts the trip point to 0.57 VDD at tt
XSN SO RBL VSS VSS sg13_lv_nmos w=0.15u l=0.8u $ long and narrow, weak pull-down with gate area for matching

* SENSE BUFFER
XPB SO_B SO VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives the latch node through the open gate
XNB SO_B SO VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ drives the latch node through the open gate

* ENABLE COMPLEMENT
XPE LE_B LE VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, a late LE_B rise only passes the same word longer
XNE LE_B LE VSS VSS sg13_lv_nmos w=0.3u l=0.2u $ pulls LE_B down early, 0.2 um drives more than 0.13 um here

* LATCH
XNT HOLD LE SO_B VSS sg13_lv_nmos w=0.45u l=0.2u $ transmission gate, 0.2 um drives more than 0.13 um here
XPT HOLD LE_B SO_B VDD sg13_lv_pmos w=0.9u l=0.13u $ transmission gate, passes the high level that trips HOLD_B
XPI HOLD_B HOLD VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ trip point below half VDD, HOLD_B still rises in the pulse
XNI HOLD_B HOLD VSS VSS sg13_lv_nmos w=0.45u l=0.2u $ trip point below half VDD, so HOLD need not rise far
XPF1 FEED_P HOLD_B VDD VDD sg13_lv_pmos w=0.15u l=0.25u $ keeper only holds state, short gate for less load on HOLD_B
XPF2 HOLD LE FEED_P VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper is cut while transparent, no contention
XNF2 HOLD LE_B FEED_N VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper is cut while transparent, no contention
XNF1 FEED_N HOLD_B VSS VSS sg13_lv_nmos w=0.15u l=0.25u $ keeper only holds state, short gate for less load on HOLD_B

* OUTPUT STAGE
* Q follows HOLD_B through two stages, so the output load stays off the latch node.
XPQ Q_B HOLD_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ small load on the keeper node
XNQ Q_B HOLD_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ small load on the keeper node
XPO Q Q_B VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ a buf_1 input plus 5 fF
XNO Q Q_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ a buf_1 input plus 5 fF
.ends
