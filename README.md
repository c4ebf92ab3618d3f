# Hohvik

Hohvik is a 256-bit asynchronous SRAM macro (16 words of 16 bits) in IHP SG13G2 for an
automotive body controller, where it holds calibration data and fault logs. Each bit is a 10T
cell with a decoupled single-ended read port. An operation starts on an input edge, is timed by
a replica bitline and ends by itself, so the macro has no clock. Every circuit is a hand-written
SPICE subcircuit on the kit's sg13_lv devices, from 0.9 V to 1.32 V and -40 C to 125 C.

```
A[3:0], RE, WE -> transition_detector -> enable_register -> timing_control -+-> RD_EN, WR_EN -> wordline_driver x16 -> RWL, WWL -> 16 x 16 bitcell array
A[3:0] --------> row_decoder -> DEC[15:0] ----------------------------------|
                 power_on -> POR -> ^ RST                                   +-> PRE_B -> precharge x16, replica precharge
                                    |                                       +-> WEN -> write_driver x16 <- D[15:0]
                               LE_FAR, SEN <- replica_column <- DWL_EN -----+   (TMARGIN adds 3 replica stacks)
                                                                            +-> LE pulse -> sense_latch x16 <- RBL x16 -> Q[15:0]
                                                                                ACK toggles when the replica has recovered
```

## Operation

A read starts on a rising RE, or on an address change while RE is high and WE is low. A write
starts on a rising WE. The transition detector's pulse sets the enable register, and the
wordline and the dummy wordline rise when the pulse ends, so address bits that arrive within one
pulse width give one read of the final address. The replica column discharges its bitline through
three stacks on a stack wordline of its own. When its sensing inverter fires SEN, timing_control forms a short LE pulse (on a
read only), which opens the 16 output latches for at least the far latch's capture time plus four sigma
(the pulse is wider than that at ss_cold, pending: le_pulse_capture).
The end of LE, taken back from beyond the far column, resets the register on a read, and the end
of the internal pulse does so on a write. The wordline falls, precharge and the write drivers
return once the dummy wordline's far end is low, and ACK toggles after the replica bitline has
recovered. A power-on cell holds the register reset and the replica precharge until the supply
passes 0.61 to 0.75 V (power-up testbench rerun at commit c2eee20, 10 us ramp, every corner
and mismatch sample, schematic), and a SEN level
resets a register that landed set while the replica bitline was still low.

The replica column, the bit cell, the precharge, the sense latch and the write driver are drawn
in KLayout from the kit's PCells and plain shapes (doc/replica_column.rst,
doc/column_layout.rst) and simulated from their capacitance extraction in every testbench that
uses them. The other blocks (row decoder, wordline drivers, transition detector, enable
register, timing control, power-on cell) are simulated from their schematics, and the wires
that no script draws yet carry estimated loads in the assemblies. The replica's stacks and
bitline load are set so that a nominal data bitline is well below the sensing trip point at SEN
(mean 329.2 mV at ss_cold and 298.8 mV at sf_cold over 30 samples, column testbench in CI run
M, drawn blocks), but at ff_hot, fs_hot and sf_cold the low margin's spread leaves less than
four sigma above 150 mV (pending: hohvik:spec:read_margin_low_sigma).

## Results

