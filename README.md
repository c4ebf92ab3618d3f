# Hohvik

Hohvik is a 256-bit asynchronous SRAM macro (16 words of 16 bits) in IHP SG13G2 for an
automotive body controller, where it holds calibration data and fault logs. Each bit is a 10T
cell with a decoupled single-ended read port. An operation starts on an input edge, is timed by
a replica bitline and ends by itself, so the macro has no clock. Every circuit is a hand-written
SPICE subcircuit on the kit's sg13_lv devices, from 0.9 V to 1.32 V and -40 C to 125 C.

```
A[3:0], RE, WE -> transition_detector -> enable_register -> timing_control -+-> RD_EN, WR_EN -> wordline_driver x16 -> RWL, WWL -> 16 x 16 bitcell array
A[3:0] --------> row_decoder -> DEC[15:0] ----------------------------------|
                                    ^ RST                                   +-> PRE_B -> precharge x16, replica precharge
                                    |                                       +-> WEN -> write_driver x16 <- D[15:0]
                               LE_FAR, SEN <- replica_column <- DWL_EN -----+   (TMARGIN adds two replica stacks)
                                                                            +-> LE -> sense_latch x16 <- RBL x16 -> Q[15:0]
                                                                                ACK toggles when the replica has recovered
```

## Results

All figures are from the schematic (no block is drawn yet), worst over the corners and samples
that ran. Run A is the `signoff run signoff/hohvik.toml` of `make test` on 2026-12-21, with the
spice options `method=gear cshunt=1e-16`. Run B is `signoff sim` of the snm, write, column and
macro (tt) testbenches on the same day after `abstol=1e-10 vntol=1e-5` were added to those
options. These removed the four time-step failures of run A, but three other column runs then
stopped in the supply ramp (see doc/design_notes.rst). The macro at tt in run B gave 0 bits,
2.31 ns and 0.062 uA, the energy run 1.63 pJ.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| function_typical | 0 bits | 0 bits | tt, both patterns | A | met |
| function | 0 bits | 0 bits at tt, ff_hot, sf_cold, fs_hot | ss_cold has no figure (60-minute limit) | A | pending |
| read_access | 8 ns | 4.48 ns | sf_cold | A | pending (ss_cold, replica not extracted) |
| read_margin_low | 150 mV | 363.2 mV | ss_cold, 147 of 150 runs | B | pending (3 runs stop in the ramp) |
| read_margin_high | 150 mV | 480.9 mV | fs_hot, 147 of 150 runs | B | pending (3 runs stop in the ramp) |
| hold_snm | 150 mV | 297.2 mV | ff_hot, 50 samples | B | met |
| write_margin | 100 mV | 208.7 mV | sf_cold, 50 samples | B | met |
| standby_leakage | 0.5 uA | 0.062 uA | tt, 1.2 V, 27 C | A | met |
| access_energy | 2.5 pJ | 1.63 pJ | tt, 1.2 V, 27 C | A | met |
| standby_leakage_hot (stretch) | 15 uA | 7.55 uA | ff_hot | A | met |
| read_access_typical_0v9 (stretch) | 5 ns | 4.39 ns | tt, 0.9 V | A | met |
| model_agreement, bist rows | | no bench yet | | | pending |

CPU time of one run in run A (one ngspice thread each, eight at a time): macro 21 to 24 minutes at
tt, ff_hot, fs_hot and sf_cold, over 60 minutes at ss_cold (stopped), energy 10 minutes, column
59 s on average (148 CPU-minutes for 150 runs), snm 0.7 s and write 0.9 s.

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
| TMARGIN | in | Static test pin. High adds two replica stacks, so SEN comes early and thin read margins fail on the tester. Margins are specified with TMARGIN low |
| ACK | out | Toggles once at the end of every read and write. Its level after power-up is arbitrary |
| VDD, VSS | supply | 0.9 V to 1.32 V |

The port rules that the testbenches keep:

- A and D are stable while WE is high, and WE stays high until ACK toggles.
- RE is low before A changes for a write and until WE falls. Otherwise the address change starts
  a read that the write then cuts short.
- A new operation starts only after ACK has toggled for the previous one.
- A tester that waits for ACK samples its level before the first operation.

## Use

```
make         # generate the assembly netlists and decks, then run the macro testbench at tt
make test    # everything from source, the unit tests, signoff run on each configuration, the pending list
```

`.ci/run` installs what the tests import and calls `make test`.

The tools it needs:

- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (models and OSDI devices).
- `signoff`, the project's sign-off command, which runs every testbench at the corners of the
  locked limits file and judges each figure. Only its last line `SIGNOFF PASS` is a sign-off.
- Python 3 with NumPy, and pytest for the unit tests.
- GNU make.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One leaf block a file: bitcell, row_decoder, wordline_driver, precharge, sense_latch, write_driver, transition_detector, enable_register, timing_control, replica_column |
| macro/ | The data column, the macro (`hohvik`) and the column slice of the column testbench, written by `hohvik/assembly.py` with the estimated wire loads |
| benches/ | ngspice testbenches. macro.sp, energy.sp and column.sp are written by `hohvik/benches.py`, snm.sp and write.sp by hand |
| hohvik/ | Python: netlist and deck generators, and the measurement scripts that signoff runs after a deck (SNM, write trip, macro check) |
| tests/ | Unit tests of the measurement scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | The configuration, the copy of the locked limits, and the pending list |
| doc/ | Design review table and design notes |
