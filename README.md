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
                               LE_FAR, SEN <- replica_column <- DWL_EN -----+   (TMARGIN adds 15 replica stacks)
                                                                            +-> LE pulse -> sense_latch x16 <- RBL x16 -> Q[15:0]
                                                                                ACK toggles when the replica has recovered
```

## Operation

A read starts on a rising RE, or on an address change while RE is high and WE is low. A write
starts on a rising WE. The transition detector's pulse sets the enable register, and the
wordline and the dummy wordline rise when the pulse ends, so address bits that arrive within one
pulse width give one read of the final address. The replica column discharges its bitline through
five stacks. When its sensing inverter fires SEN, timing_control forms a short LE pulse (on a
read only), which opens the 16 output latches for the far latch's capture time plus four sigma.
The end of LE, taken back from beyond the far column, resets the register on a read, and the end
of the internal pulse does so on a write. The wordline falls, precharge and the write drivers
return once the dummy wordline's far end is low, and ACK toggles after the replica bitline has
recovered. A power-on cell holds the register reset and the replica precharge until the supply
passes 0.61 to 0.75 V (10 us ramp, every corner and mismatch sample, schematic), and a SEN level
resets a register that landed set while the replica bitline was still low.

The replica column is drawn in KLayout from the kit's PCells (doc/replica_column.rst) and
simulated from its capacitance extraction in every macro and column run. Its stacks are set so
that a nominal data bitline is about 330 mV below the sensing trip point at SEN at the slow
corners. Every other block is simulated from its schematic with estimated wire loads.

## Results

Run D is the last whole CI run (`bash .ci/run` in a fresh clone with an empty HOME, commit
c8d3414) of 2026-12-22: `signoff run` of signoff/hohvik.toml on the schematics with the replica
column extracted from its layout (capacitance only), then of signoff/replica.toml. It ended
SIGNOFF OPEN for hohvik, with every failure on the pending list, and SIGNOFF PASS for the replica.
Three macro runs and one power-up run stopped with "timestep too small" and gave no figure, and
those rows are in `signoff/pending`. Run C, the CI run before it on the same netlists, gave the
same figures. After run D the power-up testbench's wordline and enable loads were brought to the
1.7 fF per um of gate that the column assembly uses. A `signoff sim` of all 300 power-up runs
then gave the same 0.005 ns, with sample 11 instead of 16 stopping at ss_cold on the 10 us ramp.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical | 0 bits | 0 bits | tt, both patterns | met |
| function | 0 bits | 0 bits in the 7 runs that finished | ss_cold pattern 0 and sf_cold have no figure | pending |
| read_access (extracted replica) | 8 ns | 5.44 ns | ss_cold pattern 1 | pending (3 runs without a figure) |
| read_margin_low | 150 mV | 193.7 mV | sf_cold sample 28, all 150 runs | met |
| read_margin_high | 150 mV | 457.9 mV | fs_hot sample 17, all 150 runs | met |
| hold_snm | 150 mV | 297.2 mV | ff_hot sample 29 | met |
| write_margin | 100 mV | 184.31 mV | sf_cold sample 22, WBLB side | met |
| standby_leakage | 0.5 uA | 0.080 uA | tt | met |
| access_energy | 2.5 pJ | 1.634 pJ | tt, every word and ACK checked | met |
| standby_leakage_hot (stretch) | 15 uA | 7.68 uA | ff_hot | met |
| read_access_typical_0v9 (stretch) | 5 ns | 3.80 ns | tt, 0.9 V | met |
| latch (project row) | 0 reads | 0 | all 150 column runs | met |
| powerup (project row) | 30 ns | 0.005 ns in 299 runs | ss_cold 10 us sample 16 has no figure (sample 11 after the load fix below) | pending |
| replica sen_delay (replica configuration, extracted) | 2.5 ns | 1.558 ns | ss_cold, DRC, LVS and the layout fault passed | met |
| model_agreement, bist rows | | no bench yet | | pending |

Per corner (run D; access and ACK from the macro testbench, margins worst of 30 samples of the
column testbench, both with the extracted replica):

| Corner | Read access | Start to ACK | Low margin | High margin |
|---|---|---|---|---|
| tt | 1.95 ns | 4.26 ns | 486.8 mV | 568.2 mV |
| ss_cold | 5.44 ns (pattern 1) | 11.96 ns | 260.6 mV | 507.2 mV |
| ff_hot | 1.58 ns | 3.38 ns | 503.8 mV | 496.9 mV |
| sf_cold | no figure | no figure | 193.7 mV | 463.9 mV |
| fs_hot | 3.85 ns | 8.28 ns | 335.1 mV | 457.9 mV |

Run D took 47.3 minutes of wall time and 329.8 CPU-minutes on 8 cores, against a budget of 200
CPU-minutes (doc/cpu_time.rst has each testbench). The first cut's figures (runs A and B) are in
doc/design_notes.rst where they mattered.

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
| TMARGIN | in | Static test pin. High adds 15 replica stacks, so SEN comes early and thin read margins fail on the tester. Margins are specified with TMARGIN low |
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
  releases up to 4.4 ns after a 40 ns ramp (power-up testbench, ss_cold, schematic).

| Supply | Cycle time (start to start) | Worst start to ACK in run D |
|---|---|---|
| 0.9 V | 18 ns | 11.96 ns (ss_cold), 8.31 ns (tt) |
| 1.2 V | 8 ns | 4.26 ns (tt) |
| 1.32 V | 6 ns | 3.38 ns (ff_hot) |

The cycle was set as 1 ns of setup and hold around WE plus 1.25 times the worst start to ACK at
that supply, measured with `signoff sim` of the macro testbench before the LE pulse was added
(13.06, 4.87 and 3.98 ns), so run D's ACK comes with more room. A read absorbs up to 0.65 ns of
address skew, the transition pulse width at ff_hot
(benches/address_pulse.sp, schematic, nominal devices).

## Use

```
make           # draw the replica column, then run the macro testbench at tt
make test      # everything from source, the unit tests, the pending list, signoff run on each configuration
make layout    # build/gds/replica_column.gds from layout/replica_column.py
make picture   # doc/replica_column.png from that GDS
make sweeps    # outside CI: crossings, 300-sample column runs, address skew, TMARGIN screen, doc/sweeps.rst
```

`.ci/run` installs what the tests import and calls `make test`.

The tools it needs:

- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (models and OSDI devices).
- `signoff`, the project's sign-off command, which runs every testbench at the corners of the
  locked limits file, runs DRC, LVS and extraction of the drawn replica, and judges each figure.
  Only its last line `SIGNOFF PASS` is a sign-off.
- KLayout's Python module with the kit's PCells (`$PYTHON_EXE`, else `python3`).
- Python 3 with NumPy, and pytest for the unit tests.
- GNU make.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One leaf block a file: bitcell, row_decoder, wordline_driver, precharge, sense_latch, write_driver, transition_detector, enable_register, timing_control, power_on, replica_column |
| layout/ | The KLayout script that draws the replica column, and the script of its picture |
| macro/ | Hand-written assemblies with the estimated wire loads: the data column, the macro (`hohvik`) and the column slice of the column testbench |
| benches/ | Hand-written ngspice testbenches |
| hohvik/ | Python: the measurement scripts that signoff runs after a deck (SNM, write trip, macro check) and the sweeps runner |
| sweeps/ | The crossing corners and the read-stack patches (deliberate test bugs) of `make sweeps` |
| tests/ | Unit tests of the measurement scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | The configurations (hohvik, replica), the copy of the locked limits, and the pending list |
| doc/ | Design review, design notes, blocks as built, replica layout, CPU time of each testbench |
