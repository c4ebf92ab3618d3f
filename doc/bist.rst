BIST sequencer
==============

The sequencer (rtl/hohvik_bist.sv) tests the macro through its own pins. It runs March C- one
operation at a time and starts the next operation only after ACK has toggled for the previous one,
so it needs no knowledge of the macro's access time. It keeps the first failing address and stops
with FAIL if an ACK does not come. The module is synthesisable and lints clean with
``verilator --lint-only -Wall``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - Tester clock. The bench uses 20 ns and 8 ns.
   * - rst_n
     - in
     - Asynchronous reset, active low. Every output is 0 in reset.
   * - bist_en
     - in
     - A rising edge starts a test. Edges during a test are ignored.
   * - ack
     - in
     - The macro's ACK, taken through two synchroniser flops
   * - q[15:0]
     - in
     - The macro's Q, compared once ACK has been seen
   * - a[3:0], d[15:0]
     - out
     - Address and write data, changed only while re and we are low
   * - re, we
     - out
     - Read and write enables, one of them high per operation until ACK
   * - done
     - out
     - High at the end of a test, low from the next start
   * - fail
     - out
     - High after a wrong read word or a missing ACK, low from the next start
   * - fail_address[3:0]
     - out
     - Address of the first failure of the test

The only parameter is ACK_TIMEOUT (63 cycles by default), the number of cycles that the sequencer
waits for one ACK toggle.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Register
     - Bits
     - Contents
   * - state
     - 3
     - IDLE, ARM, SETUP, STROBE, WAIT or RELEASE
   * - element
     - 3
     - March element, 0 to 5
   * - step
     - 1
     - First or second operation of a two-operation element
   * - address
     - 4
     - Word under test
   * - ack_sync
     - 2
     - ACK synchroniser
   * - ack_seen
     - 1
     - Synchronised ACK level at the end of the last operation, or before the first
   * - timer
     - 6
     - Cycles spent in WAIT
   * - start_seen
     - 1
     - bist_en one cycle earlier, for the rising edge

March C-
--------

Every write and every expected read word is all zeros or all ones. A test is 160 operations.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Element
     - Direction
     - Operations
   * - 0
     - up
     - w0
   * - 1
     - up
     - r0, w1
   * - 2
     - up
     - r1, w0
   * - 3
     - down
     - r0, w1
   * - 4
     - down
     - r1, w0
   * - 5
     - down
     - r0

Handshake
---------

Each operation passes through four states:

- SETUP sets a and d while re and we are low, so no read starts on the address change.
- STROBE raises re for a read or we for a write.
- WAIT holds until the synchronised ACK differs from ack_seen. After ACK_TIMEOUT cycles it sets
  FAIL and DONE, records the address if no failure came before, drops re and we, and returns to
  IDLE.
- RELEASE drops re and we and, on a read, compares q with the expected word.

A and D are therefore stable from one cycle before the strobe until after ACK, and the next
start follows ACK by at least two cycles. With ACK inside one cycle of the strobe an operation
takes six cycles, and a whole test 963 cycles from bist_en.

ACK's level after power-up is arbitrary, so a test begins in ARM, which takes the synchronised
level as the reference for the first operation. ARM waits until both synchroniser flops agree,
because for two cycles after reset the second flop still holds its reset value. Without that wait
a test started just after reset with ACK high saw a toggle at once and ran one ACK behind. With
ACK faster than a clock cycle that goes unnoticed, but with a slower ACK each read is compared
before its own Q arrives. ACK must not toggle after the edge that takes bist_en's rising edge, so
bist_en is raised only once the supply is up. Toggles before that edge, during the ramp or the
reset, are absorbed.

Testbench
---------

tests/bist/bist_bench.sv places twelve sequencer and model pairs side by side
(tests/bist/bist_case.sv) and judges each after 4000 cycles of the 20 ns clock. The typical cases use the model's
defaults (2.11 ns access, ACK after 4.25 ns). The slow cases scale every stage by 8/2.11, so the
access is 8 ns and ACK comes after 16.11 ns. Cells are stuck with a force on
``word[K].bits[B]`` of the model, a missing ACK with a force on its ACK, and a toggle during
power-up with a force and release of ACK.

A case counts as one failure if anything goes wrong in it:

