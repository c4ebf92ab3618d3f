.subckt timing_control RWEN ATD WE SEN LE_FAR DWL_FAR POR RD_EN WR_EN DWL_EN PRE_B WEN LE RST ACK VDD VSS

* INPUT INVERSIONS
XATDB atdb ATD VDD VSS tc_inv
XWEB web WE VDD VSS tc_inv

* WORDLINE ENABLES
* The enables wait for the end of the transition pulse, so a skewed address settles first.
XGOB gob RWEN atdb VDD VSS tc_nand2
XDWLEN DWL_EN gob VDD VSS tc_inv
XRDB rd_enb RWEN atdb web VDD VSS tc_nand3
XRD RD_EN rd_enb VDD VSS tc_drive
XWRB wr_enb RWEN atdb WE VDD VSS tc_nand3
XWR WR_EN wr_enb VDD VSS tc_drive

* PRECHARGE AND WRITE DRIVERS
* Both are held until the far end of the dummy wordline has fallen, so no row is still open when they return.
XBUSYB busyb RWEN DWL_FAR VDD VSS tc_nor2
XBUSY busy busyb VDD VSS tc_inv
XPREB PRE_B busyb VDD VSS tc_drive
XWENB wenb WE busy VDD VSS tc_nand2
XWEN WEN wenb VDD VSS tc_drive

* SENSE DELAY
* sen_late follows SEN's rising edge after a copy of the sense latch's capture path and its falling
* edge at once, so every read or write gets exactly one pulse however long SEN stays high. The copy
* leaves out the latch's output stage, which trims the pulse to the far latch's capture time plus
* four sigma of its spread.
XSD sen_d SEN VDD VSS tc_capture
XSLB sen_lateb SEN sen_d VDD VSS tc_end_nand
XSL sen_late sen_lateb VDD VSS tc_inv

* LATCH ENABLE
* A pulse from SEN's rising edge, on reads only.
XRDOPB rd_opb RWEN web VDD VSS tc_nand2
XRDOP rd_op rd_opb VDD VSS tc_inv
XLEB leb SEN sen_lateb rd_op VDD VSS tc_le_nand
XLE LE leb VDD VSS tc_le_drive

* REGISTER RESET
* The reset waits until the pulse is over at both ends of the LE wire, so on a read the far latch
* has closed before the wordline falls, and on a write (LE low) it follows the end of the pulse.
* The reset is a level rather than an edge, so a register that powers up set with the replica
* bitline low is reset once SEN has been high for the pulse width. POR holds it during the ramp.
XLEFARB le_farb LE_FAR VDD VSS tc_inv
XRSTOPB rst_opb sen_late leb le_farb VDD VSS tc_nand3
XPORB por_b POR VDD VSS tc_inv
XRST RST rst_opb por_b VDD VSS tc_nand2

* RECOVERY DELAY
* SEN falls when the replica bitline passes its trip point on the way up, not when it is back at VDD.
* quiet rises through a long-channel PMOS stack that tracks the replica precharge, and falls at once.
XQUIET quiet RWEN DWL_FAR SEN VDD VSS tc_quiet
XIDLEB idleb quiet VDD VSS tc_inv
XIDLE idle idleb VDD VSS tc_inv

* ACK TOGGLE
* Positive-edge flip-flop on idle with its inverted output fed back. Its power-up level is arbitrary.
* idleb serves as the flip-flop's inverted clock.
XTG1 ack_d master idleb idle VDD VSS tc_tgate
XM1 masterb master VDD VSS tc_inv
XM2 master_fb masterb VDD VSS tc_weak
XTG2 master_fb master idle idleb VDD VSS tc_tgate
XTG3 masterb slave idle idleb VDD VSS tc_tgate
XS1 slaveb slave VDD VSS tc_inv
XS2 slave_fb slaveb VDD VSS tc_weak
XTG4 slave_fb slave idleb idle VDD VSS tc_tgate
XFB ack_d slaveb VDD VSS tc_inv
XACK ACK slave VDD VSS tc_drive
.ends timing_control

* GATES
.subckt tc_inv Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small logic, about 2 fF of load
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for a near-centred trip point
.ends tc_inv

.subckt tc_drive Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ 16 columns plus 15 fF of wire in about 0.1 ns at ss_cold
XP Y A VDD VDD sg13_lv_pmos w=2.4u l=0.13u $ rise matched to fall
.ends tc_drive