CI run M is the last whole CI run (`bash .ci/run` in a fresh clone with an empty HOME, commit
dd3b1f1, 2026-12-24). `signoff run` of signoff/hohvik.toml simulated the bit cell, the
precharge, the sense latch, the write driver and the replica column from the capacitance
extraction of their layouts, and every other block from its schematic. It ended SIGNOFF OPEN,
not PASS. Every locked row is met. Two items are open: the project row read_margin_low_sigma,
missed at ff_hot, fs_hot and sf_cold (pending: hohvik:spec:read_margin_low_sigma), and the
planted bit-cell fault, whose schematic patch no longer reaches the write testbench now that the
cell is drawn (pending: hohvik:faults:bitcell_pullup_width). signoff/replica.toml, bitcell.toml,
precharge.toml and write_driver.toml ended SIGNOFF PASS, and sense_latch.toml SIGNOFF OPEN on
its capture row. Every figure below is from run M. The column testbench of run M carries all 16
wordline drivers' enable loads and the absent cells of the measured row whole, as the macro
loads them. Its margins are lower than those of earlier runs, which had two drivers on RD_EN,
and its trip fixture lowers the low margin by a further 19 to 29 mV against the same column
without it (doc/design_notes.rst). "Drawn" in the Source column means the bit cell, precharge,
sense latch and write driver extracted with the replica, the other blocks as schematics.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| function_typical | 0 bits | 0 bits | tt, both patterns | drawn | met |
| function | 0 bits | 0 bits | all five corners, both patterns | drawn | met |
| read_access | 8 ns | 5.013 ns | ss_cold pattern=1 | drawn | met |
| read_margin_low | 150 mV | 156.6 mV | ff_hot sample 28, all 150 runs | drawn | met, 2.6 sigma above the limit at ff_hot (read_margin_low_sigma) |
| read_margin_high | 150 mV | 444.5 mV | fs_hot sample 20, all 150 runs | drawn | met |
| hold_snm | 150 mV | 297.2 mV | ff_hot vdd=0.9 sample 29 | schematic storage halves (a DC figure, which a capacitance extraction does not move) | met |
| write_margin | 100 mV | 211.6 mV | sf_cold vdd=0.9 sample 24 | extracted bit cell | met |
| standby_leakage | 0.5 uA | 0.089 uA | tt | drawn | met |
| access_energy | 2.5 pJ | 2.087 pJ | tt, every word and ACK checked | drawn | met |
| standby_leakage_hot | 15 uA (stretch) | 9.88 uA | ff_hot | drawn | met (stretch, gates nothing) |
| read_access_typical_0v9 | 5 ns (stretch) | 3.297 ns | tt, 0.9 V | drawn | met (stretch, gates nothing) |
| model_agreement | 15 % | 5.03 % | ss_cold (tt 0.58 %) | model against the column testbench, drawn | met |
| model_access (project row) | 8 ns | 4.86 ns | ss_cold | model, from block testbenches on the drawn blocks | met |
| bist_bench | 0 failures | 0 | 12 cases | model and sequencer RTL, Icarus | met |
| bist_reset | 0 bits | 0 | both reset cases | sequencer RTL, Icarus | met |
| bist_setup_slack | 0 ns | 14.448 ns | slow and fast, 5% derate | routed sequencer, OpenSTA | met |
| bist_hold_slack | 0 ns | 0.147 ns | slow and fast, 5% derate | routed sequencer, OpenSTA | met |
| bist_route | 0 | 0 | detailed routing | OpenROAD flow | met |
| latch (project row) | 0 reads | 0 reads | all 150 column runs | drawn | met |
| read_margin_low_sigma (project row) | 0.25 | 0.390 | ff_hot (fs_hot 0.312, sf_cold 0.289, tt 0.218, ss_cold 0.198) | drawn | missed, pending |
| latch_slack_sigma (project row) | 0.25 | 0.122 | ss_cold | drawn | met |
| powerup (project row) | 30 ns | 8.33 ns | ss_cold, 40 ns ramp, sample 16, all 300 runs | replica extracted, control path schematic | met |
| sen_delay (replica configuration) | 2.5 ns | 1.849 ns | ss_cold; DRC, LVS and the layout fault | extracted replica | met |
| read_current (bitcell configuration) | 25 uA min | 27.81 uA | ss_cold; DRC and LVS of the cell and its 2 by 2 tile, the layout fault | extracted cell | met |
| restore (precharge configuration) | 0.4 ns | 0.393 ns | ss_cold, with the sense latch's input on the bitline; DRC and LVS | extracted precharge | met |
| write_drive (write_driver configuration) | 1.0 ns | 0.761 ns | ss_cold; DRC and LVS | extracted write driver | met |
| capture (sense_latch configuration) | 375 ps | 403.4 ps | ss_cold; DRC and LVS pass | extracted latch | missed, pending |

Per corner (CI run M; access and ACK from the macro testbench, margins over the 30 samples of
the column testbench, both on the drawn blocks). The read_margin_low_sigma row asks for the low
margin's mean to stand four sigma of its spread above 150 mV. Run M shows 4.6 sigma at tt, 5.1
at ss_cold, 3.5 at sf_cold, 3.2 at fs_hot and 2.6 at ff_hot. At ff, 0.9 V and 125 C, which no
row runs, one sample of 30 reads 132.6 mV (`signoff sim` of the column bench at commit a3d4dfe;
pending: read_margin_low_ff_0v9).