- DONE does not rise exactly once.
- FAIL is ever high or unknown in a clean case, or FAIL or fail_address is wrong in a faulty one.
- The model's rule_violations is not 0.
- The port monitor finds an operation out of order. It takes the starts at the model's pins as
  the model does and compares them with the 160 operations of March C- (kind, address and write
  word). It also flags A or D moving while WE is high, RE and WE both high, RE or WE falling
  before ACK has toggled, and an unknown bit on Q at the end of a read, which the sequencer's
  own compare lets pass. The monitor is not judged in the missing-ACK case.

tests/bist/bist_reset.sv holds two sequencers with bist_en low. One has ack and q driven to
known levels, the other leaves them undriven (X). Reset is asserted between clock edges, while
the outputs are still unknown, and released after three edges. The 28 output bits of each are
checked just after the assertion, after each of the three edges in reset and after each of the
20 edges that follow the release. A bit that is ever X or Z counts once.

Both are compiled with Icarus Verilog 13 (``-g2012``) by ``python3 -m hohvik.bist_bench`` (also
``make bist``), which prints ``failures`` and ``unknown_outputs`` and exits non-zero if a
compile or a run fails or a figure is missing. The bist bench in signoff/hohvik.toml runs it once,
without corners.

Results
-------

From ``signoff sim signoff/hohvik.toml bist`` at commit 22473cb, logic simulation of the
sequencer and the real-number model. The flow rows of the sequencer (setup, hold, routing) have
no bench yet.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 10 10 10 10

   * - Case
     - Access, clock
     - ACK at start
     - Cycles
     - fail
     - fail_address
     - Result
   * - typical_ack0
     - 2.11 ns, 20 ns
     - 0
     - 963
     - 0
     - 
     - pass
   * - typical_ack1
     - 2.11 ns, 20 ns
     - 1
     - 964
     - 0
     - 
     - pass
   * - typical_ack1_late (start 20 cycles after reset)
     - 2.11 ns, 20 ns
     - 1
     - 963
     - 0
     - 
     - pass
   * - slow_ack0
     - 8 ns, 20 ns
     - 0
     - 963
     - 0
     - 
     - pass
   * - slow_ack1
     - 8 ns, 20 ns
     - 1
     - 964
     - 0
     - 
     - pass
   * - slow_ack0_clock8
     - 8 ns, 8 ns
     - 0
     - 1283
     - 0
     - 
     - pass
   * - slow_ack1_clock8
     - 8 ns, 8 ns
     - 1
     - 1284
     - 0
     - 
     - pass
   * - slow_toggle_in_reset_clock8 (toggle at 30 ns)
     - 8 ns, 8 ns
     - 0, then 1
     - 1284
     - 0
     - 
     - pass
   * - slow_toggle_before_start_clock8 (toggle at 60 ns)
     - 8 ns, 8 ns
     - 1, then 0
     - 1283
     - 0
     - 
     - pass
   * - stuck0_word5_bit3 (bit 3 of word 5 stuck at 0)
     - 2.11 ns, 20 ns
     - 0
     - 963
     - 1
     - 5
     - pass
   * - stuck1_word10_bit12 (bit 12 of word 10 stuck at 1)
     - 2.11 ns, 20 ns
     - 1
     - 964
     - 1
     - 10
     - pass
   * - missing_ack (ACK held at 1)
     - 2.11 ns, 20 ns
     - 1
     - 70
     - 1
     - 0
     - pass

Every case ran 160 operations in March C- order with no port error and no rule violation, except
missing_ack, which stops after its first. The bench gave ``failures = 0``. The reset test gave
``unknown_outputs = 0``, with no unknown bit in either sequencer.

Before ARM waited for the synchroniser, the bench of commit a87b253 gave three failures.
slow_ack1_clock8 and slow_toggle_in_reset_clock8 released every operation before ACK, and
missing_ack failed at address 1 instead of 0.

Planted fault
-------------

tests/faults/bist_element_direction.patch runs element 3 upwards. With it applied to a copy of
the tree at commit 22473cb, ``signoff sim signoff/hohvik.toml bist`` gave ``failures = 11``.
Only missing_ack passed. The stuck cells were still found at words 5 and 10, and every other
case failed on the 32 operations of element 3 in the port monitor.
