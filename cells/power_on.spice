.subckt power_on POR VDD VSS

* LEVEL COMPARATOR
* The hv NMOS has the full supply as gate drive and the lv NMOS half of it. Their thresholds differ
* by about 0.38 V at every corner, so the hv side wins once the supply is near twice that, and the
* lv side wins by a wide margin at any lower supply, which holds POR asserted.
XNH sense VDD VSS VSS sg13_hv_nmos w=0.6u l=2.4u $ hv for its threshold, 3.3 times the lv side's W/L centres the release near 0.7 V
XPO sense ref VDD VDD sg13_lv_pmos w=2u l=1u $ mirror output, same as the input, pulls sense up while the divider is supplied
XPM ref ref VDD VDD sg13_lv_pmos w=2u l=1u $ mirror input, 2 um2 for matching
XNL ref tap VSS VSS sg13_lv_nmos w=0.3u l=4u $ lv side, same as the lower diode so it mirrors the divider current
XLK VDD sense sense VSS sg13_lv_nmos w=0.15u l=0.6u $ zero gate drive, leaks past the hv NMOS below about 0.3 V, small to add little capacitance
XCS VDD sense VDD VDD sg13_lv_pmos w=1u l=1u $ gate capacitance to the supply, holds sense up while the cold corners ramp through 0.5 V

* HALF-SUPPLY DIVIDER
* Supplied from its own inverter only while POR is asserted, so it draws nothing once the supply
* is up. After the release tap is grounded and the mirror is switched off, so sense is held low by
* the hv NMOS alone. A supply that falls slowly to 0.25 to 0.35 V asserts POR again through the
* leaker at tt and the hot corners.
XDT top top tap VSS sg13_lv_nmos w=0.3u l=4u $ upper diode, same as the lower one
XDB tap tap VSS VSS sg13_lv_nmos w=0.3u l=4u $ lower diode, long to keep the ramp current low, 1.2 um2 for matching
XNOFF tap senseb VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ grounds tap after the release
XPOFF ref POR VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ turns the mirror off after the release instead of leaving ref to drift up

* OUTPUT
XP1 senseb sense VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ narrow, low trip point keeps POR high at low supply
XN1 senseb sense VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ wide, low trip point keeps POR high at low supply
XP3 top senseb VDD VDD sg13_lv_pmos w=1u l=0.13u $ supplies the divider with little drop
XN3 top senseb VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ turns the divider off
XP2 POR senseb VDD VDD sg13_lv_pmos w=1u l=0.13u $ follows the supply from the start of a 40 ns ramp
XN2 POR senseb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives one gate in the timing control
.ends power_on