| Corner | Read access | Start to ACK | Low margin mean | Low margin sigma | Low margin worst | (Mean - 150 mV)/sigma | High margin worst |
|---|---|---|---|---|---|---|---|
| tt | 1.616 ns | 3.936 ns | 298.0 mV | 32.3 mV | 216.0 mV | 4.6 | 546.9 mV |
| ss_cold | 5.013 ns | 11.466 ns | 329.2 mV | 35.4 mV | 247.6 mV | 5.1 | 503.3 mV |
| ff_hot | 1.266 ns | 3.116 ns | 228.9 mV | 30.8 mV | 156.6 mV | 2.6 | 476.5 mV |
| sf_cold | 3.548 ns | 8.302 ns | 298.8 mV | 43.1 mV | 203.2 mV | 3.5 | 449.1 mV |
| fs_hot | 3.137 ns | 7.644 ns | 245.2 mV | 29.7 mV | 170.9 mV | 3.2 | 444.5 mV |

Against CI run I, on the schematic column, the drawn blocks made read access 6 to 10% longer
(4.540 to 5.013 ns at ss_cold) and access energy 13% higher (1.843 to 2.087 pJ), because every
drawn bitline and wordline is heavier than its estimate (doc/column_layout.rst). The replica's
bitline load was raised from three to five devices for the heavier read bitline, and the LE
pulse's copy of the capture path carries the drawn latch's wire.

The TMARGIN screen was last run on the schematic column (screen of `make sweeps` at commit
9f626f1, nominal devices, schematic with the extracted replica; doc/sweeps.rst and
doc/design_notes.rst). There TMARGIN high failed every cell whose margin with TMARGIN low was
under 150 mV and passed a nominal array at ss_cold and tt: a cell at 75% of its read stack's
width failed at ss_cold and one at 65% at tt, and a nominal cell passed with 32.9 and 59.3 mV.
On the drawn column with TMARGIN high, a nominal cell's discharging bitline is still 180.5 mV
above the trip point at the SEN edge at tt and 102.2 mV at ss_cold (model bench, CI run M). The
word is read right only because the latch stays open until LE falls, and the screen has not been
rerun (pending: tmargin_nominal_margin, sweeps_on_drawn_blocks).

CI run M took 115.6 minutes of wall time and 805.0 CPU-minutes (user and system) on 8 cores,
against a budget of 200 CPU-minutes, so the budget is missed. Its machine ran the testbenches
that did not change 1.8 to 2.6 times slower than run K's (362.1 CPU-minutes). The column
testbench with all 16 drivers' enable loads and whole cells in row 0 costs 17% more a run than
the two-driver one on the same machine (89 against 76 s at tt, nominal, `signoff sim` of the
column bench at commits a3d4dfe and 731b12e side by side). doc/cpu_time.rst has
each testbench, and doc/design_notes.rst the attempts at the budget. doc/sweeps.rst and
doc/sweeps_column_ss_cold.rst have the sweeps of `make sweeps`, and doc/datasheet.rst every
figure with its testbench, corner and source.

Only `SIGNOFF PASS` from `signoff run` is a sign-off. Rows that are not met yet, and the parts
of the specification that are not built yet, are listed in `signoff/pending` with their reasons.

## Ports

| Port | Direction | Function |
|---|---|---|
| A[3:0] | in | Word address |
| D[15:0] | in | Write data, set up before WE rises and held while WE is high |
| Q[15:0] | out | Latched read word, held until the next read completes |
| RE | in | Read enable. A rising edge, or an address change while RE is high and WE is low, starts a read |
| WE | in | Write enable. A rising edge starts a write. WE high blocks reads |
| TMARGIN | in | Static test pin. High adds 3 replica stacks, so SEN comes early and thin read margins fail on the tester. Margins are specified with TMARGIN low |
| ACK | out | Toggles once at the end of every read and write. Its level after power-up is arbitrary |
| VDD, VSS | supply | 0.9 V to 1.32 V |

The port rules that the testbenches keep:

- A and D are stable while WE is high, and WE stays high until ACK toggles.
- RE is low before A changes for a write and until WE falls. Otherwise the address change starts
  a read that the write then cuts short.
- A new operation starts only after ACK has toggled for the previous one.
- A tester that waits for ACK samples its level before the first operation. ACK can toggle while
  the supply ramps.
- The first operation starts at least 35 ns after the supply is up. The power-on signal
  releases up to 8.3 ns after the supply reaches 90% of a 40 ns ramp (powerup row of CI run M,
  ss_cold, 30 samples, control path schematic with the extracted replica).

