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
                               LE_FAR, SEN <- replica_column <- DWL_EN -----+   (TMARGIN adds four replica stacks)
                                                                            +-> LE pulse -> sense_latch x16 <- RBL x16 -> Q[15:0]
                                                                                ACK toggles when the replica has recovered
```

## Operation

A read starts on a rising RE, or on an address change while RE is high and WE is low. A write
starts on a rising WE. The transition detector's pulse sets the enable register, and the
wordline and the dummy wordline rise when the pulse ends, so address bits that arrive within one
pulse width give one read of the final address. The replica column discharges its bitline through
four stacks. When its sensing inverter fires SEN, timing_control forms a short LE pulse (on a
read only), which opens the 16 output latches for the far latch's capture time plus four sigma.
The end of LE, taken back from beyond the far column, resets the register on a read, and the end
of the internal pulse does so on a write. The wordline falls, precharge and the write drivers
return once the dummy wordline's far end is low, and ACK toggles after the replica bitline has
recovered. A power-on cell holds the register reset until the supply is up, and a SEN level
resets a register that landed set while the replica bitline was still low.

The replica column is drawn in KLayout from the kit's PCells (doc/replica_column.rst) and
simulated from its capacitance extraction in every macro and column run. Its stacks are set so
that a nominal data bitline is about 330 mV below the sensing trip point at SEN at the slow
corners. Every other block is simulated from its schematic with estimated wire loads.

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Function |
|---|---|---|
| A[3:0] | in | Word address |
| D[15:0] | in | Write data, set up before WE rises and held while WE is high |
| Q[15:0] | out | Latched read word, held until the next read completes |
| RE | in | Read enable. A rising edge, or an address change while RE is high and WE is low, starts a read |
| WE | in | Write enable. A rising edge starts a write. WE high blocks reads |
| TMARGIN | in | Static test pin. High adds four replica stacks, so SEN comes early and thin read margins fail on the tester. Margins are specified with TMARGIN low |
| ACK | out | Toggles once at the end of every read and write. Its level after power-up is arbitrary |
| VDD, VSS | supply | 0.9 V to 1.32 V |

The port rules that the testbenches keep:

- A and D are stable while WE is high, and WE stays high until ACK toggles.
- RE is low before A changes for a write and until WE falls. Otherwise the address change starts
  a read that the write then cuts short.
- A new operation starts only after ACK has toggled for the previous one.
- A tester that waits for ACK samples its level before the first operation. ACK can toggle while
  the supply ramps.
- The first operation starts at least 35 ns after the supply is up, because the power-on signal
  released up to 17 ns after the ramp in the column testbench at ss_cold.

| Supply | Cycle time (start to start) | From the worst start to ACK |
|---|---|---|
| 0.9 V | 18 ns | 13.06 ns at ss_cold |
| 1.2 V | 8 ns | 4.87 ns at tt |
| 1.32 V | 6 ns | 3.98 ns at ff_hot |

The cycle is 1 ns of setup and hold around WE plus 1.25 times the worst start to ACK at that
supply (macro testbench, schematic with the extracted replica, hand runs of `signoff sim` before
the CI run). A read absorbs up to 0.65 ns of address skew, the transition pulse width at ff_hot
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
