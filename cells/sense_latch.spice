.subckt sense_latch RBL LE Q VDD VSS

* SENSING INVERTER
XSP SO RBL VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ strong pull-up lifts the trip point to 0.57 VDD at tt
XSN SO RBL VSS VSS sg13_lv_nmos w=0.15u l=0.8u $ long and narrow, weak pull-down with gate area for matching

* SENSE BUFFER
XPB SO_B SO VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives the latch node through the open gate
XNB SO_B SO VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ drives the latch node through the open gate

* ENABLE COMPLEMENT
XPE LE_B LE VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum width, LE_B may rise late while SO_B still holds the word
XNE LE_B LE VSS VSS sg13_lv_nmos w=0.45u l=0.13u $ turns the gate's PMOS on early, HOLD rises only through it

* LATCH
XNT HOLD LE SO_B VSS sg13_lv_nmos w=0.45u l=0.13u $ transmission gate, narrowed for the load on LE
XPT HOLD LE_B SO_B VDD sg13_lv_pmos w=0.9u l=0.13u $ transmission gate, passes the high level that trips HOLD_B
XPI HOLD_B HOLD VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ trip point below half VDD, both directions flip in the pulse
XNI HOLD_B HOLD VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ trip point below half VDD, both directions flip in the pulse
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