| Supply | Cycle time (start to start) | Worst start to ACK in CI run M (macro testbench, drawn blocks) |
|---|---|---|
| 0.9 V | 18 ns | 11.47 ns (ss_cold), 7.91 ns (tt) |
| 1.2 V | 8 ns | 3.94 ns (tt) |
| 1.32 V | 6 ns | 3.12 ns (ff_hot) |

The cycle was set as 1 ns of setup and hold around WE plus 1.25 times the worst start to ACK at
that supply, measured with `signoff sim` of the macro testbench before the LE pulse was added
(13.06, 4.87 and 3.98 ns), so the ACK of run M comes with more room. A read absorbs up to
0.28 ns of address skew, the transition pulse width at ff_hot (`signoff sim` of
benches/address_pulse.sp on the circuits of run H, schematic, nominal devices; no row runs it in
CI, and it was not rerun with the drawn blocks, which do not load the transition detector or the
decoder). The address-skew read of `make sweeps` applies 0.25 ns at ff_hot and read the final word
with no bit error, in 1.314 ns (commit 9f626f1, schematic, nominal devices).

## Use

```
make           # draw the blocks, then run the macro testbench at tt
make test      # everything from source, the unit tests, the pending list, signoff run on each configuration
make layout    # build/gds/ from layout/: replica column, bit cell and tile, precharge, sense latch, write driver, placed data column
make picture   # the layout pictures in doc/ from those GDS files
make sweeps    # outside CI: crossings, 300-sample column runs, address skew, TMARGIN screen, doc/sweeps.rst
make bist      # March C- bench and reset test of the BIST sequencer on the model, in Icarus
make flow      # the sequencer through the stock OpenROAD flow, slacks at the slow and fast corners
make plots     # outside CI: the datasheet's curves from the run folders of the last signoff run
```

`.ci/run` installs what the tests import and calls `make test`.

The tools it needs:

- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (models and OSDI devices).
- `signoff`, the project's sign-off command, which runs every testbench at the corners of the
  locked limits file, runs DRC, LVS and extraction of the drawn blocks, and judges each figure.
  Only its last line `SIGNOFF PASS` is a sign-off.
- KLayout's Python module with the kit's PCells (`$PYTHON_EXE`, else `python3`).
- Python 3 with NumPy, and pytest for the unit tests.
- Icarus Verilog 13 for the model and the BIST bench (`iverilog -g2012`, `vvp`).
- OpenROAD-flow-scripts with the ihp-sg13g2 platform (`$FLOW_HOME`, by default /opt/orfs/flow),
  with Yosys (read_slang built in) and OpenROAD, for the sequencer's flow.
- matplotlib for `make plots` only, which CI does not run.
- GNU make.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One leaf block a file: bitcell, row_decoder, wordline_driver, precharge, sense_latch, write_driver, transition_detector, enable_register, timing_control, power_on, replica_column |
| rtl/ | The March C- BIST sequencer (doc/bist.rst) |
| model/ | The real-number SystemVerilog model of the macro and its Icarus testbench (doc/model.rst) |
| flow/ | The OpenROAD flow script of the sequencer, its configuration and constraints (doc/bist_flow.rst) |
| layout/ | The KLayout scripts that draw the replica column, the bit cell, the precharge, the sense latch and the write driver, their shared primitives and the column's pitch and tracks (drawing.py), the placement of a data column (column.py) and the picture script |
| macro/ | Hand-written assemblies with the estimated loads of the wires that no script draws yet: the data column, the macro (`hohvik`) and the column slice of the column testbench |
| benches/ | Hand-written ngspice testbenches |
| hohvik/ | Python: the measurement scripts that signoff runs after a deck (SNM, write trip, macro check), the model and BIST benches, the sweeps runner and the plot script |
| sweeps/ | The crossing corners and the read-stack patches (deliberate test bugs) of `make sweeps` |
| tests/ | Unit tests of the measurement scripts, their inputs in tests/cases/, the BIST testbenches in tests/bist/, planted faults in tests/faults/ |
| signoff/ | The configurations (hohvik for the specification; replica, bitcell, precharge, sense_latch and write_driver for the drawn blocks), the copy of the locked limits, and the pending list |
| doc/ | Datasheet, design review, design notes, blocks as built, replica and data column layout, model, BIST and flow notes, CPU time of each testbench, the sweeps, the datasheet's plots (drawn by `python3 -m hohvik.plots`) and the layout pictures |