.subckt tc_weak Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.5u $ feedback keeper, loses to a transmission gate
XP Y A VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ feedback keeper
.ends tc_weak

.subckt tc_tgate A B EN ENB VDD VSS
XN A EN B VSS sg13_lv_nmos w=0.3u l=0.13u $ passes a low
XP A ENB B VDD sg13_lv_pmos w=0.6u l=0.13u $ passes a high
.ends tc_tgate

.subckt tc_nand2 Y A B VDD VSS
XNA Y A n1 VSS sg13_lv_nmos w=0.6u l=0.13u $ two in series, doubled
XNB n1 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ two in series, doubled
XPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ one PMOS of a pair
XPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ one PMOS of a pair
.ends tc_nand2

.subckt tc_nand3 Y A B C VDD VSS
XNA Y A n1 VSS sg13_lv_nmos w=0.9u l=0.13u $ three in series, tripled
XNB n1 B n2 VSS sg13_lv_nmos w=0.9u l=0.13u $ three in series, tripled
XNC n2 C VSS VSS sg13_lv_nmos w=0.9u l=0.13u $ three in series, tripled
XPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ one PMOS of three
XPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ one PMOS of three
XPC Y C VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ one PMOS of three
.ends tc_nand3

.subckt tc_nor2 Y A B VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ one NMOS of a pair
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ one NMOS of a pair
XPA Y A p1 VDD sg13_lv_pmos w=1.2u l=0.13u $ two in series, doubled
XPB p1 B VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ two in series, doubled
.ends tc_nor2


.subckt tc_quiet Y A B C VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ one NMOS of three, ends idle at once
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ one NMOS of three
XNC Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ one NMOS of three
XPA Y A p1 VDD sg13_lv_pmos w=0.3u l=0.5u $ three in series, long and narrow, sets the recovery delay with the gate area of the first cut
XPB p1 B p2 VDD sg13_lv_pmos w=0.3u l=0.5u $ three in series
XPC p2 C VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ three in series
.ends tc_quiet

.subckt tc_capture Y A VDD VSS
XPS so_b A VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ the latch's sense buffer
XNS so_b A VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ the latch's sense buffer
XNT hold VDD so_b VSS sg13_lv_nmos w=0.6u l=0.13u $ the latch's transmission gate, held open
XPT hold VSS so_b VDD sg13_lv_pmos w=0.6u l=0.13u $ the latch's transmission gate, held open
XPI Y hold VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ the latch's keeper inverter, doubled for the end NAND's gates
XNI Y hold VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ the latch's keeper inverter, doubled for the end NAND's gates

* DRAWN LATCH WIRE
* The sense latch is drawn and the timing control is not, so the copy carries the drawn latch's
* extracted wire on the same nodes, and the pulse grows with the drawn capture time.
Cso_b so_b VSS 1.60f
Chold hold VSS 1.46f
Chold_b Y VSS 2.12f
.ends tc_capture

.subckt tc_end_nand Y A B VDD VSS
XNA Y A n1 VSS sg13_lv_nmos w=1.8u l=0.13u $ two in series, drives the wide pulse-end PMOS
XNB n1 B VSS VSS sg13_lv_nmos w=1.8u l=0.13u $ two in series, drives the wide pulse-end PMOS
XPA Y A VDD VDD sg13_lv_pmos w=0.9u l=0.13u $ one PMOS of a pair
XPB Y B VDD VDD sg13_lv_pmos w=0.9u l=0.13u $ one PMOS of a pair
.ends tc_end_nand

.subckt tc_le_nand Y A B C VDD VSS
XNA Y A n1 VSS sg13_lv_nmos w=3.6u l=0.13u $ three in series, wide for the LE rise after SEN
XNB n1 B n2 VSS sg13_lv_nmos w=3.6u l=0.13u $ three in series, wide for the LE rise after SEN
XNC n2 C VSS VSS sg13_lv_nmos w=3.6u l=0.13u $ three in series, wide for the LE rise after SEN
XPA Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ ends the pulse, one of three
XPB Y B VDD VDD sg13_lv_pmos w=3.6u l=0.13u $ ends the pulse, wide for a sharp LE fall
XPC Y C VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ ends the pulse, one of three
.ends tc_le_nand

.subckt tc_le_drive Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=3.6u l=0.13u $ 16 latches and 26 fF of wire, out and back
XP Y A VDD VDD sg13_lv_pmos w=7.2u l=0.13u $ sets the delay from SEN to LE at the far latch
.ends tc_le_drive
